# Wake alignment

After standby the ring restarts, and two reference cycles later run is released at a reference
edge together with the pump. The first divider edge should land within one VCO period of the next
reference edge, so that relock starts from a small phase error. This study runs that exit on the
schematic PLL at a corner and reports where the first divider edge falls. It is outside CI.

```
python3 studies/wake/wake.py --corner tt ss ff --ratio 15.5 8
```

For each corner and ratio the script first sweeps the control voltage over the window in one band
at a time with the loop open (the PLL's own loads), takes the fastest band that holds N x 50 MHz
and interpolates the lock voltage. It then runs wake.sp for 200 ns with the filter charged to that
voltage:

| Time | Event |
|---|---|
| 10 ns | ring on (reference edge) |
| 50 ns | standby: ring stopped, filter isolated |
| 130 ns | ring on again |
| 170 ns | run, pump enable and filter released |
| 190 ns | next reference edge |

The logic's outputs come from kit flip-flops (sky130_fd_sc_hd__dfrtp_1) clocked by the reference,
so run rises one clock-to-output delay after the edge. The ring starts with no initial condition.
Runs are kept under build/studies/wake/ and are not committed.

## How the divider starts

The 2/3 chain is held at a state N0 - 4 first-cell edges before its end (N0 = 8 + 4 p2 + 2 p1 + p0):
the first two cells with out low and modout high, the last with out = not p2 and modout low. Run
passes four synchroniser stages on falling tap edges before it releases the chain, so the first
divider edge comes N - 0.9 to N + 0.1 VCO periods after run, depending on where run falls within
a VCO period. At half-step codes the 1/1.5 cell swallows one half period right after release, as
it does after every later output edge. A sixth stage holds div low until the first cell's preset
modout has fallen. With run about 0.3 ns after the reference edge the first edge should lie
between -0.7 and +0.3 periods of the next reference edge at tt.

The sweep of run's phase below was made with the divider alone on sine-driven taps at 775 MHz,
N = 15.5, tt (first divider edge after run, in input periods):

| run phase (periods) | 2.0 | 2.2 | 2.4 | 2.6 | 2.8 | 2.9 |
|---|---|---|---|---|---|---|
| first edge after run | 15.48 | 15.28 | 15.08 | 14.88 | 14.68 | 15.58 |

## Results

Schematic, every block as transistors, 200 ns a run, filter preset to the interpolated lock
voltage, design at commit f0407ac (ss at N = 8 at commit c5ddded, which differs only in the
strobe's later clocks and the modout pull-up). Error is the first divider edge minus the next
reference edge, in ns and in periods of the ring measured over the 15 ns before release. "Divider
only" refers the first edge to the releasing reference edge plus N such periods, which removes
the ring's own error.

| Corner | N | Band | vctrl (V) | Ring at wake (MHz) | run after edge (ns) | Error (ns) | Error (periods) | Divider only (periods) | vctrl kick at entry / wake (mV) | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 15.5 | 0 | 0.781 | 775.4 | 0.28 | +0.36 | +0.28 | +0.29 | 0.39 / 2.58 | 4.5 |
| ss | 15.5 | 0 | 0.998 | 775.3 | 0.38 | +0.27 | +0.21 | +0.22 | 0.77 / 0.96 | 3.8 |
| tt | 8 | 7 | 1.030 | 400.1 | 0.28 | -1.10 | -0.44 | -0.44 | 0.35 / -0.32 | 3.5 |
| ss | 8 | 4 | 0.931 | 400.3 | 0.38 | +0.15 | +0.06 | +0.07 | 0.93 / 1.88 | 7.1 |

At tt the run falls right at the synchroniser's decision point: with the design one commit
earlier (c5ddded), which differs only in the strobe's later clocks and the modout pull-up, the
same wake gave -0.90 ns (-0.70 periods), the other end of the one-period spread.

There is no valid ff row yet. At ff the operating point of both the band sweep and the wake deck
settled with the bias enable inverter's output near 0.6 V instead of 0 (the .nodeset hints, taken
from a tt solution, did not always hold it), so the bias and the ring's current were wrong: the
ring ran at 530 MHz before standby and 800 MHz at wake, and the one ff wake run with a sound
operating point had a control voltage from an unsound sweep (949 MHz at wake). Those runs gave
-0.97 periods raw and -0.47 periods divider only at N = 15.5, which is not taken as a figure.
The entry kick was taken with the pump already off, so it is the isolation switch alone. At wake the
pump is enabled at the same edge but sees no edge pair before 180 ns, so the wake kick is also the
switch. At 510 MHz/V the largest kick (2.6 mV) moves the ring by about 1.3 MHz, which is small
against the 0.08 vdd that the lock voltage keeps from the window edges.

With the earlier reset (every 2/3 cell's out and modout low, two synchroniser stages) the first
edge came 9.6 to 10.2 input periods after run whatever the ratio (divider bench at tt), which at
N = 15.5 is about 7 ns before the next reference edge.
