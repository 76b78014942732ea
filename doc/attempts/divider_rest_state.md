# Divider at rest (divider_rest_state)

While ring_en is low the ring's rail is cut and its stop hold pulls n0p low. n0n is meant to be
high in that state, but with no rail it sits low as well, so both divider taps (phases 0 and 4)
rested low. The local clocks of the strobe and of the 1/1.5 cell are each an odd number of
inversions from the other tap, so all four rested high. Every latch on those clocks then had its
input transmission gate's NMOS and its keeper's NMOS on together, and in the 1/1.5 cell the cross
pair between cp and cn fought the two clock inverters. Attempt 1 holds the 180 deg tap high while
ring_en is low. It cures the rest state but let one mismatch sample of the halfstep bench stall,
through a hazard in the strobe's synchroniser that attempt 2 removes. Attempt 2 is kept.

## How the rest state was measured

`studies/rest_state/rest_state.py` builds the stopped ring, the eight buffers with their 50 fF and
dummy tap loads, and the divider as `circuits/pll.spice` connects them, with ring_en and div_run
low, band 0, vctrl at half the supply, code 15, and the divider on its own supply. The 1/1.5 cell
is its extracted netlist, and the models, temperature, supply and ngspice start-up file come from
the divider bench run of the same corner. It takes the plain operating point (gmin stepping in
every run below), the end of a 20 us transient from zero with the supplies on, and Newton's method
started from that end state with a `.nodeset` of every node. The figures below come from those
decks at 9bf4205, on the netlists of d655310 for "before" (`--circuits`) and of 9bf4205 for
attempt 2, schematic except for the extracted 1/1.5 cell.

## Before

| corner | point | strobe cp, cn (V) | strobe en (V) | mod0 (V) | cell cp, cn (V) | cell mc (V) | divider supply (uA) |
|---|---|---|---|---|---|---|---|
| tt | plain | 1.80, 1.80 | 0.435 | 1.335 | 1.431, 1.431 | 0.341 | 1080 |
| tt | Newton from zero | 1.80, 1.80 | 1.754 | 1.800 | 1.431, 1.431 | 1.800 | 892.5 |
| ss | plain | 1.71, 1.71 | 0.410 | 1.350 | 1.414, 1.414 | 0.342 | 789.7 |
| ss | Newton from zero | 1.71, 1.71 | 1.657 | 1.560 | 1.414, 1.414 | 0.350 | 670.9 |
| ff | plain | 1.89, 1.89 | 0.449 | 1.096 | 1.442, 1.442 | 0.332 | 1518 |
| ff | Newton from zero | 1.89, 1.89 | 0.449 | 1.096 | 1.442, 1.442 | 0.332 | 1518 |

Both taps are within 13 uV of ground in every row, and no method finds a rest state without a
crowbar current. The cell's local clocks sit near 1.43 V, where each clock inverter's PMOS (4 um)
meets the cross pair's NMOS (1 um, lvt) from the other clock. At tt and ss Newton's method from
the end of the start from zero finds a second point, with the strobe's latches nearer the rail and
17 and 15 % less current. At ff the start from zero had not settled after 20 us (the ring's rail
still at -0.32 V at -40 C), Newton's method fell back on gmin stepping and returned to the plain
point, which is the one the operating point study found (mod0 at 1.10 V, en at 0.45 V and mc at
0.33 V).

## Attempt 1: the 180 deg tap held high while the ring is stopped

The tap stage of the phase buffer became a NAND of x1 and a run input: a 0.42 um PMOS on run pulls
tap high, and the pull-down is now two 1.5 um NMOS in series, the lower one gated by run.
`phasebuf_held` carries the run input, and `phasebuf` is the same buffer with run tied to vdd, so
all eight buffers carry the same devices. In `circuits/pll.spice` buffer 4 takes ring_en as run.
The model bench's wake and band decks do the same (then `model/blocks.py`, now `lockhalfstep/blocks.py`), and the divider bench's tap
drivers, which stand in for a buffer's tap stage, carry the same devices with their gates at vdd.
The ring and the drawn 1/1.5 cell are unchanged.

At 814fbfd, in study decks run without signoff's ngspice start-up file, the rest state had the
rail values of attempt 2 below, and its points also differed in the bits held by the strobe's
synchroniser stages. The divider bench kept its rows at tt, ss and ff (no ratio error in any of
the nine runs), and so did the phases bench (below). The halfstep bench kept edge_skew at tt (9.96
ps at most) and ff (5.80 ps), but at ss mismatch sample 16 gave no value: rst never fell.

The added devices draw the mismatch of every later device afresh, so sample 16 was a new circuit.
Its taps start apart, ckp low, as in that bench from the first, and run rises at 1 ns, before the
taps have clocked the strobe's synchroniser once. In that state the masters of stages 2 to 6 are
closed and hold whatever the operating point left in them, and their slaves are open. Run low
cleared every q but no master. In sample 16 the fifth and sixth masters held a release, so q6 rose
within 1 ns of run, hold fell and stopped the later stages' clocks, and the chain stayed with q3
low. The loop never meets this, because the sequencer raises ring_en at least two reference cycles
before div_run, in LOAD on start-up and in the wake phase of standby (`rtl/startup_seq.sv`,
`rtl/standby_ctrl.sv`), and the divider bench releases run after two input periods. The bench row
still stands, so attempt 1 was not kept alone.

## Attempt 2: attempt 1, with every master of the synchroniser cleared by run (kept)

The first stage's master output was already a NAND with run. Stages 2 to 6 now have the same gate
(a 0.42 um PMOS on run beside the master's PMOS, and two 0.64 um NMOS in series), so while run is
low every master's output is high, every open slave passes a cleared value, and every closed
master holds low through its keeper. The retiming latches e and f, the output switch and the local
clocks are unchanged.

| corner | point | strobe cp, cn (V) | strobe en (V) | mod0 (V) | cell cp, cn (V) | cell mc, md (V) | divider supply (uA) |
|---|---|---|---|---|---|---|---|
| tt | plain | 0, 1.80 | 1.80 | 1.80 | 0, 1.80 | 1.80, 0 | 0.0117 |
| tt | Newton from zero | 0, 1.80 | 1.80 | 1.80 | 0, 1.80 | 1.80, 1.80 | 0.0111 |
| ss | plain | 0, 1.71 | 1.71 | 1.71 | 0, 1.71 | 1.71, 0 | 0.250 |
| ss | Newton from zero | 0, 1.71 | 1.71 | 1.71 | 0, 1.71 | 1.71, 0 | 0.252 |
| ff | plain | 0, 1.89 | 1.89 | 1.89 | 0, 1.89 | 1.89, 0.811 | 91.4 |
| ff | Newton from zero | 0, 1.89 | 1.89 | 1.89 | 0, 1.89 | 1.89, 0 | 0.0027 |

"0" stands for under 0.1 mV. With ckp low and ckn high at rest, the strobe's cp is low and cn
high, and so are the cell's, so every latch is either open or holding through its keeper, and the
cross pair agrees with the clock inverters. The points at each corner differ only in bits held by
closed latches and the nodes they drive: the cell's md sample and the older samples taken from it
(od, oe), and the strobe's latch f with the output switch node. The synchroniser's stages no
longer differ. At ff gmin stepping stops on the balance point of the cell's closed md latch (md at
0.811 V, 91 uA through its two inverters). That point is unstable: with md released 10 mV below or
above it (`--kick xdiv.xhalf.md`), md reaches 0 V or 1.89 V and the divider draws 2.3 nA and -11.6
nA after 20 ns. Every point found that the divider can rest in therefore draws leakage only, at
most 0.25 uA (ss, 125 C), against 0.67 to 1.52 mA before.

At start (`--start`, ring_en rising at 2 ns, divider held) ckn now falls within 0.14 ns and rises
again with n0n as the rail comes up, which adds one falling edge while div_run is low. The first
ckn rise comes 17 to 39 ps later than before and the first ckp rise 14 to 25 ps later.

| corner | first ckn rise after ring_en (ns), before / attempt 2 | first ckp rise (ns), before / attempt 2 |
|---|---|---|
| tt | 4.095 / 4.119 | 6.181 / 6.198 |
| ss | 4.607 / 4.646 | 7.176 / 7.201 |
| ff | 3.573 / 3.590 | 5.269 / 5.283 |

The sequencer keeps div_run low for these first edges, as above, so the extra edge reaches only a
held divider.

### Benches

Divider bench (`signoff sim signoff/lockhalfstep.toml divider`, extracted 1/1.5 cell, schematic
elsewhere), nominal point of each corner, at 9bf4205. The "before" row is the same bench at
d655310.

| corner | ratio errors | setup slack (ps) | hold slack (ps) | alternation (ps) | delay (ps) | power (uW) |
|---|---|---|---|---|---|---|
| tt, before | 0 | 188.0 | 197.4 | -3.35 | 327.1 | 713.1 |
| tt | 0 | 190.6 | 197.6 | -0.67 | 318.5 | 739.5 |
| ss | 0 | 185.5 | 248.0 | -3.75 | 423.0 | 654.3 |
| ff | 0 | 157.8 | 163.6 | -0.50 | 239.3 | 856.1 |

The runs at -40 C and 125 C at 1.71 V show no ratio error at any corner either. Over all nine runs
the smallest setup slack is 157.8 ps and the smallest hold slack 163.6 ps, both at ff. Attempt 1
gave the same figures within 0.4 ps and 0.4 uW (runs at 814fbfd). In the bench's tap drivers the
20-80 % fall of ckp at 775 MHz and tt went from 108.9 to 97.4 ps and its rise from 145.7 to 149.0
ps, because the series pair is a little stronger than the lone 0.75 um device and adds drain
junction on tap. The divider's mean current at 775 MHz rose by 3.7 %.

Phases bench (`signoff sim signoff/lockhalfstep.toml phases`, schematic), at 814fbfd, whose phase
buffers are those of 9bf4205. The "before" figures are the same bench at d655310.

| corner | spacing error (%), before | spacing error (%) | f (MHz), before | f (MHz) |
|---|---|---|---|---|
| tt | 0.0600 | 0.0665 | 777.14 | 776.68 |
| ss | 0.0312 | 0.0397 | 777.38 | 777.41 |
| ff | 0.0445 | 0.0516 | 776.34 | 776.89 |

With mismatch (30 samples at tt) the spacing error is 0.30 to 1.19 % (sample 14), within the 2 %
row, against 0.32 to 1.06 % (sample 10) at d655310. Here too the added devices give the buffers
new draws in every sample.

Halfstep bench (`signoff sim signoff/halfstep.toml halfstep`, extracted cell), largest edge_skew
of the 20 mismatch samples at each corner.

| corner | before (d655310) | attempt 1 (814fbfd) | attempt 2 (9bf4205) |
|---|---|---|---|
| tt | 16.64 | 9.96 | 9.96 |
| ss | 23.64 | sample 16 gave no value | 13.62 |
| ff | 9.12 | 5.80 | 5.80 |

The halfstep bench takes its mismatch draws in netlist order, so the added buffer devices give the
cell and strobe new draws and the columns before and after compare different samples. The strobe
comes after the cell, so attempt 2 kept attempt 1's draws for the cell.

Model bench (`signoff sim signoff/lockhalfstep.toml model`) at tt only, at 80fadfa, whose wake
and band decks carry the held buffer: every row is met, with a bandwidth of 2.21 MHz, peaking of
1.07 dB, spurs of -88.4 dBc at half the reference and -76.1 dBc at the reference, and a relock of
0.14 us. On wake the ring restarts in 4.28 ns, the divider's first edge is off by -0.41 ns and its
period alternates by 1.67 ps.

### Left out

The ring bench and the loop bench were not run again here, nor the model bench at ss and ff; the
next whole sign-off runs them. The stand-ins for a buffer's first two stages in the ring, divider
and model benches (and in the drift and start-order studies) carried 2.25 um of NMOS on x1 where
the tap stage now puts 3 um, and now carry 3 um as well.
