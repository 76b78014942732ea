# lockhalfstep

lockhalfstep is an eight-phase clock PLL for 400 to 775 MHz on SKY130. It is the shared receive
clock of a quad-lane serial receiver, in which each lane's CDR picks and interpolates between the
eight phases. A 50 MHz reference and a dual-edge half-step divider (a 1/1.5 cell ahead of three
2/3 cells, N = 8 to 15.5 in steps of 0.5) set the output in 25 MHz steps, so the loop compares
at 50 MHz and keeps twice the bandwidth that an integer loop with a 25 MHz reference could have.
Supply is 1.8 V +-5 %, -40 to 125 C.

```
 ref ──► PFD ──up/dn──► pump ──► filter ──vctrl──► V-to-I ──► ring (4 differential stages,
          ▲                       ▲ preset, iso                     3-bit bank)
          │                                                           │ 8 nodes
          │                                                           ▼
        div ◄── strobe ◄── modout of first 2/3 ◄── 2/3 ◄── 2/3 ◄── 1/1.5 ◄── taps 0 and 180 deg
                                                       phase buffers x8 ──► ph[7:0], 50 fF each
 bias (beta multiplier, flattened in temperature, with start-up) feeds pump and ring
```

## Design

The loop is a type-II charge-pump loop with a second-order passive filter (R 8.1 kOhm in series
with C1 73.5 pF, C2 2.6 pF across both, in res_high_po and cap_mim_m3_1). The pump sets
Icp = 35 uA from the bias, and the ring's V-to-I turns the control voltage into the ring's rail
current over the control window, 0.30 to 0.64 of vdd. The band search keeps the fastest band whose
count at mid-window is not too fast, so the lock voltage sits well inside the chosen band.

| Block | File | Notes |
|---|---|---|
| bias | `circuits/bias.spice` | beta multiplier with start-up; its output is the sum of the multiplier's current and a share that falls with temperature, so it stays within about 2 % over -40 to 125 C at each process (`studies/bias_temperature.sp`, schematic, nominal resistors); both outputs (10 uA to the pump, 10 uA to the ring) come from that one current |
| pfd | `circuits/pfd.spice` | tristate PFD of two transistor-level flip-flops, reset by a NAND through an even delay chain |
| chargepump | `circuits/chargepump.spice` | current steering, dump node held at the output by an amplifier, replica branch for equal up and down currents, tri-state with en = 0 |
| loopfilter | `circuits/loopfilter.spice` | R, C1, C2, preset switches to 0.30, 0.47 and 0.64 of vdd, isolation T-switch whose middle node follows vctrl in standby |
| ring | `circuits/ring.spice` | four pseudo-differential stages, a regulated V-to-I with NMOS and PMOS input pairs, a fixed source whose gate is filtered near 80 kHz and follows the bias while the ring is stopped, a 3-bit MIM bank on every node whose open plates are held at their node by small keepers; en = 0 holds stage 0 differentially; wire loads of every node and tap from a floorplan of the ring (`circuits/ring_floorplan.py`, the kit's extraction values) |
| phasebuf | `circuits/phasebuf.spice` | restores full swing from the ring's rail, drives 50 fF, and a tap output feeds the divider (0 and 180 deg) or an equal dummy load |
| halfstep | `circuits/halfstep.spice`, `layout/halfstep.py` | the dual-edge 1/1.5 cell, with one state latch on each input edge and an output switch on the same local clocks, a cross pair between those clocks, and a swallow decided from modin samples held half a period (nfet_01v8_lvt on its clock and select paths); drawn by a gdstk script, its two edge paths mirror images about the output inverter (`doc/halfstep_layout.png`); the sign-off simulates its extracted netlist in every bench |
| div23 | `circuits/div23.spice` | 2/3 cell of static CMOS latches, three in the chain |
| strobe | `circuits/strobe.spice` | retimes the first 2/3 cell's modout on both input edges, on local clocks three inverters after the taps, and synchronises run into the chain's reset |


The divider ratio is N = 8 + 4 p2 + 2 p1 + p0 + 0.5 half. The 1/1.5 cell follows "A Dual-Mode
Truly Modular Programmable Fractional Divider Based on a 1/1.5 Divider Cell" (Section II-A), with
eight sampling and holding latches in place of four, because with four a late modout can be
caught by one latch pair and missed by the other, and a swallow decided from the newest sample
has only half a period to reach its latch at the ring's fastest setting. Phase k of the eight outputs (k times 45 deg) comes from ring node n0p, n1n,
n2p, n3n, n0n, n1p, n2n, n3p for k = 0 to 7, and the divider is clocked from the taps of phases 0
and 4.

Two first-cut choices differ from the plan. The ring's fixed source carries about a quarter of
the ring current at mid-window rather than 60 %, because a larger V-to-I share was needed for the
band span and for the top of band 0 at ss, -40 C. The ring's devices are at minimum length,
because the pfet threshold rises steeply with length and the ring ran too slow at 0.3 um.

## Logic and model

The control logic (`rtl/`, SystemVerilog on the 50 MHz reference) starts the bias, holds the
divider, runs the band search, presets the control voltage to mid-window, closes the loop and
watches lock. The band search counts divider cycles over 128 reference cycles with vctrl preset
to v_mid and keeps the fastest band that counts at most 141, in three binary steps, then counts
once more at the end band it landed on (code 7 at v_lo, code 0 at v_hi) to raise cal_fail for a
target outside every band. Lock detect counts over windows of 256 reference cycles. The registers
are on APB. pready is low until the synchronised reset is released, so an access begun in the
first cycle out of reset takes one wait state. The registers that sit idle in lock are clocked
through the kit's clock gate (`rtl/clock_gate.sv`), so their clocks stop in lock.

| Address | Register | Fields |
|---|---|---|
| 0x0 | CTRL | enable (bit 0, reset 1), standby, band_manual_en, recalibrate (write 1), autorecal |
| 0x1 | DIV | n_code[3:0] (reset 0xF, N = 15.5) |
| 0x2 | BAND | band_manual[2:0] on write, band in use on read |
| 0x3 | STATUS | locked, lost_lock (write 1 to clear), cal_done, cal_fail, state[3:0] |

The flow bench (`flow/flow.py`, `make flow`) takes the logic through the kit's stock
OpenROAD-flow-scripts on sky130hd, from the SystemVerilog (Yosys `read_slang`) to a routed
layout, with its work folders under `build/flow`. The flow repairs and times at the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5 % derate. ref_clk
has 20 ns and div_clk 6 ns, asynchronous to each other with `-allow_paths`, so that the Gray
bits from div_clk to the gray_meta flip-flops stay under their 6 ns `set_max_delay`. The bench
counts the paths under that bound at each corner and fails when there are none, or when a
path between the clocks escapes it. Power is taken by OpenSTA at tt_025C_1v80 with both clocks
at 50 MHz, as in lock, on the routed netlist and the flow's extracted parasitics. At cd13fac
(flow bench, routed layout) it gave:

| Figure | Value |
|---|---|
| setup slack, slow / fast (ns) | 3.122 / 5.131 |
| hold slack, slow / fast (ns) | 0.274 / 0.133 |
| router and antenna violations | 0 and 0 |
| Gray paths under the bound, at each corner | 5 |
| logic power at tt, 50 MHz (mW) | 0.413 |
| CPU-minutes (2 cores) | 4.8 |

The loop model (`model/`) is a sampled model of the charge-pump loop whose parameters the model
bench measures at each corner on small decks: R, C1 and C2 as drawn, the eight band curves of the
ring with its bias and loaded buffers, the ring's drift after en, the pump's currents and on-time
at the lock voltage, the isolated filter's droop over 100 us of standby with the iso kicks, and
the ring's restart with the divider's first edge and period alternation on wake. Between PFD
events the filter is advanced exactly for the constant pump current, the ring integrates phase on
its band curve, and the divider fires every N ring cycles. Bandwidth and peaking come from the
continuous-time loop with the same parameters. `model/rules.py` holds the band search and lock
rules, and the cocotb bench holds the logic to them.

The model bench also prints the frequency plan as figures, five for each code, such as
plan_n15p5_band, plan_n15p5_lock_v, plan_n15p5_margin_vdd, plan_n15p5_reached and
plan_n15p5_cal_fail for N = 15.5. A code whose band has no lock point inside the window prints
reached = 0 and no lock voltage or margin, so no number stands in for a missing lock point.

## Loop bench

The loop bench (`benches/loop.py`) first measures the ring alone at the corner, with its bias and
loaded buffers: the eight bands at mid-window for the logic's search rule, the chosen band's
curve, and the ring held for 1 us at the rough lock voltage, which gives the drift after en and
then five close points for the lock voltage and Kvco. A whole-transistor loop from that preset
and a 2 ns step took 32.4 and 31.9 CPU-minutes at tt and ff in the loaded clean-clone CI run at
fdb47e1, and at ss it stopped unsettled after 27.4, short of the 2.9 us it needs, over the 30 a corner
above which the specification lets two runs serve, so CI runs the two runs that the
specification allows in its place. The settling run keeps the PFD, pump, filter and bias as
transistors and replaces the ring and divider by a phase integrator on the measured curve and
drift, with real-edged divider output through 500 Ohm; it runs from the 2 ns step until its
errors have stayed within 20 ps of each other for 0.5 us and judges lock on that last 0.5 us.
The short run has every block on transistors and starts in lock. Its preset comes from the PLL
netlist itself, run open loop with the pump off at two levels 3 mV either side of the ring-only
estimate and read over the span the short run holds in lock (`studies/short_run/`). After four
cycles it moves the reference 2 ns one way for ten cycles and then 2 ns the other way for five. It must show one divider edge a reference edge,
the output within 0.1 % of N times 50 MHz in lock, and each offset corrected with vctrl moving
the right way. loop.locked is 1 only when both runs hold. The model is compared with the short
run's ten cycles after the first offset, and power comes from its span in lock. `make lock` and
`make lock-corners` run the whole transistor loop for 3 us outside CI (results below).

## Jitter bench

ngspice has no periodic noise analysis and its devices are silent in transient, so random
jitter is an estimate from simulated sensitivities and device noise, and the jitter bench
(`benches/jitter.py`, `lockhalfstep/jitterbench.py`, `lockhalfstep/jitter.py`) says so in
every figure it prints. It runs at tt alone, the only corner its rows name. It finds the lock
point at N = 15.5 with the model bench's block decks (filter passives, band curves, pump) and
then measures the ring there with its bias and loaded buffers:

- Node ISF. 32 triangular kicks of 1 fC, 20 ps wide, go into n0p from ground, kick k at k/32
  of a cycle and five cycles after the one before, at 200 steps a cycle with
  `.option method=trap`. The same run with -1 fC kicks is subtracted, so the ring's own drift
  drops out, and each kick is read from the edges before it and before the next kick. The ring
  settles within three cycles of a kick. Every node sees the same four devices, so n0p stands
  for all eight.
- Rail gain. Two 45 ns runs with 20 uA added to and taken from vring give the ring's frequency
  per ampere into its rail.
- Device noise, from `.noise` with the sparse solver, because KLU breaks `.noise`. The four
  devices of n0p are held at the bias points of the 32 kick phases. The ring without its stages
  and the bias give the noise current into vring with vring held at its mean, each device by
  name. The pump is run with both sources on and its output held at the lock voltage.

A device of the stages reaches the phase through the node ISF times its noise modulation over
the cycle. The cycle's mean takes the noise at the offset (flicker), and the rest of the mean
square takes the white level at the carrier. A PMOS draws its noise current from vring, so its
sensitivity is the node's less 2 pi times the rail gain. Every device of the feed (fixed
source, gate-filter resistor, reference diode, V-to-I resistor, pairs and output mirror, bias)
acts through the rail gain alone. Both kinds are high-passed by the loop, 1/(1+G). The pump
conducts for its on-time each reference cycle and acts through 2 pi N/Icp G/(1+G), and the
filter resistor's 4kTR reaches vctrl across C2 in series with R and C1. G comes from the loop model with the
parameters measured in the same run. The reference, PFD, divider, phase buffers, bank switches
and keepers are left out, and the bias that the pump and ring share is taken as two
uncorrelated sources.

Two checks were run once on scratch decks of the kick runs (schematic, at 3de7e1b, outside the
bench). Kicks of 2 fC give an ISF within 0.8 % rms of the 1 fC one, so the kicks are linear.
Kicks from vring into n0p, which is what a PMOS does, give a sensitivity within 5.6 % rms of
the node ISF less the rail term (mean 0.305 against 0.279 ps/fC), which supports taking the
rail's share as constant over the cycle.

## Results

### This round

The clean-clone run of `.ci/run` at 2a184e1 (8 cores, 28.1 minutes, 164.1 CPU-minutes) passed.
halfstep ended SIGNOFF PASS: DRC (Magic and KLayout), LVS and extraction pass, the planted layout
fault (`faults/layout_switch_clock.patch`) is caught by LVS, and edge_skew reads 16.6, 23.6 and
9.1 ps at tt, ss and ff on the extracted cell, every one of the 20 samples at each corner giving
a value. The drawn cell is 1260.2 um2 with 245.0 fF of wiring, as signoff reports it.
lockhalfstep ended SIGNOFF OPEN with 27 of 35 rows passed, the eight others being the jitter
estimate and the flow rows on the pending list, and both faults caught. Its divider, model and
loop benches now simulate the extracted 1/1.5 cell, with the strobe, 2/3 cells and taps still
schematic, so spur_half_ref's source is the model with the extracted 1/1.5 cell and the
schematic strobe and taps. Against the clean-clone run at b50d5d9, these figures changed:

| Figure | Before (b50d5d9) | Now (2a184e1) | Why |
|---|---|---|---|
| edge_skew tt / ss / ff (ps, extracted) | 20.9 / 28.9 (one sample without a value) / 14.5 | 16.6 / 23.6 / 9.1 | output switch on the local clocks, cross pair |
| divider_ratios with the extracted cell | 2 to 12 wrong periods at five points | 0 at every corner and crossing | swallow from samples held half a period, strobe clocks 150 ps later |
| divider setup / hold at the fastest setting (ps) | | 156 to 254 / 163 to 260 | strobe clocks |
| spur_half_ref tt / ss / ff (dBc, model) | -84.4 / -106.7 / -85.7 | -103.5 / -87.8 / -80.5 | alternation of the extracted cell and the new strobe clocks |
| model_agreement tt / ss / ff (%) | 3.87 / 2.92 / 3.92 | 4.41 / 3.20 / 3.79 | extracted cell in the short run |
| short run output tt / ss / ff (MHz) | 774.99 / 775.37 / 774.91 | 774.93 / 775.41 / 774.97 | one-span preset |
| power at tt (mW) | 5.58 | 5.97 | larger cell logic, kick cancel |
| ring drift after en tt / ss / ff (%) | 0.009 / 0.053 / 0.034 | 0.010 / 0.008 / 0.012 | kick cancel from a PMOS on pf (drift study outside CI, schematic, runs at c5398b0, `studies/ring_drift/results.md`) |
| spur mismatch worst, 20 samples at tt (dBc) | -63.6 / -60.9 | -60.3 / -61.7 | schematic / extracted cell, model relation (`make spur-mismatch` outside CI at 1b85ec0, `studies/spur/results.md`) |

bandwidth, peaking, relock, searched_bands and every ring, pump, phases and bias row read as
before (range_high 1062, 869.7 and 1345 MHz, worst 856.1 MHz at ss, -40 C, 1.71 V, 10.5 % over
775, `studies/ring_range/table.md`). The settling run's worst error is 65.2, 80.3 and 58.4 ps and
the short run's in-lock error 52.2, 94.4 and 53.7 ps at tt, ss and ff.

CPU of that run by bench, from every ngspice and Icarus process's CPU read from /proc once a
second and summed by run folder (160.5 of the 164.1 CPU-minutes; the rest is Python, pytest,
Magic, netgen and set-up):

| Bench | Runs | CPU-minutes a run | Total |
|---|---|---|---|
| loop | 3 | 21.0 (tt), 16.6 (ss), 21.4 (ff) | 59.1 |
| divider | 9 | 3.9 (largest 4.5) | 35.0 |
| ring | 9 | 2.2 (largest 2.3) | 19.7 |
| model | 3 | 3.5 (tt), 2.8 (ss), 4.7 (ff) | 11.0 |
| model fault (model_short_resistor) | 3 | 3.5 (largest 4.2) | 10.4 |
| halfstep (edge_skew, extracted) | 60 | 0.15 (largest 0.22) | 8.9 |
| pump | 23 | 0.33 (largest 0.43) | 7.7 |
| phases | 33 | 0.22 (largest 0.28) | 7.2 |
| logic and its fault | 2 | 0.65 and 0.92 | 1.6 |

The loop bench's own count reads 20.9, 16.6 and 21.3 CPU-minutes. It fell from 30 to 21 at tt
and ff when its preset came from one open-loop span instead of two (doc/failures.rst).

The second circuit fault (`faults/circuit_replica_switch.patch`) came after that run. It puts the
gate of the replica branch's PMOS switch on vdd, so the replica amplifier pulls vbp to ground and
the up current rises to 4 to 10 times the down current. With the patch on a copy of 3de7e1b, the
pump bench (schematic, `signoff sim` at each corner) reads static_phase_error 3122, 3451 and
3033 ps at tt, ss and ff, against 30.6, 38.1 and 26.6 ps in the CI run at 2a184e1. The three runs
took 1.0 CPU-minutes.
### Random jitter estimate

The jitter bench at 2818024 (`make phase-noise`, tt, schematic ring, bias, pump and filter)
estimates 9.11 ps rms from 10 kHz to 25 MHz at 775 MHz, against 15 ps and the 12 ps stretch.
The rail sources carry most of it, and of those the V-to-I's output mirror, its replica XMVO
above all (73 pA/rtHz into the rail at 1 MHz, from its flicker through the 23.75 ratio). That
is the source to improve first, with a larger replica and mirror area, then the V-to-I's input
pair. `doc/phase_noise.png` shows each source.

| Source (estimate) | rms jitter (ps) |
|---|---|
| ring nodes, all four devices of the eight nodes | 1.75 |
| rail sources | 8.83 |
| of which V-to-I output mirror | 7.15 |
| V-to-I pairs | 4.09 |
| V-to-I resistor | 1.88 |
| gate-filter resistor | 1.77 |
| bias | 1.75 |
| fixed source | 0.67 |
| reference diode | 0.35 |
| pump and its bias | 0.51 |
| filter resistor | 1.29 |
| total | 9.11 |

The free-running ring is estimated at -104.7 dBc/Hz at 1 MHz from its nodes and -91.0 dBc/Hz
from its rail. The rail gain reads 438 MHz/mA and the ring's rail 240 Ohm at 1.286 V, with the
ring at 776.2 MHz in band 1 at 0.9245 V. The bench took 3.74 CPU-minutes of ngspice, 2.2 of
them in the two kick runs.

The sections below are the earlier round's, kept for the whole-transistor lock runs and the
studies that were not rerun.

Every figure from here on is from the earlier round, on the schematic, before the 1/1.5 cell was drawn and the ring resized. The last clean-clone run of
`.ci/run` (commit b4bd999, 8 cores, nothing else on the machine, 22.4 minutes, 127.8 CPU-minutes in
all) ended SIGNOFF OPEN: 27 of 35 rows passed, and the eight that did not are the jitter estimate
and the flow rows on the pending list. Both planted faults were caught (model_short_resistor on
peaking, logic_gray_decode on logic_failures). The loop and model figures below are that run's.
The loop figures were the same in the clean-clone runs at 0a9fead and b774fc5, and the model
figures at 460749e and b774fc5. At 460749e model_agreement read 3.63, 5.20 and 3.62 %. Model
bench figures come from the model, with its parameters measured on the schematic blocks.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| bandwidth | 1.2 to 3.5 MHz | 2.51 | 1.99 | 2.78 | model bench |
| peaking | at most 2 dB | 0.98 | 0.94 | 1.12 | model bench |
| spur_half_ref | at most -35 dBc | -86.4 | -106.7 | -85.6 | model bench |
| spur_ref | at most -35 dBc | -75.9 | -80.2 | -75.4 | model bench |
| relock (stretch 1 us) | at most 2 us | 0.16 | 0.06 | 0.16 | model bench |
| searched_bands | 0 codes | 0 | 0 | 0 | model bench |
| lock_typical, lock_corners | 1 | 1 | 1 | 1 | loop bench, two-run form |
| worst phase error, last 0.5 us | under 100 ps | 64.6 | 72.8 | 56.4 | settling run |
| mean phase error, last 0.5 us | | -52.7 | -61.2 | -43.9 | settling run |
| output in lock | within 0.1 % of 775 MHz | 775.54 | 774.47 | 774.85 | short run (transistors) |
| model_agreement | at most 20 % | 3.68 | 5.23 | 3.62 | short run against the model |
| power | at most 8.5 mW | 4.55 | | | short run, in lock |
| divider_ratios (and crossings) | 0 wrong periods | 0 | 0 | 0 | divider bench |

The ring, pump, phases, bias and logic rows are met at every corner and crossing they name (ring
fmax 976.8, 799.4 and 1220 MHz, worst 790.6 at ss, -40 C; static phase error 30.6, 38.1 and
26.6 ps, 52.0 worst over the mismatch samples; logic 0 failures of 75 cases). The divider bench's
ring run takes its operating point from a start from zero, which signoff notes as a transient
fallback. The other benches keep the plain operating point, and at ff every figure of theirs
agrees with a rerun from a start from zero (`studies/operating_point/README.md`, a study outside
CI on the netlists of 3de7e1b). The crossings study (`studies/crossings/table.md`, rerun at 34b0d92) meets every row of
the shortest benches at four more points, with the pump's up and down currents within 1.65 % of
each other over the window. The ring is flat within 0.010, 0.047 and 0.039 % from 50 ns to 3 us
after en at tt, ss and ff (`studies/ring_drift/results.md`), and the divider's first edge after
wake lands -0.71, +0.25 and -0.56 VCO periods from the next reference edge at N = 15.5
(`studies/wake/README.md`).

The whole transistor loop, 3 us from a 2 ns step at N = 15.5 (`make lock` and `make
lock-corners` at b774fc5, the circuits of the CI runs above, `studies/lock/runs.md`), locks at
every corner with no tail from the ring (`doc/lock_transient.png`). All three are schematic runs.

| Corner | Band | Worst error, last 0.5 us (ps) | Mean (ps) | Output (MHz) | Under 100 ps from (us) | CPU-minutes |
|---|---|---|---|---|---|---|
| tt | 0 | 37.5 | -32.8 | 774.9935 | 1.12 | 56.8 |
| ss | 0 | 53.4 | -50.1 | 774.9923 | 1.24 | 46.7 |
| ff | 1 | 28.7 | -22.7 | 774.9937 | 0.80 | 64.5 |

At each process's other temperature end the model (parameters from the schematic blocks) gives
bandwidths of 2.71 and 2.32 MHz
(tt at -40 and 125 C), 2.19 (ss at -40 C) and 2.29 MHz (ff at 125 C and 1.71 V), peaking 0.94 to
1.21 dB, and every spur, relock and band row met, except that relock at ff, 125 C, 1.71 V takes
1.16 us against the 1 us stretch (the isolated filter droops 34 mV in 100 us of standby there)
(`studies/model_temperature/table.md`, runs at 49b2d35).

The mean phase error above is larger than the pump bench's static error (28.6, 30.6 and 21.7 ps
at the same control voltages) mostly because the settling run stops while the loop's slow tail,
near the filter zero's 0.6 us, still holds 10 to 20 ps. Fitted under that tail, the static error
is -39.5, -39.3 and -32.7 ps at tt, ss and ff (`studies/loop_tail/results.md`, from the settling
runs of the clean-clone CI run at 0a9fead). The 9 to 11 ps left is the divider's edge. The PFD
reads a slower edge late, and the divider's edge at the PFD (86, 109 and 69 ps from 10 to 90 % on
transistors, 102 ps in the settling run) is slower than the reference's (81 ps) where the pump
bench's two are equal. With a divider edge like the reference's, the settling run at ss reads
-32.4 ps against the pump bench's -30.6 (`studies/loop_tail/README.md`). The reference's edge at
the PFD should therefore match the divider's.

CPU of the CI run at b4bd999 by bench: every ngspice process's CPU, read from /proc once a second
while CI ran and summed by the run folder it worked in (so each figure is low by up to a second a
process). They add up to 123.8 of the run's 127.8 CPU-minutes; the other 4.0 are Python (bench
scripts, the model, pytest), Icarus for the logic bench and its fault, and the set-up.

| Bench | Runs | CPU-minutes a run | Total |
|---|---|---|---|
| loop | 3 | 14.4 (tt), 12.1 (ss), 16.9 (ff) | 43.4 |
| divider | 9 | 3.2 (largest 3.5) | 28.9 |
| ring | 9 | 1.9 (largest 2.1) | 17.4 |
| model | 3 | 3.5 (tt), 2.4 (ss), 4.0 (ff) | 9.9 |
| model fault (model_short_resistor) | 3 | about 3.7 | 11.0 |
| pump | 23 | 0.30 (largest 0.34) | 6.9 |
| phases | 33 | 0.19 (largest 0.26) | 6.4 |
| bias | 1 | 0.01 | 0.01 |
| logic and its fault, Python, pytest, set-up | | | 4.0 |

The loop bench's own count of its CPU in that run (its ring decks and both runs) was 14.2, 12.1
and 16.8. With three whole-transistor lock runs on the same 8 cores, the clean-clone run at
b774fc5 took 185 CPU-minutes and the loop bench 22.3, 18.3 and 24.2, because sharing the cores
inflates every run's CPU. The next run on the same code, at 1c65e8b with nothing else running,
took 148.8 CPU-minutes in all and 20.5, 15.2 and 18.4 for the loop bench, so the figures vary by
up to about 45 % from one run to the next on this machine.

No run is over 25 CPU-minutes; the longest is the loop bench at ff.

## Commands

| Command | What it does |
|---|---|
| `make lock` | runs the transistor loop at the typical corner for 3 us and records it in `studies/lock/runs.md` |
| `make test` | what CI runs: pytest, then `signoff run` on each configuration in `signoff/`, each whole run written to `build/release/NAME` with the commit and start time beside them |
| `make lock-corners` | the same 3 us loop at ss and ff |
| `make model` | the model bench at tt |
| `make datasheet` | `doc/datasheet.rst` from the whole runs in `build/release`, by `doc/datasheet.py`, which refuses a partial, early, failed or schematic run and one short of a row's bench, corner or sample |
| `make logic` | the cocotb bench of the control logic and its reset test |
| `make flow` | the control logic through the stock OpenROAD flow, into `build/flow_sim` |
| `make crossings` | each block's shortest bench at the four crossings, then `studies/crossings/table.md` |
| `make search-study` | model bench runs at every corner, then the band search tables in `studies/search/` |
| `make iso-kick` | the isolation switch's kick on vctrl at entry to and wake from standby, at tt, ss and ff |
| `make model-temperature` | the model bench at each process's other temperature end (tt at -40 and 125 C, ss at -40 C, ff at 125 C and 1.71 V), then `studies/model_temperature/table.md` |
| `make operating-point` | the ring, pump, phases, model and loop benches at ff, then again with every operating point from a start from zero, and each operating point node by node (`studies/operating_point/`) |
| `make start-order` | the ring after the logic's 6.4 us bias wait against a ring whose bias has settled, at tt, ss, ff and ss at -40 C (`studies/start_order/`) |
| `make cross-temperature` | the band search at one temperature end and the lock voltage at the other, every code, from model bench runs at both ends of each process |
| `make loop-tail` | the loop and pump benches at tt, ss and ff, then the settling run's static error under its slow tail against the pump's (`studies/loop_tail/`) |
| `make layout` | draws the 1/1.5 cell from `layout/halfstep.py` into `build/layout/halfstep.gds` (the sign-off builds it first); `make layout-plot` renders `doc/halfstep_layout.png` |
| `make short-run` | the loop bench at tt, ss and ff, at tt with N = 9.5 and at ss, -40 C, 1.71 V, then `studies/short_run/results.md` |
| `make spur-mismatch` | the divider's period alternation at N = 15.5 over 20 samples at tt, on the schematic and with the extracted 1/1.5 cell, turned into the 25 MHz spur by the model's relation (`studies/spur/results.md`) |
| `make phase-noise` | the jitter bench at tt, then its phase noise by source in `doc/phase_noise.png` |

`make sizing` regenerates the gm/ID and delay tables in `sizing/tables/`, and
`make behavioural` runs the loop on ideal stand-ins. `.ci/run` installs what is missing and
calls `make test`.

## Tools

| Tool | Use |
|---|---|
| ngspice (45) | every bench; one thread a run |
| SKY130 (`$PDK_ROOT/sky130A`) | device models, `libs.tech/combined` |
| Icarus Verilog | the logic's cocotb bench and reset test |
| OpenROAD-flow-scripts (`$FLOW_HOME`), OpenROAD, Yosys with `read_slang`, OpenSTA | the logic's flow bench |
| gdstk | draws the 1/1.5 cell (`layout/halfstep.py`), installed into `.venv` from `requirements.txt` |
| Magic, netgen, KLayout | DRC, LVS and extraction of the drawn cell, run by `signoff`; KLayout's Python module renders its picture |
| Python 3.10 or newer | bench scripts, the model, measurements and tests; `make` builds `.venv` with numpy, scipy, control, matplotlib, pytest and cocotb from `requirements.txt` |
| `signoff` | the project's sign-off, a tool that the project needs and does not install. It runs the benches at the typical, slow and fast corners and at the crossings and holds every figure to the locked rows. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`. |

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one leaf block a file, hand-written SPICE; `divider.spice` and `pll.spice` are levels |
| `benches/` | ngspice decks, their post scripts, the loop, model and logic benches |
| `lockhalfstep/` | measurement and bench code in Python |
| `model/` | the sampled loop model, its block decks, and the band search and lock rules (`rules.py`) |
| `rtl/` | the control logic in SystemVerilog |
| `flow/` | the OpenROAD flow's configuration, SDC and hooks, and the flow bench |
| `layout/` | the gdstk script of the 1/1.5 cell and its picture |
| `faults/` | planted faults, each a patch that the sign-off applies to a copy |
| `sizing/` | gm/ID and delay tables and the sweep that writes them |
| `studies/` | runs outside CI: ring drift, lock runs, wake alignment, band search, crossings, the pump's switch and iso kick, the loop's slow tail, the model at the temperature ends, operating points at ff, start order, the short run's preset, the spur's mismatch figure, the ring's range with its floorplan wires |
| `signoff/` | the sign-off configuration, the locked rows and the pending list |
| `doc/` | design review, failures met on the way, plots, the datasheet's generator and template |
| `tests/` | pytest and the cocotb bench (`tests/cocotb/`); `tests/cases/` holds inputs written here |

## Pending

Everything that is not met or not built yet is listed in `signoff/pending`, which CI prints after
the sign-off. In short: the jitter estimate (not built yet); the datasheet, whose generator waits
for a whole run with the model bench's plan figures; the model and loop benches, which take the
plain operating point and are not checked against a start from zero at ff; and relock at ff,
125 C, 1.71 V, which takes 1.16 us against the 1 us stretch.
the sign-off. In short: the OpenROAD flow and its rows, the second circuit fault and the
datasheet (not built yet); the model and loop
benches, which take the plain operating point and are not checked against a start from zero at
ff; and relock at ff, 125 C, 1.71 V, which takes 1.16 us against the 1 us stretch.
