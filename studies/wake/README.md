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

Every deck finds its operating point by a transient from zero with the supplies on (ngspice's
optran, 20 us), so the bias comes up through its own start-up. The plain operating point cannot
be trusted here: at ff its gmin stepping ends on a point that is no solution of the circuit, with
the bias enable inverter at 0.64 V, every flip-flop output near 0.85 V and 0.34 A drawn from the
supply. The supply step of the start moves vctrl by a few mV (7 mV at ff), so the filter's
initial charge is corrected from one start to the next until vctrl lands within 0.3 mV of the
lock voltage, and the wake transient then follows that start in the same deck. The script stops
if the bias current node or vctrl at t = 0 is off the started state.

## How the divider starts

The 2/3 chain is held at a state N0 - 4 first-cell edges before its end (N0 = 8 + 4 p2 + 2 p1 + p0):
the first two cells with out low and modout high, the last with out = not p2 and modout low. Run
passes four synchroniser stages on falling tap edges before it releases the chain. At half-step
codes the 1/1.5 cell swallows one half period right after release, as it does after every later
output edge. A sixth stage holds div low until the first cell's preset modout has fallen.

Every cell's clock rests low while the chain is held, so each master already holds the next
state of the preset, and the next-state gate of the 2/3 cell does not take rst. When it did, a
cell with p = 0 had to settle its master input after release, within the 0.26 period before the
first ck0 edge at integer codes, and at ss above about 700 MHz the first edge came a period late
(ss, N = 14: +0.85 periods, first edge 14.59 periods after run; divider bench, ss, 775 MHz,
code 0: 8.76 periods after run).

Stages 3 to 6 run on their own clocks (cps, cns), gated from cp and two gates late. A lock-up
latch on those clocks, open while ckp is low, sits between the second and third stages. Without
it q2, whose slave opens on cn from tap 0, reached the third master before that master closed,
and the chain was released one period early (ff, N = 8: first edge 6.13 periods after run,
-1.74 periods from the reference edge).

The first divider edge then comes in a window exactly one VCO period wide whose place depends on
where run falls within a VCO period: about N - 0.9 to N + 0.1 periods after run at tt and 775 MHz
(the sweep below), reaching N - 0.96 at ff and 400 MHz. With run d periods after the reference
edge, the error lies between about d - 0.96 and d + 0.1 periods. Run comes 0.23 ns (ff) to
0.38 ns (ss) after the edge, which is 0.09 to 0.30 periods from 400 to 775 MHz, so the error
stays within one period at every corner and ratio whatever the ring's phase. The worst case is
N = 8 at ff, near -0.87 periods, which the ff run below meets. At the ss crossing at -40 C the
divider bench's 775 MHz start at code 0 comes half a period later than at 125 C (8.26 against
7.76 periods after run), so integer codes near the top of the range may start half a period
late there, which would move the window to about d - 0.46 to d + 0.6, still inside one period.
The wake runs at that crossing at N = 15, 14.5 and 14 (750, 725 and 700 MHz) land -0.50, +0.36
and +0.18 periods from the reference edge, inside one period.

The sweep of run's phase below was made with the divider alone on sine-driven taps at 775 MHz,
N = 15.5, tt, design c5ddded, which has the same synchroniser latency (first divider edge after
run, in input periods):

| run phase (periods) | 2.0 | 2.2 | 2.4 | 2.6 | 2.8 | 2.9 |
|---|---|---|---|---|---|---|
| first edge after run | 15.48 | 15.28 | 15.08 | 14.88 | 14.68 | 15.58 |

## Results

Schematic, every block as transistors, 200 ns a run, filter preset to the interpolated lock
voltage, design and script at commit 5c3d136. The ss_cold row at N = 15.5 and tt at N = 14 were run
later (352515d and 24315d9), which differ only by the ss_cold corner in the script and a bench
change, and ss_cold at N = 15, 14.5 and 14 at 49b2d35 (later divider fixes, same script). Error is the first divider edge minus the next reference edge, in ns and in periods
of the ring measured over the 15 ns before release. "Divider only" refers the first edge to the
releasing reference edge plus N such periods, which removes the ring's own error. ss_cold is the
ss crossing at -40 C and 1.71 V. N = 14 is the fastest integer code with p0 = 0.

| Corner | N | Band | vctrl (V) | Ring at wake (MHz) | run after edge (ns) | Error (ns) | Error (periods) | Divider only (periods) | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 15.5 | 0 | 0.787 | 775.4 | 0.28 | -0.91 | -0.71 | -0.70 | 4.4 |
| tt | 14 | 0 | 0.673 | 700.1 | 0.28 | -0.02 | -0.01 | -0.01 | 4.9 |
| tt | 8 | 7 | 1.041 | 400.1 | 0.28 | -1.09 | -0.44 | -0.44 | 4.1 |
| ss | 15.5 | 0 | 0.999 | 775.1 | 0.38 | +0.33 | +0.25 | +0.26 | 3.6 |
| ss | 14 | 0 | 0.846 | 700.2 | 0.38 | -0.21 | -0.15 | -0.14 | 3.4 |
| ss | 8 | 4 | 0.939 | 400.1 | 0.38 | +0.18 | +0.07 | +0.08 | 8.4 |
| ss_cold | 15.5 | 0 | 1.031 | 774.0 | 0.40 | -0.43 | -0.33 | -0.35 | 4.0 |
| ss_cold | 15 | 0 | 1.024 | 749.2 | 0.40 | -0.67 | -0.50 | -0.51 | 3.9 |
| ss_cold | 14.5 | 0 | 0.980 | 723.9 | 0.40 | +0.49 | +0.36 | +0.34 | 4.3 |
| ss_cold | 14 | 0 | 0.937 | 699.5 | 0.40 | +0.25 | +0.18 | +0.17 | 3.9 |
| ff | 15.5 | 0 | 0.632 | 775.3 | 0.23 | -0.73 | -0.56 | -0.56 | 5.5 |
| ff | 8 | 7 | 0.735 | 400.5 | 0.23 | -2.21 | -0.88 | -0.87 | 5.1 |

At tt, N = 15.5 run falls close to the synchroniser's decision point: the same wake gave +0.28
periods with the design before the lock-up latch (f0407ac) and -0.70 one commit before that,
the two ends of the one-period spread.

The isolation switch kicks vctrl at standby entry (iso rises at 50 ns, pump already off) and at
wake (iso falls at 170 ns, pump enabled at the same edge but with no edge pair before 185 ns).
The peak is the largest step of vctrl within 11 ns. It decays into C1 through the zero resistor
(about 21 ns), and what stays is the kick's charge shared over C1 and C2, read at 70 ns and
180 ns.

| Corner | N | Entry peak (mV) | Entry lasting (mV) | Wake peak (mV) | Wake lasting (mV) |
|---|---|---|---|---|---|
| tt | 15.5 | +2.2 | +0.02 | +4.2 | +0.15 |
| tt | 14 | +1.8 | -0.01 | +5.9 | +0.21 |
| tt | 8 | +2.1 | +0.02 | -1.3 | -0.02 |
| ss | 15.5 | +2.5 | +0.05 | -2.0 | -0.06 |
| ss | 14 | +3.0 | +0.07 | +1.1 | +0.04 |
| ss | 8 | +2.7 | +0.06 | -1.1 | -0.02 |
| ss_cold | 15.5 | +0.7 | -0.02 | +0.6 | +0.01 |
| ss_cold | 15 | +0.7 | -0.02 | +0.6 | +0.02 |
| ss_cold | 14.5 | +0.6 | -0.02 | +0.9 | +0.04 |
| ss_cold | 14 | +0.6 | -0.02 | +0.9 | +0.04 |
| ff | 15.5 | -2.0 | -0.06 | +8.9 | +0.30 |
| ff | 8 | +1.9 | -0.03 | +7.3 | +0.26 |

The lasting part is at most 0.30 mV, about 0.15 MHz at 510 MHz/V, and the largest peak (8.9 mV
at ff) is 7 % of the 0.08 vdd that the lock voltage keeps from the window edges and lasts some
20 ns. Both are small against that tolerance.

With the earlier reset (every 2/3 cell's out and modout low, two synchroniser stages) the first
edge came 9.6 to 10.2 input periods after run whatever the ratio (divider bench at tt), which at
N = 15.5 is about 7 ns before the next reference edge.
