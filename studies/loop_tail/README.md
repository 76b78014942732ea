# The settling run's slow tail

The loop bench's settling run (two-run form, schematic PFD, pump, filter and bias, behavioural
ring and divider) stops once its phase errors have stayed within 20 ps of each other for 0.5 us,
and prints the mean of that last 0.5 us as `settling_mean_error_ps`. In the clean-clone CI runs
at 460749e and 0a9fead that mean was -52.7, -61.2 and -43.9 ps at tt, ss and ff, well over the
pump bench's static phase error (28.6, 30.6 and 21.7 ps at the same control voltages, 0a9fead).
Every figure here is from schematic blocks.

Most of the difference is the loop's slow tail. The filter's zero, 1 / (R C1) near 0.6 us, sits
well below the loop's bandwidth, so a 2 ns step undershoots to about -300 ps near 0.5 us and then
recovers with a time constant of 0.3 to 0.6 us. The last 0.5 us still holds 10 to 20 ps of that
tail. A fit of e_static + a exp(-t / tau) to the errors after the undershoot
(`lockhalfstep/tail.py`) gives the static error under it: -39.5, -39.3 and -32.7 ps from 0.5 us
after the undershoot (`results.md`). That leaves 8.7 to 11.0 ps at each corner between the loop's
static error and the pump bench's.

At ss that remainder is the divider's edge. The pump bench drives both PFD inputs with equal
100 ps ramps. In the settling run the reference (a 100 ps ramp through 500 Ohm) rises in 81 ps
from 10 to 90 % at the PFD's input and the behavioural divider edge, tanh(70 sin(2 pi phase))
through 500 Ohm, in 102 ps, and the PFD does not trip at the middle of its input swing, so the
slower edge reads late. The runs below were made at ss only, on decks of the CI run at
0a9fead, outside the study script. Their decks and scripts are not kept.

- The ss settling deck, rerun as it was, gave its figures again (mean -61.17 ps, fit from 0.5 us
  -39.3 ps). With the divider source replaced by a 100 ps linear ramp at each whole cycle of
  phase, like the reference (81 ps at the PFD's input), the mean is -55.0 ps and the fit from
  0.5 us -32.4 ps, 1.8 ps from the pump bench's -30.6. The fits from 0.3 and 0.8 us give -25.1
  and -37.3 ps, against -31.9 and -43.4 with the tanh edge.
- The pump bench's ss deck at the ss lock voltage (1.041 V), with the divider's ramp at 160 ps in
  place of 100 ps (0 to 100 %, both clocks through 500 Ohm), reads +48.6 ps. With equal ramps
  through 500 Ohm it reads +33.6 ps, and as the bench runs it (1 kOhm) +33.0 ps.
- The transistor divider's edge at the PFD's input in the CI run's short runs rises in 86, 109
  and 69 ps (10 to 90 %) at tt, ss and ff, against the reference's 82, 83 and 81 ps.

So at ss the behavioural edge (102 ps) stands for the transistor divider's (109 ps), and the
settling run's static error is the loop's. At tt and ff the behavioural edge is slower than the
transistor divider's, and the settling run reads a few ps more error than the transistor loop
would. The PFD's sensitivity to a difference of edge rate between its inputs (about 15 ps for a
60 ps slower ramp) is a property of the design, so the reference's edge at the PFD should match
the divider's.

Three other causes were run in the same way and ruled out.

- Leakage on the control node. An operating point at ss (125 C) with the filter closed (presets
  off, iso closed), the ring's V-to-I gates and the lock voltage forced on vctrl and cp draws
  0.84 nA from vctrl. That moves the error by 0.5 ps, where 10 ps would need 17 nA with 35 uA of
  pump current.
- The pump bench's time step. Its ss deck at the ss lock voltage gave +33.0 ps with 50 ps steps
  and trtol=1 (as the bench runs), +30.1 ps with 20 ps steps and the default trtol (as the
  settling run) and +31.3 ps with 5 ps steps and trtol=1.
- The behavioural ring's drift. Its gain table ends flat at 1 from the end of the 1 us drift
  hold, so it adds no frequency ramp.

`results.md` is generated. `make loop-tail` runs the loop and pump benches at tt, ss and ff
without mismatch samples (about 45 CPU-minutes) and writes it, and `tail.py` alone reads any
signoff run folder that holds both benches.
