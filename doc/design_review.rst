Design review
=============

The faults below were found in the plan before design work, by working concrete cases through
it at the worst corner. Each was shown with a failing case, and the plan was corrected without
easing a requirement. The last column names the run that covers the fix today, or the pending
row that will (``signoff/pending``).

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss, band 0 runs at 711 MHz with the control at mid-window, so a tolerance of two
       counts at v_mid raises cal_fail for N = 15.5 although 775 MHz is reached at 1.10 V.
       N = 8 fails the same way at ff.
     - high
     - Failure is judged only at the window edges: code 0 at v_hi, code 7 at v_lo.
     - rtl/band_search.sv, held to model/rules.py by the cocotb case lock_every_code at the
       curves of tt, ss and ff (logic_failures); row searched_bands (model bench).
   * - 2
     - Keeping the slowest band that is still too fast sends N = 11 to 12 at ss into band 0,
       whose floor is 604 MHz. The control rails and no failure is flagged.
     - high
     - Search at v_lo for the fastest band that is not too fast there, counting over 128
       reference cycles. With 10 % overlap the target then lies inside the chosen band.
     - The loop bench picks its band by this rule from bands measured at the corner
       (lock_typical). All 16 codes: searched_bands (model bench) and the cocotb case
       lock_every_code, which replays every search through model/rules.py.
   * - 3
     - Three binary decisions cannot name ten outcomes, so a target above band 0 ends on code 0
       with no cal_fail and the loop rails.
     - high
     - A fourth count at the end band the search landed on.
     - cocotb case unreachable_target, above code 0 and below code 7: cal_fail with its
       reason and the loop left open (logic_failures).
   * - 4
     - The beta multiplier's current rises about 2.2 times from -40 to 125 C. The locked
       corners pair ss with hot and ff with cold, so coverage looks fine there but fails at
       ss cold and ff hot.
     - high
     - The ring's fixed current is made nearly flat in temperature inside the bias, coverage is
       set at the crossings, and range, overlap, start and divider rows run at -40 and 125 C at
       1.71 V.
     - Rows range_*_crossings, band_overlap_crossings, ring_start_crossings,
       divider_ratios_crossings (ring and divider benches).
   * - 5
     - Single-ended, the pseudo-differential ring is a loop of eight inverters. A stop or a
       symmetric cold start can leave it latched in common mode, and a deck started from
       ``.ic`` hides that.
     - high
     - en = 0 holds stage 0 differentially and releases it; the cross-couplers are sized so the
       common-mode state is unstable.
     - Rows ring_start and ring_start_crossings (no ``.ic``), and the loop bench, which starts
       the ring from en.
   * - 6
     - A degenerated NMOS V-to-I is below threshold at the bottom of the window and leaves
       saturation near the top at ss, so the loop gain collapses where N = 15.5 locks.
     - high
     - Window narrowed to 0.30 to 0.64 of vdd, a V-to-I whose gain stays within 0.7 to 1.3 of
       its mean there, and the filter re-derived for about 510 MHz/V.
     - Ring tuning curves (ring bench); bandwidth and peaking at every corner (model, pending).
   * - 7
     - MIM grows 11.6 % at cap high while the node's MOS capacitance does not, so a large unit
       cuts the first band step's overlap to about 4 %.
     - high
     - Unit capacitor at most 0.22 of the node's fixed capacitance, band span at least 1.4:1.
     - Row band_overlap at ss and its crossings row.
   * - 8
     - The ring's fixed source mirrors a 10 uA reference about 80 times, and the reference's
       noise alone gives about 16 ps rms against 15.
     - high
     - An RC low-pass below 100 kHz on the fixed source's gate, the bias included in the
       ``.noise`` deck.
     - Row random_jitter, an estimate: 9.17 ps at tt, of which the reference diode gives
       0.35 ps, the gate-filter resistor 1.78 ps and the bias 1.76 ps (jitter bench in the
       clean-clone CI run at 02152a0, schematic).
   * - 9
     - The IP's lock detector needs two 5 us windows, longer than the transistor run.
     - high
     - ``loop.locked`` is a figure of the transistor run itself (last 0.5 us of phase errors
       under 100 ps, equal edge counts, output within 0.1 %). The detector is tested in cocotb.
     - Row lock_typical (loop bench). Runs at tt with band 3 preset in place of band 0, and
       with N = 15 against a 775 MHz target, both read 0.
   * - 10
     - With kit flip-flops the PFD's on-time is the whole reset loop, 0.7 ns at tt and 1.4 ns
       at ss, so each 1 % of pump mismatch costs 14 ps. An AND into an even chain also holds
       reset at idle.
     - medium
     - Reset from a NAND through an even chain, mismatch budget 3 % systematic and 1 % sigma,
       a shorter reset loop where it can be had.
     - Rows static_phase_error and static_phase_error_mismatch; the pump bench prints the
       overlap width.
   * - 11
     - Retiming the end of the 2/3 chain, which is 0.65 to 1.2 ns late, crosses a half-period
       boundary somewhere in the range and alternates the period by 322 ps.
     - medium
     - The strobe retimes the first 2/3 cell's modout, with a setup rule at the fastest
       setting at ss and hold at ff, and returns the synchronised release to the chain.
     - Rows divider_ratios and divider_ratios_crossings; the divider bench prints the strobe's
       setup slack.
   * - 12
     - Standby in mid-window sets the sticky lost_lock, a loop slipping 0.26 % short reads
       locked, and a DIV write rails the control.
     - medium
     - Detector frozen in standby and calibration, a short first window after wake, four
       windows summing to 1024 +-1, recalibration on a DIV write.
     - cocotb cases standby_mid_window, div_write_while_locked, div_write_in_standby,
       slip_short_never_locked, drift_sets_lost_lock and slip_two_counts (logic_failures).
   * - 13
     - 4 us of the transistor loop at 50 steps a cycle is 155,000 steps; at 150 to 250 steps a
       cycle a corner takes 30 to 50 minutes.
     - medium
     - A 3 us run, timed here with its steps a cycle recorded; a corner over 25 minutes takes
       the two-run form.
     - The loop bench prints its steps a cycle and CPU minutes.
   * - 14
     - The div_clk counter runs above 100 MHz and is not declared to the flow.
     - low
     - div_clk declared at 6 ns, asynchronous, Gray bus under a commented set_max_delay.
     - rtl/div_counter.sv registers the Gray bus in the div_clk domain for that constraint.
       Flow slack rows (pending, the flow is not built yet).
   * - 15
     - At 1.7 times the typical loop gain the bandwidth is 3.53 MHz, over the limit.
     - low
     - The usable loop-gain window is 0.62 to 1.66.
     - Bandwidth and peaking rows (model, pending).

Cases from a second reading of the plan
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 32 28 36

   * - #
     - Failing case
     - Fix
     - State
   * - A
     - Calibrated cold close to a band's bottom, a loop that then warms by 165 C can find its
       target about 20 % below the window, because the band search leaves no room for drift.
     - Search at a level inside the window with room for drift both ways, size band span and
       drift to fit, and check calibration at one temperature extreme with lock at the other.
     - The search counts at v_mid and keeps 0.08 vdd wherever the range allows
       (``studies/search/margins.md``), and the logic answers larger drift with lost_lock and
       autorecal (cocotb case band_drift). Searched at one temperature end and locked at the
       other, no code misses at tt, ss or ff (model curves from schematic blocks,
       ``studies/search/cross_temperature.md``). The least margins are 0.051 vdd at tt and 0.018
       at ss for N = 15.5, where only band 0 reaches. The whole transistor loop at tt, 125 C,
       N = 10 in band 2, the band searched at -40 C, locks with 92.75 ps worst over its last
       0.5 us (schematic, run at 7f9672c, ``studies/lock/README.md``).
   * - B
     - If only the ring's share of the bias is flat in temperature, Icp still follows the beta
       multiplier and the loop gain moves about 2:1 with temperature at every process.
     - Icp and the ring's fixed current come from the same flattened bias current, and
       bandwidth and peaking are checked at -40 and 125 C at every process.
     - The bias feeds both outputs from the one flattened current. The model bench at each
       process's other temperature end (``studies/model_temperature/table.md``, model with
       parameters from block runs, the 1/1.5 cell extracted, runs at b0594cf) gives 3.04 and
       2.07 MHz at tt -40 and 125 C, 2.43 at ss -40 C and 2.45 at ff 125 C and 1.71 V, with
       peaking from 0.88 to 1.16 dB. Relock at ff, 125 C, 1.71 V takes 0.06 us since the preset
       level switches leak into a node the standby follower holds (it took 1.16 us before).
   * - C
     - A locked loop that drifts 0.3 % short at a rail reads 255 or 256 in every window, so
       lost_lock is never raised and autorecal never acts.
     - After lock, keep a running difference of divider and reference cycles and declare lost
       lock at 2; cocotb cases for 0.1 % and 0.3 % drift.
     - Built: after lock the window errors are summed and a sum of 2 is a lost lock
       (model/rules.py, rtl/lock_detect.sv); cocotb cases drift_sets_lost_lock at 0.1 % and
       0.3 % and slip_two_counts.
   * - D
     - The ring's fixed gate is filtered below 100 kHz, so a band search started 5 us after the
       bias can count a ring whose current is still settling and pick a band that is too fast.
     - The ring's filter resistor is bypassed while the ring is stopped, so the gate follows the
       bias and is settled when en rises; the sequencer starts the ring only after the bias
       has settled.
     - The bypass is in the ring, and the sequencer starts the ring 320 reference cycles
       (6.4 us) after bias_en (cocotb case start_order). After that wait the ring runs within
       0.08 % of a ring whose bias had long settled, in every window from 12 to 798 ns after
       en, at tt, ss, ff and ss at -40 C, 1.71 V (``studies/start_order``, schematic, runs at
       e473cb4). That is 0.11 of a search count of 141. The model's cold start counts the
       wait.
   * - E
     - A DIV write in standby either counts a stopped ring and raises a false cal_fail, or
       wakes in the old band at the new ratio and cannot lock.
     - A recalibration asked for in standby is held pending, and wake runs the full band search
       before the loop closes; a cocotb case for this sequence.
     - Built in rtl/startup_seq.sv and rtl/standby_ctrl.sv; cocotb case div_write_in_standby
       (ratio, state and ring untouched until wake, full search before the pump runs).


Review of the first transistor loop
-----------------------------------

The first loop locked at every corner, but its runs showed seven faults. Each line names the
run or test that shows the repair today. Every figure is from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 28 32 36

   * - #
     - Fault
     - Repair
     - Shown by
   * - R1
     - CI took 88 minutes on 8 cores. The loop bench was 46 CPU-minutes a corner and the
       divider bench 15 a run over 9 runs.
     - The loop bench measures its bands on ring-only decks. Its whole-transistor run to
       settled plus 0.5 us took 32.4, 27.4 (stopped unsettled at its cycle limit) and 31.9
       CPU-minutes at tt, ss and ff in the fully loaded clean-clone CI run, over the 30 a
       corner above which two runs may serve, so CI runs the two-run form at every corner: a
       settling run with the PFD, pump, filter and bias as transistors and the ring and
       divider as a phase integrator on the bench's own band curve and drift, and a short run
       with every block on transistors, started in lock, with an offset of each sign. The
       divider bench drives the divider from real-edged tap stages at the ring's fastest
       frequency, found in one short ring run, and steps through all 16 codes in one release
       a frequency.
     - The CPU table by bench in ``studies/ci_cpu/README.md``. Loop bench, two-run form: 14.1, 12.1 and 15.5 CPU-minutes
       at tt, ss and ff in the clean-clone CI run at 460749e, which took 122 CPU-minutes and 23
       minutes on 8 cores in all. Divider bench: 16.7 CPU-minutes at tt before, about 2.9 a
       run after (nine runs 26 CPU-minutes, every code right at every corner and crossing).
   * - R2
     - The ring slowed by about 0.7 % over 3 us after en, because the fixed source's filtered
       gate was kicked when its bypass opened, and the loop chased the drift.
     - The bypass is released from its own RC about 150 ns after en, half-size dummy switches
       take back its charge, and a 13 fF MIM from an inverted copy of en cancels the kick of
       the fixed source's drain. A second cause at ss, the open bank capacitors' plates creeping
       with leakage at 125 C, is removed by a minimum PMOS from every ring node to each of its
       plates, on while its bank is off.
     - ``studies/ring_drift/results.md`` (3 us, ring with bias and buffer loads, band 0 at the
       775 MHz lock voltage): spread from 50 ns to 3 us after en 0.010, 0.047 and 0.039 % at
       tt, ss and ff, against 0.26 % from 50 to 750 ns before. Every ring row is met at every
       corner and crossing. The cost is about 2 % of band 0 (799.4 MHz at the top at ss, from
       817.4), which leaves the ss lock voltage 0.029 vdd below the window's top. The 3 us
       whole-transistor loop at b774fc5 holds vctrl flat after about 1 us at every corner
       (``studies/lock/runs.md``, ``doc/lock_transient.png``).
   * - R3
     - Icp times Kvco at ff was about 1.9 times the plan's typical value, which a
       continuous-time estimate put near the 3.5 MHz limit.
     - Not confirmed in the searched band, so no design change. At ff the search puts N = 15.5
       in band 1 (Kvco about 730 MHz/V). Band 0 there (907 MHz/V, 3.52 MHz) is reached only
       with a manual band.
     - Rows bandwidth and peaking (model bench, schematic blocks, clean-clone CI run at
       460749e): 2.51, 1.99 and 2.78 MHz, 0.98, 0.94 and 1.12 dB at tt, ss and ff.
       ``studies/search/loop_crossings.md`` for the crossings (an estimate joined from other
       runs, 2.1 to 2.6 MHz).
   * - R4
     - The lock decision at ff passed with 2 ps of margin.
     - After R2 the margin is set by the static phase error, not by drift. The settling run
       now runs until its errors have stayed within 20 ps of each other for 0.5 us, so the last
       0.5 us it judges shows the static error and not the end of the tail.
     - Figures ``settling_margin_ps`` and ``settling_mean_error_ps`` of the loop bench
       (settling run, schematic blocks, clean-clone CI run at 460749e): margins 35.4, 27.2 and
       43.6 ps and mean errors -52.7, -61.2 and -43.9 ps at tt, ss and ff. The last 0.5 us
       still holds 10 to 20 ps of the loop's slow tail (time constant 0.3 to 0.6 us, near the
       filter zero); fitted under it, the static error is -39.5, -39.3 and -32.7 ps, against
       the pump bench's -28.6, -30.6 and -21.7 ps at the same control voltages
       (``studies/loop_tail/results.md``, settling runs of the CI run at 0a9fead). The margins
       judged are therefore the tail's. The 9 to 11 ps left is the divider's edge, slower at the
       PFD than the reference's, where the pump bench's two are equal. With a divider edge like
       the reference's the ss settling run reads -32.4 ps (``studies/loop_tail/README.md``).
   * - R5
     - The search at v_lo could leave the lock voltage just inside the window (0.557 V at N = 8
       at tt), with no room for drift over temperature.
     - The three search counts are taken at v_mid, and a band is too fast when it counts more
       than 141 over 128 reference cycles. No threshold at v_lo kept 0.08 vdd at tt, ss, ff and
       the cold corners together. The end counts stay at v_lo and v_hi without the margin.
     - ``studies/search/margins.md`` (model bench curves at tt, ss and ff and the crossings'
       ring curves, rerun with the bank keepers): no code short of 0.08 vdd
       except where the range gives less (N = 15.5 at ss, 0.029 vdd, and 0.017 at ss, -40 C,
       1.71 V, where only band 0 reaches; the bank keepers took about 2 % off band 0).
       Row searched_bands; cocotb cases lock_every_code, too_fast_threshold and band_drift.
   * - R6
     - At N = 8 the PFD compared an edge 16 ns early instead of the intended 2 ns late, so the
       run judged a different transient from the one it reported.
     - The PFD and pump are enabled halfway between two divider edges, the reference is placed
       the step ahead of the later one, and the bench fails when the first compared error is
       more than 10 % off the step.
     - pytest ``test_place_step_*``, ``test_first_compared_error_and_its_check`` and
       ``test_evaluate_fails_on_a_misplaced_step``. Loop at N = 8 at tt: first error 1.937 ns
       for 2 ns, locked (``studies/lock/runs.md``).
   * - R7
     - After standby the divider's first edge came about ten VCO periods after run, 6.95 ns
       before the next reference edge, and relock took 1.67 us of the 2 us allowed.
     - The 2/3 chain is held N0 - 4 first-cell edges before the end of its cycle, run passes
       four synchroniser stages, and half-step codes swallow their half period once after
       release, so the first edge comes N - 0.9 to N + 0.1 periods after run.
     - ``studies/wake/README.md`` (wake decks on the PLL, started from zero with the supplies
       on): -0.71, +0.25 and -0.56 periods at N = 15.5 and -0.44, +0.07 and -0.88 at N = 8 at
       tt, ss and ff; ss at N = 14 -0.15, ss at -40 C, 1.71 V at N = 15.5, 15, 14.5 and 14
       -0.33, -0.50, +0.36 and +0.18. Two divider
       faults found on the way are fixed: a hold race into the strobe's third synchroniser
       stage (release a period early at ff; lock-up latch) and a next-state gate cleared by rst
       (a period late at ss for p0 = 0 above about 700 MHz; rst removed from dq). The iso kick
       peaks at 8.9 mV (ff wake) and leaves at most 0.30 mV once shared with C1. Row relock
       (model bench, measured start error and kicks, CI run at 460749e): 0.16, 0.06 and 0.16 us at tt, ss and ff,
       so the 1 us stretch row is met too.

Found at the crossings
----------------------

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Fault
     - Repair
     - Shown by
   * - Pump down current 10.95 % under up at the window top at ss, -40 C, 1.71 V (plan 3 %).
       The isolation switch and the pump's output gate drop 0.4 V there, and the replica's
       100 kOhm low-pass on out took 2.8 uA of a long down pulse.
     - Replica low-pass 800 kOhm and 0.12 pF. The switch was not widened: near threshold it
       gains little and every variant tried raised the iso kick to 8 to 31 mV peak.
     - Pump bench mismatch_pct at tt, ss, ff and the crossings study: at most 1.65 % over the
       window at every point (``studies/crossings/table.md``).
   * - Down current 2 to 4 % over up below mid-window at every corner, from the dump
       amplifier's tails kicking ib and tbp.
     - A 100 kOhm, 0.8 pF low-pass on each tail's gate.
     - Pump bench mismatch_pct, at most 1.1 % at tt, ss and ff.
   * - At ss and the hot crossings the isolated cp drifted to 1.35 to 1.53 V in standby and put
       8 to 11 mV on vctrl at wake (29 to 40 mV peak).
     - The standby follower holds cp as well as mid.
     - ``studies/pump_switch/results.md`` (``make iso-kick``): at most 0.34 mV once settled at
       entry and wake at every corner and crossing; peaks 1.0 to 5.8 mV for about 20 ns, the
       switches' own channel charge. The dump amplifier still cannot hold dump at out while
       one source runs alone; it no longer moves the mismatch.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 32 36

   * - #
     - Failing case
     - Fix
     - Shown by
   * - C1
     - A behavioural ring fitted to band curves taken just after en carries no drift, so a
       two-run form would pass where the transistors barely did.
     - R2 removes the drift at tt, ss and ff. The loop bench holds the ring at the rough lock
       voltage for 1 us, and its behavioural ring carries the frequency it measures in every
       100 ns window from 50 ns, with the lock voltage and Kvco taken at the end of that hold.
       The short transistor run is preset to the lock voltage for its own time.
     - ``studies/ring_drift/results.md`` (0.010, 0.047 and 0.039 % from 50 ns to 3 us at tt,
       ss and ff) and the drift the loop bench prints (``drift_pct``, at 100 ns against 1 us).
   * - C2
     - The plan's CPU table did not add up against measured runs.
     - Budget from measured runs, faults aimed at their cheapest row: the model fault at the
       model bench (about 3 CPU-minutes a corner), the logic fault at the logic bench (one run),
       the replica switch fault at the pump bench (about 0.35 CPU-minutes a corner).
     - The CPU table by bench in ``studies/ci_cpu/README.md``.
   * - C3
     - A search margin of 15 % cannot keep 0.08 vdd at the range's ends.
     - The end counts are judged without the margin, and the search runs at v_mid (R5). Where
       the range gives less than 0.08 vdd, the logic answers drift with lost_lock and autorecal.
     - ``studies/search/margins.md``; cocotb case band_drift (ss, N = 15.5, curves x0.88:
       lost lock, recalibration, cal_fail "above").
   * - C4
     - The drawn cell's edge skew does not reach the divider output, while the strobe's does.
     - spur_half_ref comes from the period alternation measured at the divider's output, driven
       from the ring's taps, at each corner. edge_skew stays the cell's own budget.
     - Row spur_half_ref (model bench, schematic divider, CI run at 460749e): -86.4, -106.7
       and -85.6 dBc at tt, ss and ff. With the extracted cell (clean-clone CI run at 2a184e1)
       -103.5, -87.8 and -80.5 dBc.
   * - C5
     - Two runs were planned where one transistor run fits.
     - The whole-transistor loop was run until settled plus 0.5 us at every corner first. In the
       clean-clone CI run it took 32.4 (tt), 27.4 (ss, stopped unsettled at its cycle limit)
       and 31.9 (ff) CPU-minutes, over the 30 a corner above which the specification lets two
       runs serve, so CI runs the two-run form at every corner and the whole runs stay in
       ``make lock`` and ``make lock-corners``.
     - Loop bench figures at each corner (``doc/datasheet.rst``) and ``studies/lock/runs.md``: the 3 us
       whole runs at b774fc5 took 56.8, 46.7 and 64.5 CPU-minutes at tt, ss and ff.

Review of the logic, model and corners
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 32 36

   * - #
     - Failing case
     - Fix
     - Shown by
   * - R8
     - An APB write begun in the first ref_clk cycle after rst_n rose completed while regs was
       still held by the reset synchroniser, so it was dropped and the search ran at N = 15.5.
     - pready follows the synchronised reset, so such an access waits one cycle and then takes
       effect.
     - cocotb case div_write_out_of_reset (DIV = 4 written in that cycle, read back, searched
       at N = 10). It failed on the old RTL (read 0x0f) and passes now (logic bench at 47c4f44,
       0 failures of 79).
   * - R9
     - One CTRL write clearing standby and setting recalibrate, or a recalibration during
       WAKING, closed the loop for one reference cycle before LOAD.
     - The sequencer takes the request as it arrives and during WAKING as well as the pending
       flag, so the loop stays open until the search has ended.
     - cocotb cases recalibrate_on_wake with the request in standby, with the wake write and
       during WAKING: cp_en low from the write to the end of the search, then a full search
       and lock. The last two failed on the old RTL (pump on for one cycle), all pass at
       47c4f44.
   * - R10
     - The two-run form's short run was preset from the ring-only deck and read 0.07 to 0.25 %
       off N x 50 MHz, so loop.locked read 0 at tt, N = 9.5 and at ss, -40 C, 1.71 V.
     - The short run is preset from an open-loop span of the PLL netlist itself at the ring-only
       estimate, read from 50 to 90 ns, carried by the ring's drift table to the middle of the
       span that the short run holds in lock and moved along the ring's slope. The first repair
       used two spans 3 mV either side, the second read the span in lock itself (155 ns of
       simulation); one short span keeps the loop bench under 25 CPU-minutes a run.
     - ``studies/short_run/results.md`` (``make short-run`` at 35030c6, schematic): 774.9633,
       775.2198 and 774.9886 MHz at tt, ss and ff, 475.0017 MHz at tt, N = 9.5, 774.7725 MHz
       at ss, -40 C, 1.71 V, all within 0.03 %, locked at each. The spans add 3.6 to 5.1
       CPU-minutes a run. The loop bench in CI shows the same at the locked corners.
   * - R11
     - With 6 fF of wire on each ring node band 0 topped out at 756.6 MHz at ss, so 775 MHz
       was in range only while the wires stayed at their 2 fF estimate.
     - The ring's wire loads come from its floorplan (``circuits/ring_floorplan.py``, the
       kit's extraction values from its Magic technology file): 12.3 to 12.7 fF a node and
       3.5 fF a tap. Stages, hold devices, fixed source and bank switches are 1.5 to 1.9 times
       larger, the bank unit 3.2 um, and the phase buffer's first stage 0.7 times smaller.
     - Ring bench at 2272c0b (schematic): range_high 1062, 869.6 and 1345 MHz at tt, ss and
       ff, worst 855.9 MHz at ss, -40 C, 1.71 V, 10.4 % over 775 (``studies/ring_range/table.md``).
       range_low, overlap, start and phase spacing still met. The start-up drift, 0.053 % at
       ss on the resized ring, is 0.010, 0.008 and 0.012 % at tt, ss and ff since the kick
       cancel became a PMOS on pf (``studies/ring_drift/results.md``, runs at c5398b0).
   * - D1
     - A sampled spur figure on the model or divider bench breaks the CPU budget.
     - The spur's mismatch figure comes from a short deck of its own outside CI: the divider at
       N = 15.5 from two phase buffers, four output periods, 20 samples at tt, through the
       model's spur relation (``make spur-mismatch``).
     - ``studies/spur/results.md`` (runs at 1b85ec0): worst 42.4 ps and -60.3 dBc on the
       schematic, 36.0 ps and -61.7 dBc with the extracted 1/1.5 cell, against -35 dBc.
   * - D2
     - The datasheet can be filled from a run that is not the sign-off.
     - ``make signoff`` writes each configuration's whole run to build/release, which no
       ``signoff sim`` or other target writes, and keeps the commit and start time beside it.
       ``doc/datasheet.py`` reads only that folder and refuses a run that is partial, early,
       failed, on the schematic of a drawn cell, or short of a row's bench, corner or sample. The
       model bench prints band, lock voltage and margin of every code as figures.
     - ``tests/test_datasheet.py`` (a small whole run and partial copies of it, the CI run at
       2a184e1 refused for want of the plan figures), ``tests/test_model_plan.py``, and a model bench
       run at tt on the bench code of 8e6d96a, which printed all 80 plan figures and the same
       bandwidth, spur and relock as the CI run at 2a184e1. ``doc/datasheet.rst`` is generated
       from the whole clean-clone CI run it names.
   * - D3
     - An asynchronous clock group drops the Gray bus's bound.
     - ``flow/constraints.sdc`` makes the clocks asynchronous with ``-allow_paths`` and bounds
       the Gray bits alone with ``set_max_delay -ignore_clock_latency 6``, from div_clk to the
       gray_meta D pins because synthesis merges the top Gray bit into the count. The reset into
       the div_clk flip-flops is a false path. The flow bench fails when a corner has no path
       under the bound or when a path between the clocks is timed without it.
     - Flow bench in the clean-clone CI run at 797652b: 5 Gray paths under the bound at each
       corner, every flow row met. With a plain asynchronous group the bench found no path and
       failed (a trial on the routed design, not committed).
   * - D4
     - Noise that enters the ring's rail gets no sensitivity in a node-ISF estimate.
     - The jitter bench measures the rail gain from two runs with 20 uA added to and taken
       from vring, and takes every feed and bias device's noise current into vring through
       it. The node kicks are placed at equal phase steps.
     - Jitter bench in the clean-clone CI run at 02152a0 (schematic, an estimate): 9.17 ps in
       all, 7.19 ps of it from the V-to-I's output mirror through the rail gain, every source
       named in ``doc/phase_noise.png`` and ``doc/datasheet.rst``. At 2818024, before the held
       tap stage, the bench gave 9.11 ps with a rail gain of 438 MHz/mA.
   * - D5
     - The spur's source must say what is drawn.
     - The model bench reads from its netlist whether the 1/1.5 cell is extracted and prints the
       source of spur_half_ref to match: "the model, with the extracted 1/1.5 cell and the
       schematic strobe and taps".
     - ``tests/test_model_source.py``. The sign-off's model bench simulates the extracted
       cell and prints that source (clean-clone CI run at 2a184e1: -103.5, -87.8 and -80.5 dBc at
       tt, ss and ff, from the model).

Review of the built design and of the plan beyond the specification
-------------------------------------------------------------------

R12 to R18 and R20 were found on the built design with every row met, and are mended here. R19
and F1 to F5 were found on the plan for the work that follows (the drawn ring and the fractional
mode) and name the part that will carry each; until then the rows they touch stand in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 28 32 36

   * - #
     - Failing case
     - Fix
     - Shown by
   * - R12
     - The preset was too slow for the band search's counts: at ss, -40 C, 1.71 V vctrl
       averaged 0.901 V over the v_hi end count against a 1.077 V tap and a band 0 lock voltage
       of 0.954 V, so N = 15.5 raised cal_fail although band 0 reaches it.
     - Each preset level has its own pair of about 1 kOhm resistors onto C1, switched at the
       rails, in place of the 16 kOhm divider and its level, series and bypass gates. Each
       count starts at least ``model/rules.py``'s lead after its preset, which the logic bench
       checks on the RTL, and the cocotb stand-in settles presets with the measured 145 ns.
     - Preset bench (rows preset_settling and preset_settling_crossings), every step onto each
       tap from the other taps, the ends of the lock range and the window edges: at most 5.5 mV
       against 30 at 08fc77d (schematic; ``doc/attempts/preset_settling.md``); the divider
       read up to 244 mV. Cocotb cases of the logic bench on the new lead.
   * - R13
     - Every whole-loop record was of circuits that are gone, and N = 8 had no transistor
       evidence on today's circuits.
     - Each record of ``studies/lock/runs.md`` names its commit, the commit of its circuits,
       band, preset and end control voltage; rows of earlier circuits stay, marked as such.
       ``make lock`` runs at the landing commit.
     - ``tests/test_loop_record.py``; ``studies/lock/runs.md`` and ``studies/lock/README.md``.
       With the drawn ring (3d60ae6) the set holds N = 15.5 for 3 us at tt, ss and ff, N = 8
       until settled at the three, and N = 8 for 3 us at tt and ff; all lock, with at least
       68 ps to spare in the 3 us runs. A tree changed only outside the circuits keeps its
       commit's circuits in the record.
   * - R14
     - The loop's settling runs ended at a mean error of -52.3, -66.5 and -43.0 ps at tt, ss and
       ff, beyond the pump bench's 30.6, 37.9 and 26.6 ps, so the bench did not bound the loop.
     - Cause: the pump's steering switches broke before they made (0.8 fC of net up charge a
       cycle at zero offset) and the strobe's edge, slowed by the div_clk load, came 320 ps
       slow. The PFD's output inverters are skewed so the steering switches make before they
       break, the strobe has an output buffer, and the pump bench drives the PFD from the
       strobe with its real load and the reference through 500 Ohm, into the real filter.
     - Pump bench at 22f380b (schematic): 8.0, 10.2 and 7.3 ps at tt, ss and ff
       (``doc/attempts/static_phase_error.md``). The loop's mean error beside the bench's
       figure at each corner is in the README, from the clean-clone CI run it names. The
       settling run still reads more than the bench at ss. The whole transistor loop read
       -0.98 ps at tt before the drawn ring (``make lock`` at 3a77bc9); with it (3d60ae6) the
       static error under its slow tail is 16.3 to 16.8 ps at tt and -10.9 to -14.6 ps at ss at
       N = 15.5, and 34.4 to 36.3 ps at ff at N = 8 (``studies/lock/README.md``), beyond the
       bench's figure. The gap stays on the pending list as static_phase_error_loop_gap with
       its figures; its cause is not found yet.
   * - R15
     - The phases bench ran band 0 at 0.47 of vdd, where the loop runs 775 MHz in band 1 at tt
       and band 2 at ff.
     - The bench runs the PLL level, searches the band with the logic's counts at v_mid and
       steps vctrl until the ring runs within 0.3 % of 775 MHz, then measures the spacing
       there, in every mismatch sample as well.
     - Phases bench (rows phase_spacing and phase_spacing_mismatch), which prints the band and
       vctrl it found; ``tests/test_phases.py``.
   * - R16
     - Power was a sample mean over ngspice's uneven time points: 6.00 mW against a time
       average of 6.16 mW over the same window.
     - ``measure.time_average``, the integral over the window divided by its length, for power
       and the end control voltage of the loop bench and the two-run form.
     - ``tests/test_measure.py`` (a known waveform sampled unevenly in both orders, bad
       input); the loop bench at tt on 38e5be2 read 6.183 mW.
   * - R17
     - div was loaded with the PFD alone, while it also drives the logic's div_clk.
     - ``circuits/divclk.spice`` (the flow's clkbuf_4 at the clock root, its net from the
       routed SPEF and about 100 um of route) on div in the PLL netlist and in every deck with
       the strobe; the strobe's output buffer gives a 78 ps edge at tt into that load.
     - Divider, pump, phases, model and loop benches, which all simulate it.
   * - R18
     - Standby power was not given.
     - The model bench holds the whole transistor PLL at its standby pins and gives its supply
       current and power as time averages over ten reference cycles, with each block's share.
     - Model bench figures standby_current_ua and standby_power_uw at each corner, in the
       datasheet with their source; ``tests/test_standby_supply.py``.
   * - R19
     - The ring's supply pushing is near 52 MHz/V at tt (N = 15.5, band 1), so 10 mV of ripple at
       5 MHz gives about 21 ps of peak phase deviation, which no row or estimate covers.
     - Later work: supply pushing and the phase deviation from a stated ripple become datasheet
       figures, and the rail's sources gain output impedance, together with the fractional
       loop's rail repair.
     - Not built yet: the ring's work (drawn ring) and the fractional mode's.
   * - F1
     - The divider cannot take a code that changes every cycle: a code launched on div_clk
       lands while p1 and p2 are still being read, and one cycle divides by 13.5.
     - The divider loads its code into its own register on the last cell's modout, with setup
       timed from div_clk and a divider bench that changes the code every cycle.
     - Not built yet: the fractional mode (``signoff/pending``, frac rows).
   * - F2
     - The fractional filter as first planned peaks at 3.1 to 4.5 dB, and its quantisation
       jitter was counted low.
     - MASH 1-1-1 alone, the third pole switched out in integer mode, pump current and R
       switched together following N0, and the rail cleaned.
     - Not built yet: frac_peaking and frac_jitter in ``signoff/pending``.
   * - F3
     - The drawn ring can lose the top of the range: 856.7 MHz at the worst crossing with
       estimated wires, and 0.45 to 0.8 of the bare schematic once extracted.
     - The ring's own configuration first, with ring_range_high at ss_cold, resized until the
       extracted ring has 5 % over 775 MHz; only then into every bench.
     - ``signoff/ring.toml`` (ring_range_high on the extracted ring at tt, ss, ff and ss_cold,
       DRC, LVS and the planted fault ``faults/layout_ring_plate_risers.patch``), and the ring's
       layout key in ``signoff/lockhalfstep.toml``; ``studies/ring_layout/`` gives the ratios. The
       taps' phase order is on the pending list.
   * - F4
     - A settling transistor run in fractional mode breaks the CPU rules (34 to 44 CPU-minutes a
       run, 224 to 244 in all).
     - frac_lock from a short all-transistor run at tt started in lock, with the modulator in
       ngspice through d_cosim; settling runs are recorded make targets.
     - Not built yet: frac_lock in ``signoff/pending``.
   * - F5
     - From reset, frac_en runs a wrapped code: 15 + y wraps in four bits and band 0 cannot
       follow.
     - Every write that changes DIV, FRAC, frac_en or dither is checked, a refused one has its
       own STATUS bit, and the code adder saturates.
     - Not built yet: the fractional mode's cocotb cases (frac rows in ``signoff/pending``).
   * - R20
     - The relock figures come from a wake run that releases the divider at the reference edge,
       but the logic releases it later.
     - The datasheet and README name that condition.
     - The relock rows' source and the datasheet's standby and wake section.
