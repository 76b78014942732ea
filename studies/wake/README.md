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
voltage. Error is the first divider edge minus the next reference edge, in ns and in periods of
the ring measured 15 ns before release. "Divider only" refers the first edge to the releasing
reference edge plus N such periods, which removes the ring's own error.

| Corner | N | Band | vctrl (V) | Ring at wake (MHz) | run after edge (ns) | Error (ns) | Error (periods) | Divider only (periods) | vctrl kick at entry / wake (mV) | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 15.5 | 0 | 0.781 | 775.3 | 0.28 | -0.90 | -0.70 | -0.69 | 0.35 / 2.56 | 3.0 |
| ss | 15.5 | 0 | 0.998 | 775.4 | 0.38 | +0.29 | +0.23 | +0.24 | 0.77 / 0.97 | 2.6 |
| ff | 15.5 | 0 | 0.823 | 800.1 | 0.22 | -1.20 | -0.96 | -0.46 | -0.30 / 3.26 | 3.8 |
| tt | 8 | 7 | 1.030 | 399.9 | 0.28 | -1.07 | -0.43 | -0.43 | 0.37 / -0.31 | 2.9 |

At ff the ring ran at 800 MHz 25 to 40 ns after its restart, 3.2 % above the 775 MHz that the
open-loop sweep measured 40 ns and more after en, so half of the error there is the ring's start-up
drift and not the divider. The entry kick was taken with the pump already off, so it is the
isolation switch alone. At wake the pump is enabled at the same edge but sees no edge pair before
180 ns, so the wake kick is also the switch.

With the earlier reset (every 2/3 cell's out and modout low, two synchroniser stages) the first
edge came 9.6 to 10.2 input periods after run whatever the ratio (divider bench at tt), which at
N = 15.5 is about 7 ns before the next reference edge.
