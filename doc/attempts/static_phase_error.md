# Static phase error of the loop against the pump bench

The sign-off run at 6f5cd8f gave a mean phase error of -52.3, -66.5 and -43.0 ps at tt, ss and
ff at the end of the loop bench's settling runs, and -37.1 ps at the end of the whole 3 us
transistor loop at tt, while the pump bench's static_phase_error was 30.6, 37.9 and 26.6 ps.
The pump bench then drove both PFD inputs from equal 100 ps ramps through 1 kOhm and held vctrl
with a source. Errors here are divider minus reference at the PFD's inputs, at mid-supply, as
the loop bench measures them. The pump bench prints the same figure with the opposite sign
(positive: the loop settles with the divider leading). Every figure is from the schematic.

## Where the error comes from

The scratch decks (`build/scratch/spe.py`, not kept) ran the PFD, pump and filter at tt, 0.818 V
(the tt lock voltage of the sign-off run), 20 ps steps, twelve cycles of 20 ns at a fixed input
offset. The null offset is the offset at which a cycle's net pump charge would be zero, from
the charge of the last cycles and the pump current. The circuits are those of 38e5be2.

| deck | null offset (ps) |
|---|---|
| as the pump bench: equal ramps through 1 kOhm, vctrl held | -23.8 |
| the same with the real filter started at 0.818 V in place of the hold | -23.7 |
| both inputs 100 ps ramps through 500 Ohm, as the loop's reference | -26.9 |
| divider as in the settling run, tanh(70 sin) through 500 Ohm | -36.7 |
| divider from the strobe, clocked at 775 MHz, without the logic's div_clk | -28.3 |

The hold hid nothing, and the charge was steady from the second cycle, so the old bench's short
run was not the cause either. About 25 ps of the error is the pump's own. The settling run's
behavioural divider edge added about 10 ps, and its slow tail (`studies/loop_tail`) another 10
to 20 ps on its mean.

The pump's own part was found with 0 V sources in series with each steering switch and each
dummy. At zero offset the up switch passed 13.56 fC a cycle and the down switch 12.73 fC. Over
the 350 ps overlap the up current ran at 38.1 uA and the down current at 36.1 uA, against 35.2
and 35.3 uA in a long pulse. Where up and upb cross near mid-supply both PMOS switches are off
for a moment (their source sits near 1.09 V), so the source node jumped from 1.08 to 1.14 V and
gave its charge to the output during the overlap. The NMOS side dipped from 0.75 to 0.70 V, less
charge on a smaller node. The net is about 0.8 fC of up charge, or 24 ps at 35 uA.

The divider's output was loaded with the PFD alone (R17 of the design review). With the logic's
div_clk input and route (`circuits/divclk.spice`, about 35 fF) the strobe's edge at the PFD took
320 ps from 10 to 90 % against the reference's 80 ps, and the loop-like pump bench below read
79.2 ps at tt on the circuits of 38e5be2 (68 to 79 ps over the window), close to the lock
criterion of 100 ps.

## Attempts on the PFD's output drive

Each attempt changed the drive strengths of the PFD's four output inverters, so the steering
switches make before they break. It was judged on the pump bench as it then stood (equal ramps,
vctrl held, 50 ps steps), worst of the five window points, in ps.

| attempt | up, upb drivers (P/N um) | dn, dnb drivers (P/N um) | tt | ss | ff |
|---|---|---|---|---|---|
| 38e5be2 | 2/1, 2/1 | 2/1, 2/1 | 30.6 | 37.9 | 26.6 |
| 1 | 2/1, 2/1 | 4/0.5, 4/0.5 | 17.9 | 24.8 | 16.6 |
| 2 | 2/3, 0.7/1 | 4/0.5, 4/0.5 | 7.5 | 7.7 | 10.6 |
| 3 (kept) | 2/3, 0.7/1 | 5/0.42, 5/0.42 | 6.1 | 5.1 | 7.3 |

Attempt 1 lets dn and dnb rise fast and fall slowly, so the NMOS out switch closes before the
dump switch opens and opens after it closes. Attempt 2 also makes up fall fast and upb rise
slowly, so at reset the PMOS dump switch closes before the out switch opens. The same change on
the rising edge (up rising slowly, upb falling fast) made the error larger (23.7, 29.5 and 19.7
ps), and was dropped. Attempt 3 is in `circuits/pfd.spice` at a86d6f7. The overlap at tt went
from 369 to 351 ps, and the worst of the 20 mismatch samples at tt from 52.0 to 33.0 ps on the
same bench.

## The strobe's output buffer

The strobe's output gate now drives an inverter pair (2.5/1.25 um, then 8/4 um), which gives div
a 78 ps edge into the PFD and the div_clk load at tt, against 320 ps before. At tt div comes
about 100 ps later than from the old stage with the PFD alone, and 17 ps earlier than from the
old stage with the div_clk load (scratch decks above). The divider bench met every row at tt, ss and ff and the crossings (its
stop had to move half an input period later, because at the fastest setting the last period
closed only 0.1 to 0.2 input periods before it).

## The pump bench, driven as the loop

The bench (`benches/pump.sp` at 22f380b) now drives the reference as the loop bench does (100
ps ramps through 500 Ohm) and the divider from the strobe, clocked at 775 MHz and retiming a
mod0 pulse every 20 ns, with the div_clk load on its output. The pump drives the real filter
through the isolation switch, started at each window point with no hold, and a 0 V source reads
its current. A short first run places the reference on the divider's first edge, and each
cycle's remaining offset (about 1 to 2 ps) is taken out of its charge. At tt, worst of the window:

| circuits | static_phase_error (ps) |
|---|---|
| 38e5be2 with the div_clk load | 79.2 |
| strobe buffer, PFD of 38e5be2 | 32.5 |
| strobe buffer and PFD attempt 3 (22f380b) | 8.0 |

At 22f380b the bench reads 8.0, 10.2 and 7.3 ps at tt, ss and ff. A run takes about 1.5
CPU-minutes against 0.3 before, because the strobe runs at 775 MHz.
