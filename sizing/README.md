# Sizing tables

We size the circuits by hand from a few small tables that `sizing/sweep.py` sweeps in ngspice. Every table is at the typical corner (tt, 25 C, 1.8 V) and uses the PDK models. Run

```
make sizing
```

or `.venv/bin/python sizing/sweep.py --out sizing/tables` to regenerate them. The run takes about 50 s on one core and exits non-zero on any ngspice error or missing, garbled or implausible value. Pass `--work DIR` to keep the decks, logs and raw data.

| File | Contents |
| --- | --- |
| `tables/gm_id_nfet_01v8_l015.csv` | nfet_01v8, l = 0.15 um |
| `tables/gm_id_nfet_01v8_l030.csv` | nfet_01v8, l = 0.30 um |
| `tables/gm_id_pfet_01v8_l015.csv` | pfet_01v8, l = 0.15 um |
| `tables/gm_id_pfet_01v8_l030.csv` | pfet_01v8, l = 0.30 um |
| `tables/gm_id_nfet_01v8_lvt_l015.csv` | nfet_01v8_lvt, l = 0.15 um |
| `tables/inverter_delay.csv` | inverter delay and output slew against load, x1, x2 and x4 |
| `tables/latch_delay.csv` | transmission-gate latch clock-to-Q, D-to-Q and setup, x1 and x2 |

## gm/ID tables

Each device is 1 um wide and is swept from vgs = 0.2 to 1.8 V in 50 mV steps at vds = 0.9 V and again at 0.2 V, the second for stages with little headroom. The columns are the drain current per um of width, gm/ID, the intrinsic gain gm/gds and ft. The pfet tables give magnitudes (vsg, vsd). Source and body are tied together.

The kit's devices are subcircuits, so the operating-point values are read from the inner BSIM4 instance (for example `@m.xd0_0.msky130_fd_pr__nfet_01v8[gm]`). Note that its `cgg` leaves out the overlap capacitances, which are about 0.25 fF/um each for the nfet at l = 0.15 um. We add `cgso`, `cgdo` and `cgbo` to it for ft, which then matches the gate capacitance of an AC run within about 1%.

As an example, an nfet at l = 0.15 um biased at gm/ID = 10 carries about 21 uA/um with ft near 28 GHz, while the pfet at the same gm/ID carries about 4 uA/um with ft near 6 GHz. The pfet threshold rises steeply with length (about 0.63 V at l = 0.15 um and 0.88 V at l = 0.30 um), so a long pfet needs about 0.25 V more vsg for the same current density.

## Inverter and latch tables

The x1 inverter is an nfet of w = 0.5 um and a pfet of w = 1.0 um at l = 0.15 um, and x2 and x4 are wider by that factor. The input is an ideal ramp of 50 ps (10 to 90%), loads are plain capacitors, and delays are taken at 50%. The slew column is the slower of the output's rise and fall.

The latch is transparent while clk is high. An input transmission gate passes D to a storage node, two inverters take that node to Q, and a second transmission gate, on while clk is low, feeds Q back to the storage node. A local inverter makes clkb. Every device of the x1 latch is an nfet of 0.5 um or a pfet of 1.0 um, and x2 doubles every width. Clock-to-Q is taken with D set while the latch is opaque, and D-to-Q with D toggled while it is transparent.

Setup is the latest D arrival before the closing clock edge (50% to 50%) at which Q still settles to the new value and its D-to-Q delay is no more than 10% above the transparent value. It is found by bisection between 150 and -50 ps in seven steps, and the worse of a rising and a falling D is given. The result errs on the safe side by at most 1.6 ps.

These tables ignore wire loads and the driver's own output impedance, so they are a starting point for sizing and never a substitute for the block benches.
