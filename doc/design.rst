Design
======

lockhalfstep is a type-II charge-pump loop with a second-order passive filter (R 8.1 kOhm in
series with C1 73.5 pF, C2 2.6 pF across both, in res_high_po and cap_mim_m3_1). The pump sets
Icp = 35 uA from the bias, and the ring's V-to-I turns the control voltage into the ring's rail
current over the control window, 0.30 to 0.64 of vdd. The band search keeps the fastest band
whose count at mid-window is not too fast, so the lock voltage sits well inside the chosen band.

::

    ref ──► PFD ──up/dn──► pump ──► filter ──vctrl──► V-to-I ──► ring (4 differential stages,
             ▲                       ▲ preset, iso                     3-bit bank)
             │                                                           │ 8 nodes
             │                                                           ▼
           div ◄── strobe ◄── modout of first 2/3 ◄── 2/3 ◄── 2/3 ◄── 1/1.5 ◄── taps 0 and 180 deg
                                                          phase buffers x8 ──► ph[7:0], 50 fF each
    bias (beta multiplier, flattened in temperature, with start-up) feeds pump and ring

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 12 22 66

   * - Block
     - File
     - Notes
   * - bias
     - ``circuits/bias.spice``
     - Beta multiplier with start-up. Its output is the sum of the multiplier's current and a
       share that falls with temperature, so it stays within about 2 % over -40 to 125 C at each
       process (``studies/bias_temperature.sp``, schematic, nominal resistors). Both outputs (10 uA
       to the pump, 10 uA to the ring) come from that one current.
   * - pfd
     - ``circuits/pfd.spice``
     - Tristate PFD of two transistor-level flip-flops, reset by a NAND through an even delay
       chain. Its output inverters are skewed so that the pump's steering switches make before
       they break (the NMOS pair on both edges, the PMOS pair at reset), which removed most of
       the pump's net charge at zero offset (``doc/attempts/static_phase_error.md``).
   * - chargepump
     - ``circuits/chargepump.spice``
     - Current steering, with the dump node held at the output by an amplifier and a replica
       branch for equal up and down currents. It is tri-stated with en = 0.
   * - loopfilter
     - ``circuits/loopfilter.spice``
     - R, C1 and C2, an isolation T-switch whose middle node follows vctrl in standby, and
       three presets to 0.30, 0.47 and 0.64 of vdd, each a pair of resistors of about 1 kOhm
       onto C1 switched at the rails, so every step settles with about 100 ns at every corner
       (``doc/attempts/preset_settling.md``).
   * - vtoi
     - ``circuits/vtoi.spice``
     - The ring's feed on vring: a regulated V-to-I with NMOS and PMOS input pairs, and a fixed
       source whose gate is filtered near 80 kHz and follows the bias while the ring is stopped.
   * - ring
     - ``circuits/ring.spice``, drawn by ``layout/ring.py``
     - Four pseudo-differential stages with cross pairs, and a 3-bit MIM bank on every node whose
       open plates are held at their node by small keepers. en = 0 holds stage 0 differentially.
       Every bench simulates its extracted netlist. The tap wires between the phase buffers and
       the divider still come from a floorplan (``circuits/ring_floorplan.py``, the kit's
       extraction values).
   * - phasebuf
     - ``circuits/phasebuf.spice``
     - Restores full swing from the ring's rail and drives 50 fF. A tap output feeds the divider
       (0 and 180 deg) or an equal dummy load. The 180 deg tap is held high while ring_en is low,
       so the divider's local clocks rest complementary and no latch fights its keeper. Every
       buffer carries the same hold devices.
   * - halfstep
     - ``circuits/halfstep.spice``, ``layout/halfstep.py``
     - The dual-edge 1/1.5 cell, with one state latch on each input edge, an output switch on the
       same local clocks, a cross pair between those clocks, and a swallow decided from modin
       samples held half a period (nfet_01v8_lvt on its clock and select paths). It is drawn by a
       gdstk script, with its two edge paths mirror images about the output inverter
       (``doc/halfstep_layout.png``), and every bench that uses it simulates its extracted netlist.
   * - div23
     - ``circuits/div23.spice``
     - 2/3 cell of static CMOS latches, three in the chain.
   * - strobe
     - ``circuits/strobe.spice``
     - Retimes the first 2/3 cell's modout on both input edges, on local clocks three inverters
       after the taps, and synchronises run into the chain's reset. Run low clears every stage of
       the synchroniser, masters included. An output buffer drives div into the PFD and the
       logic's div_clk input with its route (``circuits/divclk.spice``, about 45 fF in all),
       with an 80 ps edge at tt.

The divider ratio is N = 8 + 4 p2 + 2 p1 + p0 + 0.5 half. The 1/1.5 cell follows "A Dual-Mode
Truly Modular Programmable Fractional Divider Based on a 1/1.5 Divider Cell" (Section II-A), with
eight sampling and holding latches in place of four. With four, a late modout can be caught by
one latch pair and missed by the other, and a swallow decided from the newest sample has only
half a period to reach its latch at the ring's fastest setting. Phase k of the eight outputs (k
times 45 deg) comes from ring node n0p, n1n, n2p, n3n, n0n, n1p, n2n, n3p for k = 0 to 7, and the
divider is clocked from the taps of phases 0 and 4.

Two first-cut choices differ from the plan. The ring's fixed source carries about a quarter of the
ring current at mid-window rather than 60 %, because a larger V-to-I share was needed for the band
span and for the top of band 0 at ss, -40 C. The ring's devices are at minimum length, because the
pfet threshold rises steeply with length and the ring ran too slow at 0.3 um.

Logic
-----

The control logic (``rtl/``, SystemVerilog on the 50 MHz reference) starts the bias, holds the
divider, runs the band search, presets the control voltage to mid-window, closes the loop and
watches lock. The band search counts divider cycles over 128 reference cycles with vctrl preset to
v_mid and keeps the fastest band that counts at most 141, in three binary steps. It then counts
once more at the end band it landed on (code 7 at v_lo, code 0 at v_hi) to raise cal_fail for a
target outside every band. Lock detect counts over windows of 256 reference cycles. The registers
are on APB (``doc/datasheet.rst``). pready is low until the synchronised reset is released, so an
access begun in the first cycle out of reset takes one wait state. The divider-cycle count crosses
from div_clk to ref_clk in Gray code, and the flow (``flow/``) bounds the skew between its bits.

In lock only the crossing and the lock detector's window counter change on every cycle. The band
search, the APB registers, the sequencer, the standby controller, the output register and the
lock detector's window results are clocked through the kit's integrated clock gate (dlclkp_1,
wrapped in ``rtl/clock_gate.sv``), whose enable covers every cycle in which one of their registers
can change. Their clocks stop in lock, and the lock detector's results take two cycles in each
window of 256.

The flow
~~~~~~~~

The flow bench (``flow/flow.py``, ``make flow``) takes the logic through the kit's stock
OpenROAD-flow-scripts on sky130hd, from the SystemVerilog (Yosys ``read_slang``) to a routed
layout, with its work folders under ``build/flow``. The flow repairs and times at the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5 % derate. ref_clk
has 20 ns and div_clk 6 ns, asynchronous to each other with ``-allow_paths``, so that the Gray
bits from div_clk to the gray_meta flip-flops stay under their 6 ns ``set_max_delay``. The bench
counts the paths under that bound at each corner and fails when there are none, or when a
path between the clocks escapes it. Power is taken by OpenSTA at tt_025C_1v80 with both clocks
at 50 MHz, as in lock, on the routed netlist and the flow's extracted parasitics. The activity
of every other net, the clock gates' enables among them, comes from OpenSTA's default
propagation, which puts each enable at or above its duty in lock, so the figure errs high
(``doc/attempts/logic_power.md``).

Standby
-------

In standby the logic holds ring_en, div_run, cp_en and both preset bits low and iso high, and
keeps bias_en high with the band and ratio. The ring and divider stop and the pump's output gate
opens, but every block that the bias feeds keeps drawing current, so that wake waits for no bias.
The model bench measures the supply current of the whole PLL (``circuits/pll.spice``, every
block at transistor level) held at those pins, with vctrl at the lock voltage of N = 15.5 and the
reference running. The current is the time average over ten reference cycles after four, and
the bench fails if the window's two halves differ by more than 1 % or if ph0 or div switches.
A second run, with each block's vdd behind a 0 V source of its own (written from
``circuits/pll.spice`` at run time), splits the current by block and must agree with the first
within 1 %.

At tt (model bench at d233fa6, schematic blocks with the extracted 1/1.5 cell, band 1, vctrl
0.924 V) the analog level draws 288 uA, or 519 uW, without the logic. The model bench at
5ad033f, with the preset pairs, the skewed PFD, the strobe's buffer and the div_clk load, gave
the same currents to 0.1 uA at tt (the div_clk load's share is 5 pA):

.. list-table::
   :header-rows: 1

   * - Block
     - Current (uA)
     - What draws it
   * - pump
     - 119.8
     - the up and down sources and the replica branch, which stay on behind the open output
       gate, and the replica and dump amplifiers
   * - ring
     - 100.8
     - the V-to-I's resistor branch (vctrl over about 20 kOhm), its amplifier and bias mirror, and
       the reference diode on the bias's 10 uA; the feed switches cut the rail itself
   * - bias
     - 56.2
     - the beta multiplier, the VGS-over-R branch and the output mirrors, the 10 uA into the
       pump's diode among them
   * - filter
     - 11.4
     - the standby follower, which is powered only while iso is high
   * - PFD, divider, phase buffers, tap loads
     - 0.03
     - leakage, and the reference's edges at the PFD input

The held vctrl moves the ring's and the pump's shares. Scratch runs of the same deck at tt in
band 1 give 238 uA with vctrl at the bottom of the window (0.54 V) and 299 uA at its top
(1.152 V). The datasheet gives the current at each corner from the sign-off run. At the
crossings at 1.71 V, model bench runs at d233fa6 (``signoff sim`` with ``--at temp=-40,125 --at
vdd=1.71``, the ss corner's own run standing for ss at 125 C) give these currents, with the power
in parentheses. The fast process at 125 C draws the most:

.. list-table::
   :header-rows: 1

   * - Process
     - -40 C, uA (uW)
     - 125 C, uA (uW)
   * - tt
     - 239 (408)
     - 267 (457)
   * - ss
     - 245 (419)
     - 255 (436)
   * - ff
     - 260 (445)
     - 335 (573)

Loop model
----------

The loop model (``model/loop.py``) is a sampled model of the charge-pump loop whose parameters
the model bench (``lockhalfstep/modelbench.py``, with its decks in ``lockhalfstep/blocks.py``)
measures at each corner on small decks: R, C1 and C2 as drawn, the eight band curves of the
ring with its bias and loaded buffers, the ring's drift after en, the pump's currents and on-time
at the lock voltage, the isolated filter's droop over 100 us of standby with the iso kicks, and
the ring's restart with the divider's first edge and period alternation on wake. Between PFD
events the filter is advanced exactly for the constant pump current, the ring integrates phase on
its band curve, and the divider fires every N ring cycles. Bandwidth and peaking come from the
continuous-time loop with the same parameters. ``model/rules.py`` holds the band search and lock
rules, and the cocotb bench holds the logic to them.

The model bench also prints the frequency plan as figures, five for each code, such as
plan_n15p5_band, plan_n15p5_lock_v, plan_n15p5_margin_vdd, plan_n15p5_reached and
plan_n15p5_cal_fail for N = 15.5. A code whose band has no lock point inside the window prints
reached = 0 and no lock voltage or margin, so no number stands in for a missing lock point.

Pump bench
----------

The pump bench (``benches/pump.sp``, ``lockhalfstep/pump.py``) drives the PFD as the loop does:
the reference is a 100 ps ramp through 500 Ohm, and the divider edge comes from the strobe on
taps at 775 MHz retiming a mod0 pulse every 20 ns (N = 15.5), with the div_clk load on its
output. The pump drives the real filter through the isolation switch, started at each of five
points across the window with nothing holding it. A short first run places the reference on
the divider's first edge. Each point has one matched cycle after a first, then up alone and
down alone for the currents, and the static phase error is the net charge of the matched
cycle, less what its remaining input offset adds, over the pump current. The taps run
only around each divider edge, once the strobe's synchroniser has released, which takes a
quarter off a run's CPU. At 5ad033f each point had two matched cycles; one
takes 20 ns off each point's 117 ns. The first mod0 pulse now comes 12 half periods after the
taps start, as soon as the synchroniser passes it at its steady delay, and the divider's fourth
edge, which starts down alone, 8 half periods after its third: each point lasts 70 ns in place
of 97 and a run takes about a quarter less CPU, with the same five errors at a 5 ps step
(comment in the deck). At tt the second and third meetings read within 0.11 ps
of each other at every point. The figure with one read 7.69, 10.23 and 12.09 ps at tt, ss and
ff against 7.75, 10.37 and 10.89 with two (`signoff sim` of the pump bench at the three
corners), so at ff the one matched cycle reads 1.2 ps more than the mean of two.

Preset bench
------------

The preset bench (``benches/preset.sp``, written by ``lockhalfstep/preset.py`` from
``model/rules.py``) runs the filter, the pump held off and the bias as transistors, and steps
vctrl onto each preset tap from every other level the logic can leave it at: the other taps,
lock voltages at the ends of the lock range and the window edges. Each count window starts at
the shortest lead that ``model/rules.py`` gives its level, and the bench prints the largest gap
between a tap and the mean of vctrl over a count window (preset.shortfall_mv) with each step's
gap and the slowest 1/e settling.

Divider bench
-------------

The divider bench (``benches/divider.py``) runs two decks on the divider level with its codes,
its run input and its loads (``benches/divider_dut.sp``). The ring-driven deck
(``divider_ring.sp``) runs the ring at band 0 with vctrl at the supply, its taps on the divider
through phase buffers, at N = 8; it gives the ring's fastest frequency and one start from the
ring. The pulse-driven deck (``divider_pulse.sp``) counts every code once at 400 MHz, at 775 MHz
(N = 15.5 twice, for the alternation) and at that fastest frequency, from sines through tap
stages, with no ring in its matrix.

Phases bench
------------

The phases bench (``benches/phases.sp``) runs the PLL level with the pump off and vctrl from a
source, and finds its own lock point for 775 MHz: the band search's counts at v_mid, then
steps of vctrl with a gain of 0.78 of the frequency a volt until the ring runs within 0.3 % of
775 MHz. It measures the eight phases' spacing there and prints the band and vctrl it found,
in each mismatch sample as well (band 1 at about 0.927 V at tt).

Loop bench
----------

The loop bench (``benches/loop.py``) first measures the ring alone at the corner, with its bias and
loaded buffers: the bands at mid-window that the logic's search counts, each simulated when the
search asks for it (three or four of the eight), the chosen band's curve, and the ring held for 0.3
us at the rough lock voltage, which gives the drift after en and then five close points for the
lock voltage and Kvco.

A whole-transistor loop from that preset and a 2 ns step takes over the 30 CPU-minutes a corner
above which the specification lets two runs serve (32.4 and 31.9 at tt and ff at fdb47e1, and
unsettled after 27.4 at ss), so CI runs the two runs in its place. The settling run keeps the
PFD, pump, filter and bias as transistors and replaces the ring and divider by a phase integrator
on the measured curve and drift, with a real-edged divider output through 500 Ohm. It runs from
the 2 ns step until its errors have stayed within 20 ps of each other for 0.5 us, and judges lock
on that last 0.5 us.

The short run has every block on transistors and starts in lock. Its preset comes from the PLL
netlist itself, run open loop with the pump off for one span at the ring-only estimate and moved
along the ring's slope (``studies/short_run/``). After four cycles it moves the reference 2 ns one
way for ten cycles and then 2 ns the other way for five. It must show one divider edge a reference
edge, the output within 0.1 % of N times 50 MHz in lock, and each offset corrected with vctrl
moving the right way. loop.locked is 1 only when both runs hold. The model is compared with the
short run's ten cycles after the first offset, and power comes from its span in lock.
``make lock`` and ``make lock-corners`` run the whole transistor loop for 3 us outside CI
(``studies/lock/runs.md``).

Jitter bench
------------

ngspice has no periodic noise analysis and its devices are silent in transient, so random
jitter is an estimate from simulated sensitivities and device noise, and the jitter bench
(``benches/jitter.py``, ``lockhalfstep/jitterbench.py``, ``lockhalfstep/jitter.py``) says so in
every figure it prints. It runs at tt alone, the only corner its rows name. It finds the lock
point at N = 15.5 with the model bench's block decks (filter passives, band curves, pump) and
then measures the ring there with its bias and loaded buffers:

- Node ISF. 32 triangular kicks of 1 fC, 20 ps wide, go into n0p from ground, kick k at k/32
  of a cycle and five cycles after the one before, at 200 steps a cycle with
  ``.option method=trap``. The same run with -1 fC kicks is subtracted, so the ring's own drift
  drops out, and each kick is read from the edges before it and before the next kick. The ring
  settles within three cycles of a kick. Every node sees the same four devices, so n0p stands
  for all eight.
- Rail gain. Two 45 ns runs with 20 uA added to and taken from vring give the ring's frequency
  per ampere into its rail.
- Device noise, from ``.noise`` with the sparse solver, because KLU breaks ``.noise``. The four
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
