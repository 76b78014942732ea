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
       chain.
   * - chargepump
     - ``circuits/chargepump.spice``
     - Current steering, with the dump node held at the output by an amplifier and a replica
       branch for equal up and down currents. It is tri-stated with en = 0.
   * - loopfilter
     - ``circuits/loopfilter.spice``
     - R, C1 and C2, preset switches to 0.30, 0.47 and 0.64 of vdd, and an isolation T-switch
       whose middle node follows vctrl in standby.
   * - ring
     - ``circuits/ring.spice``
     - Four pseudo-differential stages, a regulated V-to-I with NMOS and PMOS input pairs, a fixed
       source whose gate is filtered near 80 kHz and follows the bias while the ring is stopped,
       and a 3-bit MIM bank on every node whose open plates are held at their node by small
       keepers. en = 0 holds stage 0 differentially. Wire loads of every node and tap come from a
       floorplan of the ring (``circuits/ring_floorplan.py``, the kit's extraction values).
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
       the synchroniser, masters included.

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

Loop model
----------

The loop model (``model/``) is a sampled model of the charge-pump loop whose parameters the model
bench measures at each corner on small decks: R, C1 and C2 as drawn, the eight band curves of the
ring with its bias and loaded buffers, the ring's drift after en, the pump's currents and on-time
at the lock voltage, the isolated filter's droop over 100 us of standby with the iso kicks, and
the ring's restart with the divider's first edge and period alternation on wake. Between PFD
events the filter is advanced exactly for the constant pump current, the ring integrates phase on
its band curve, and the divider fires every N ring cycles. Bandwidth and peaking come from the
continuous-time loop with the same parameters. ``model/rules.py`` holds the band search and lock
rules, and the cocotb bench holds the logic to them.

Loop bench
----------

The loop bench (``benches/loop.py``) first measures the ring alone at the corner, with its bias
and loaded buffers: the eight bands at mid-window for the logic's search rule, the chosen band's
curve, and the ring held for 1 us at the rough lock voltage, which gives the drift after en and
then five close points for the lock voltage and Kvco.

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
