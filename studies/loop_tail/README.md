# The settling run's slow tail

The loop bench's settling run (two-run form, schematic PFD, pump, filter and bias, behavioural
ring and divider) stops once its phase errors have stayed within 20 ps of each other for 0.5 us,
and prints the mean of that last 0.5 us as `settling_mean_error_ps`. In the clean-clone CI runs
that mean was -52.7, -61.2 and -43.9 ps at tt, ss and ff, well over the pump bench's static phase
error (28.6, 30.6 and 21.7 ps at the same control voltages).

Most of the difference is the loop's slow tail. The filter's zero, 1 / (R C1) near 0.6 us, sits
well below the loop's bandwidth, so a 2 ns step undershoots to about -300 ps near 0.5 us and then
recovers with a time constant of 0.3 to 0.6 us. The last 0.5 us still holds 10 to 20 ps of that
tail. A fit of e_static + a exp(-t / tau) to the errors after the undershoot
(`lockhalfstep/tail.py`) gives the static error under it: -39.5, -39.3 and -32.7 ps from 0.5 us
after the undershoot (`results.md`). That leaves 8.7 to 11.0 ps at each corner between the loop's
static error and the pump bench's, which is not explained yet.

Checked and ruled out as that remainder, by runs made by hand whose decks are not kept:

- leakage on the control node: an operating point at ss (125 C) with the filter closed (presets
  off, iso closed), the ring's V-to-I gates and the lock voltage forced on vctrl and cp draws
  0.84 nA from vctrl, which would move the error by 0.5 ps against the 17 nA that 10 ps needs
  with 35 uA of pump current;
- the pump bench's time step: its ss deck from the CI run, run by hand at the ss lock voltage
  (1.041 V) with 50 ps steps and trtol=1 (as the bench), 20 ps steps and the default trtol (as
  the settling run) and 5 ps steps with trtol=1, gave +33.0, +30.1 and +31.3 ps;
- the behavioural ring's drift: its gain table ends flat at 1 from the end of the 1 us drift hold.

Not checked: the settling run's clock edges (100 ps reference ramp and 130 ps tanh divider edge,
both through 500 Ohm) against the pump bench's (100 ps ramps through 1 kOhm), and the pump's
output node moving with the control voltage instead of being held.

`results.md` is generated: `make loop-tail` runs the loop and pump benches at tt, ss and ff
without mismatch samples (about 45 CPU-minutes) and writes it; `tail.py` alone reads any signoff
run folder that holds both benches.
