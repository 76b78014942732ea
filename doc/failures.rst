Failures met on the way
=======================

Each note gives what did not work, its cause and its fix. They are kept in the order the
blocks were built.

Bring-up on behavioural blocks
------------------------------

Behavioural PFD never left reset
   The first behavioural loop stopped at the operating point with the event-driven solver
   looping. The XSPICE flip-flops had their set input tied to the same logic 1 as their data,
   so both were set and reset at once. Set is now tied to a logic 0.

Band measurement could not see the slow bands
   The loop bench first timed 20 ring cycles within a 40 ns window. Below 500 MHz the
   twentieth edge fell outside the window, the measure failed, and the run stopped on the
   ngspice error. It now times 5 cycles from 25 ns within 35 ns, which reaches down to about
   140 MHz, and any failed measure still stops the bench.

Lock span defined by time lost an edge
   The lock decision first took its last 0.5 us as a time window and counted edges in a
   slightly wider one. When a reference edge fell a few femtoseconds on the other side of the
   window's start, the two counts differed and a locked run read 0 in the synthetic test. The
   span is now the set of reference edges in the last 0.5 us, and the divider count uses a
   window of half a reference period around them.

Dummy tap loads sized from an early divider
   The six taps that feed no divider first carried MOS gate loads of 6.72 um NMOS and 8.22 um
   PMOS, taken from the first 1/1.5 cell and strobe. Once both cells buffered the taps with one
   inverter each, a divider clock input was only 2.84 um NMOS and 5.26 um PMOS, so the dummy
   taps were about twice as heavy as taps 0 and 4. The dummies in pll.spice now match the
   present cells, and the loop runs were repeated with them.

Loop bench time limit at ff
   The first ff loop run, made beside ten other simulations on eight cores, had not finished
   its 3 us run after the bench's 60 minutes and gave no figure. The ff run needs about 60 CPU
   minutes with its band measurement (111.7 time steps a cycle against 92.9 at tt), so the
   bench's limit is now 90 minutes. The two-run form for the corners is the lasting fix.

Bias
----

Bias start-up kick into ngate found a second stable point
   The first start-up device of the beta multiplier connected pgate to ngate while the kick
   node was high. At ss, -40 C and 1.71 V the bias settled with pgate and ngate both near
   0.58 V and about 0.15 uA in the core, because the PMOS threshold there is near 1.1 V and
   ngate stayed too low to turn on the device that releases the kick. The kick now pulls
   pgate to vss instead, which drives ngate well above threshold, and the PMOS mirrors were
   widened (w=8, l=1) to keep VSG near 1.24 V at 5 uA. Found with a DC temperature sweep at
   each process and supply, not with the tt start-up bench.

Temperature branch stacked VBE and VGS above the supply
   A first try formed the falling share as VBE/R with an NMOS follower over a
   diode-connected pnp_05v5. The gate of the follower sat at VBE + VGS, about 1.67 V at -40
   C, so the feeding PMOS and the follower fell into triode. The falling share is now the
   VGS of a wide weak-inversion NMOS forced across res_high_po by a two-stage loop whose
   nodes all stay below about 0.85 V.

VGS over R loop oscillated
   The loop through MN4 and the PMOS mirror into the resistor has two high-impedance nodes,
   and with 50 fF from follow to vss it oscillated at about 1 MHz with the sum current
   swinging 5 to 18 uA. A 0.8 pF MIM Miller capacitor from follow to sense (across MN4)
   fixes it. A 50 mV supply step then shows one overshoot of about 5 % and no ringing at any
   process.

Trapezoidal ringing in the bench's current probes
   After a 10 ns en edge the currents through the 0 V probe sources alternated by about 13 %
   from one time step to the next while every node voltage was steady. This is the usual
   trapezoidal ringing of a capacitor current. The bench uses 100 ns edges and .option
   xmu=0.45, and judges settling on the samples themselves rather than on meas crossings.


Ring and phase buffers
----------------------

Ring devices at twice minimum length
   A first ring with every device at L = 0.3 um ran at only 664 MHz in band 0 with its rail
   at 1.4 V (tt). The pfet_01v8 threshold rises steeply with length (about 0.55 V at 0.15
   um, 0.85 V at 0.3 um, 1.0 V at 1 um, at low current and tt), and the rail sits only 0.3
   to 0.6 V above it. The ring's inverters, cross pairs and hold devices now use 0.15 um.
   Longer channels stay in the bias and V-to-I mirrors.

PMOS follower level shift for the V-to-I
   A PMOS source follower ahead of a degenerated NMOS cannot work over the whole window:
   vctrl + VSG reaches 1.9 V at the window top at ss, -40 C, 1.71 V. The V-to-I is instead a
   regulated source: an amplifier with an NMOS and a PMOS input pair (summed at one output)
   holds the resistor's top at vctrl, and a PMOS mirror feeds eleven times that current to
   the rail.

V-to-I amplifier loads at L = 1 um
   With the NMOS pair's PMOS mirror loads at W = 2, L = 1 um, the diode needed about 1.45 V
   of VSG at ss, -40 C, so the NMOS pair left saturation near the window top, and vres
   jumped 0.16 V above vctrl there (incremental gain 3.6 times its mean). Loads at W = 8, L
   = 0.3 um and output devices at 0.3 um fixed it: the V-to-I gain now stays within 0.94 to
   1.08 of its mean over the window at tt, ss, ff and both crossings.

Phase buffer mismatch
   The first phase buffer (first stage NMOS 0.8/0.15, PMOS 1.5/0.5) gave spacing errors of
   1.0 to 4.2 % over 30 mismatch samples at tt, 17 of them over 2 %. Most of the error was
   already at the first stage's output (3.1 % in the worst sample), against 0.6 % at the
   ring nodes. The first stage is now NMOS 2/0.3 and PMOS 3/0.5, and the next two stages are
   doubled. The ring was given 10 % more current to keep its range with the heavier nodes.

Phases deck calibration
   The deck first measured three periods from 10 ns to find 775 MHz; with the heavier
   buffers the ring had not started by then at low vctrl, the measurement failed and the
   deck ran at whatever control it had. The post script caught it through its frequency
   check (it ran at 820 to 860 MHz). The calibration runs now last 22 ns and measure from 13
   ns.

ngspice control language
   A vector made with let before a tran is not visible after the next tran (each run opens a
   new plot), so values carried between runs are kept in set variables. wrdata with
   wr_singlescale or wr_vecnames writes a format that measure.read_wrdata rejects, so the
   decks leave both unset.

Stop hold and release
   The first stop hold pulled n0p low with an NMOS and n0n up to the rail with a PMOS (W = 4
   um). Against the stage's own NMOS (W = 4 um at 0.15 um) that PMOS lost, so n0n sat low
   during the hold, and after release both halves stayed in the common-mode state (n0p and
   n0n near 0.15 V) for about 8 ns before the cross pairs broke it. The release delay came
   from a W = 0.42, L = 8 um NMOS discharging 35 fF, which took about 12 ns at ss, 125 C.
   Together they gave a start of 14.5 ns at ss. The hold now pulls n0p and n3p low with NMOS
   devices (W = 8 um, n3p low drives n0n high through its own inverter), every other node
   carries the same NMOS as a dummy, and the release delay is a 100 kOhm res_high_po into 35
   fF. The start is now 3.3 to 8.7 ns over tt, ss, ff and the six crossing points.

Feed headroom at ss, -40 C
   At ss, -40 C, 1.71 V the top of band 0 flattened (798 MHz) because the rail reached 1.35
   V and the feed's series enable switches (W = 20 um, about 0.15 V at 0.6 mA) pushed the
   V-to-I mirror towards triode. The switches are now W = 60 um and the fixed share is
   smaller (15 units of ib, V-to-I mirror 12.5), which gave 830 MHz there.


Divider
-------

Modout too late for the strobe at 1.5 GHz
   The first version counted right at tt, but the first 2/3 cell's modout rose 346 ps after
   the input clock edge, beyond the 333 ps half period at 1.5 GHz, so the strobe sampled it
   one edge late (hold margin 0.3 ps on the next edge). Three causes added up: modout came
   from a NOR with two PMOS in series, the slave transmission gate passed a rising level
   only once the local ckb had fallen, and the taps, loaded by about 15 um of
   transmission-gate gates, gave 185 ps edges at ss. The modout slave is now written by two
   NMOS passes into a weak cross-coupled pair, driven out by a plain inverter with the reset
   moved into the keeper NAND, the 1/1.5 cell and the strobe buffer the taps with one
   inverter each, and the 1/1.5 cell's output switch takes the taps directly. At 1.3 GHz
   modout now settles 150 to 190 ps after the strobe's clock edge at tt and 200 to 270 ps at
   ss.

Transient aborted at a PWL corner
   With a 40 ps time step at 400 MHz, ngspice stopped at 100 ns with "Timestep too small" on
   the branch of a code source, and the bench wrote only the first span. The post script
   refused the run because codes were missing. The bench uses a 20 ps step at every
   frequency.

A deck-level .if broke the kit's parameters
   The first ring-driven bench chose between the pulse clocks and the ring with ``.if
   (use_ring == 0)``. With the kit's continuous model includes, any .if block in the deck
   made ngspice report undefined kit parameters (rrdl, crdl..., cp1f) and stop before the
   first analysis, at every corner. The bench now keeps both sources and selects one with 1
   ohm and 1 Gohm resistors set from the parameter, with the ring held stopped (en = 0)
   during the pulse runs. A stopped ring and its buffers still cost about a third more time
   per step.


PFD, charge pump and loop filter
--------------------------------

Dump amplifier too weak for single-sided pulses
   The first dump follower had 10 uA tails. When up and dn differ, dump must sink or source
   the whole 35 uA, so dump ran to a rail and the current sources' drains swung by 0.3 to
   0.9 V. Their charge came back at the next switching and the bench read an 11 % up/down
   mismatch where DC showed 0.3 %. Fix: 40 uA tails on both input pairs.

Replica amplifier tracking the pump's own ripple
   The replica amplifier compared its branch with out directly. During a long up pulse out
   moves by the pump current times the series resistance (0.2 V here, 0.28 V through the 8.1
   kOhm in the loop), and the amplifier moved the up sources' gate by 20 mV within a few ns,
   so I_up read 42 uA against 33 uA for I_dn. Fix: the amplifier sees out through a 100 ns
   RC low-pass, and vbp has 0.8 pF to vdd besides the Miller capacitor.

Isolation T-switch resistance
   Transmission gates of 1 and 2 um have about 3 kOhm each near mid-rail at 1.8 V (both
   devices near threshold with body effect), so the pump's output moved 0.2 V off vctrl and
   the down current fell 6 % through the sinks' drain-gate kick into ib. Fix: 8 and 16 um
   gates in S1 and S2.

PFD output skew
   upb taken from the inverter that also drives the reset NAND and the keeper lagged up by
   60 ps, leaving both steering switches off or on together. Fix: a separate inverter makes
   the b output, and the always-on transmission gate in the up path matches it (8 ps and 0
   ps skew at tt).

Transient step and charge accuracy
   ngspice caps the step at the tstep argument. With tstep = 50 ps and the default trtol the
   net charge a cycle came out twice the converged value; with trtol = 1 it is within about
   3 ps of a 5 ps run and costs 17 s a run.


Sizing tables
-------------

Overlap capacitance missing from ``cgg``
   The BSIM4 operating-point value ``cgg`` of the kit's devices holds only the intrinsic
   gate capacitance. At l = 0.15 um, w = 1 um and vgs = vds = 0.9 V it reads 0.76 fF, while
   an AC run gives 1.25 fF. ft from ``cgg`` alone came out about 60% high. The fix is to add
   ``cgso``, ``cgdo`` and ``cgbo``, which matches the AC run within 1%.

Netlist expansion dominates large decks
   A first setup sweep placed 250 latches (2500 kit devices) in one deck on a 5 ps grid of
   data offsets. It took 7 minutes, and ngspice's ``rusage`` showed 73 s of subcircuit and
   parameter expansion and 25 s of parsing against 23 s of transient analysis per deck,
   because every kit device is a parameterized subcircuit. The fix is a bisection with one
   latch per case in each run (12 latches a run, 8 runs), which brought the whole sweep down
   to about 50 s with the same answer within the grid step.

Stale data file after a failed run
   With a fixed data file name shared by several decks, a deck that failed to write could
   leave the previous deck's data in place to be read as its own. Each deck now writes its
   own file, and the script deletes it before running ngspice.

lvt device under its minimum width
   ``sky130_fd_pr__nfet_01v8_lvt`` at w = 0.3 um stops ngspice with "could not find a valid
   modelname". The gm/ID table uses w = 1 um. The log check raises on this message, and a
   log of it is kept as a test case.


Logic
-----

Bench counted one edge high after a hold
   The loop stand-in in the cocotb bench left div_clk high while the divider was held, so the
   first edge after release was no rising edge for Icarus but was counted by the Python side.
   The stand-in now drives div_clk low on hold, as the chain's reset does.

Search count checked against a moving ring
   With the keepers' band curves, the case band_drift at ss with the curves scaled by 0.88 lost
   lock while the stand-in ring was still slowing, and autorecal's count at v_hi (122) was
   checked against the settled ring at the count's end (120, one over allowed). The logic was
   right. The bench now accepts a count between the settled counts at the ring's scale at the
   first and the last cycle of the count's window.

Bench emitted a divider edge twice
   The pump's proportional kick in the stand-in could move the divider's phase backwards, so
   one edge crossed twice. The kick is now spread over the reference cycle and never turns the
   phase back.

Lost-lock threshold off by one went unseen
   A lost-lock comparison written as ">= 3" in place of ">= 2" passed every one of the 71
   cases then in the bench, because no case made a window off by exactly two counts. The case
   slip_two_counts (windows of exactly -2 and +2) was added, and the slip is now caught.

Too-fast threshold one count low nearly unseen
   After the search moved to v_mid, a threshold of 141 in place of 142 failed only one of 73
   cases, because no search count landed exactly on the threshold. The case
   too_fast_threshold puts the first count at exactly 141 and 142 and checks which way the
   search goes next.

Trying one fault through the sign-off reran everything
   ``signoff run signoff/lockhalfstep.toml --only faults`` first reruns the clean rows of every
   bench at every corner before it applies a patch, so it is no quick way to try one fault.
   The run was stopped after 10.5 minutes. A fault is tried by hand on a copy made with
   ``git archive`` and ``patch -p1``.


Loop model
----------

Model bench could not import its libraries
   ``signoff sim`` starts the bench with the ``python3`` it finds on PATH, which had no
   python-control, so the first run stopped on an import error. The bench is run with the
   project's ``.venv/bin`` first on PATH, as ``make`` arranges for CI.

Two runs of one bench shared a folder
   A second ``signoff sim`` of the model bench, started while the first ran, stopped because the
   first was using its output folder. Runs made side by side now get their own ``--out``.

Slow bands at ss had too few edges
   Band 7 at v_lo runs near 214 MHz at ss, and the 8 ns measurement window held a single edge,
   so the band deck failed. A window with fewer than three edges now reaches back to 4 ns after
   the control step.

Looser simulator tolerances moved the ring
   Raising trtol and reltol to save CPU on the ring decks moved the ring's frequency by 1 to 2 %,
   and Kvco and drift with it, while 16 or 30 steps a cycle cost the same because the steps
   are set by the truncation error. The default tolerances stay, and the long drift and wake
   runs load the ring with the buffers' first stages only, except on the divider's taps.

Margin on the end count refused reachable targets
   With the search margin also applied to the fourth count (code 7 at v_lo), a target that band
   7 still reaches (N = 8 at ff) gave cal_fail once the margin passed about 0.2. Both end counts
   are now judged without the margin.


Ring start-up drift
-------------------

Kick-cancel capacitor sized at one corner
   The first capacitor from the inverted enable to the fixed source's filtered gate (2.35 um,
   chosen at tt) over-cancelled at ss (+0.088 % from 50 to 250 ns after en) and
   under-cancelled at ff (-0.035 %), because the fixed source's gate-drain kick does not scale
   like a MIM capacitor over process and temperature. It was set to 2.3 um from runs at tt and
   ss, which leaves tt near zero, ss slightly over and ff slightly under. That balance was
   struck on ss runs that still carried the bank plates' creep (next notes). With the keepers
   in, 2.3 um left ff in band 0 at the bottom of the window at 0.064 % (0.055 % on the ring
   without keepers, which had only been run at ff in band 2), so it is now 2.4 um from 3 us runs
   at ss and ff in band 0 (0.047 and 0.039 %). The margin is thin, because the kick and a MIM
   do not track over the corners.

Bank pull-up too strong
   At ss the ring in band 0 still rises 0.26 % over 3 us after en. The nodes between the bank
   capacitors and their open switches float and creep with leakage at 125 C (band 7, with every
   switch closed, drifts 0.022 %). A PMOS pull-up (w=0.42 l=4) to vdd on every open bank node
   stopped the creep but loaded the bank and dropped band 0 at ss from 771 to 670 MHz, so it was
   not kept. It put about 14 fF of gate on every plate and lifted the plate's swing above vdd,
   where its drain forward-biased to the n-well at the top of each swing. The cause of the creep
   is that plates of nodes held high while the ring is stopped are pushed below vss on the first
   swing, where their own switch clamps them, and climb back only through that switch's
   subthreshold current. The fix is a minimum PMOS from each ring node to each of its plates,
   gated by the band bit, so an open bank's plate follows its node and settles within about
   1 ns (0.010, 0.047 and 0.039 % from 50 ns to 3 us at tt, ss and ff). It costs about 2 % of
   band 0.

Bank keepers that were too light
   A keeper only on the 2x and 4x banks left the unit bank's plates floating (0.036 % at ss over
   1 us), and a keeper that acts only while the ring is stopped holds no plate when a bank is
   switched off during the band search with the ring running. Both cost less frequency (1.3 and
   1.4 % against 2.1 %) but were not kept.

Looser time steps moved the loop
   ``.option trtol=25`` halved the loop's time steps a cycle (51.8 against 92 at tt) but saved
   under 10 % of CPU and moved the phase errors after the step by up to 180 ps. The default
   tolerance stays. ``.option bypass=1`` saved about a third of the closed loop's CPU at tt but
   moved the undershoot after a 2 ns step from -330 to -432 ps, so it was not kept either.


Divider start and wake alignment
--------------------------------

False divider edge after release
   The first reset state kept ck0 running while the chain was held and forced the first cell's
   modout master as well. At 1154 MHz the release came 0.23 period before the first ck0 edge,
   the forced node could not recover, and the output hold let a false edge through 4.9 periods
   after run, from which the bench placed its code changes and counted 4 wrong periods. ck0 is
   now held low while the chain is held, and the master is no longer forced.

Half-step codes started half a period early
   The 1/1.5 cell swallows a half period after each output edge, and there is none at release,
   so N = 15.5 woke 1.2 periods early at tt. While held, latch b now copies and the old sample
   reads low, so latch a copies once after release. The output hold then needed a sixth stage
   to avoid a runt div pulse 4.8 periods after run.

Strobe setup slack fell to 124 ps
   With the new start state the first cell's modout pull-up became two 0.42 um PMOS in series
   and the added stages loaded the strobe's clocks, so setup slack at the fastest setting (tt,
   125 C, 1.71 V) fell from 226 to 124 ps. The series PMOS are now 0.84 um and the later stages
   run on their own buffered clocks, which gives 216 ps there.

Alternation from unequal clock loads
   The later release stages first gated their clocks with a NOR on one tap and a NAND on the
   other, which loaded the two taps unequally and raised the output period alternation to
   4.3 ps. Both are now driven from one tap with an equal dummy on the other (-0.03 ps at tt).

Divider bench's ring run too short at ss, -40 C
   A 50 ns ring run measured the fastest setting from its 10th to its 40th rising edge, and at
   ss, -40 C, 1.71 V the 40th edge came at 51.3 ns, so the bench printed no figure there (the
   point of the row divider_ratios_crossings). The run now measures from the 8th to the 28th
   edge within 42 ns, which counts right at all four crossings of the crossings study, with the
   28th edge at 37.9 ns at ss, -40 C.

Wake study's operating point at ff
   In the wake study's decks at ff, ngspice's gmin stepping ends on a point that is no solution
   of the circuit (the bias enable inverter at 0.64 V with en at 1.89 V, flip-flop outputs near
   0.85 V, 0.34 A from the supply), and nodesets from a tt or ff solution do not hold it off.
   The divider bench's ring run at ff was affected as well (1266 MHz against 1430 MHz). The
   wake decks and the divider bench's ring run now take their operating point from a transient
   from zero with the supplies on (optran), so the bias comes up through its own start-up. The
   wake study corrects the filter preset for that start's supply step and stops if the
   transient does not begin at the started state. A wake deck with .ic on every node from the
   started state was tried first; it left the pump side out of equilibrium and pulled vctrl
   30 mV low for 50 ns.

Divider released a period early at ff
   The strobe's synchroniser stages 3 to 6 run on clocks gated from cp, two gates late, while
   q2's slave opens on cn from tap 0. With the ring's taps at ff, -40 C, 400 MHz, q2 reached
   the third master 0.07 period before that master closed, and the first edge came 1.74
   periods early at N = 8. The divider bench's sine-driven taps are exactly complementary and
   did not show it. A lock-up latch on cps/cns between q2 and the third master fixes it, and
   the bench now counts a first edge more than a period early as wrong.

First edge a period late at ss for p0 = 0
   The 2/3 cell's next-state gate included rst, so after release dq had to rise and pass the
   master within the 0.26 period before the first ck0 edge, and at ss above about 700 MHz it
   did not (+0.85 periods at N = 14). Every cell's clock rests low while held, so the master
   already holds the preset's next state, and rst is now out of dq (-0.15 periods).


Crossings
---------

Pump down current 11 % low at ss, -40 C, at the window top
   At ss, -40 C, 1.71 V and vctrl at the top of the window the pump's down current was 26.96 uA
   against 30.08 uA up. The filter's isolation switch drops 0.31 V at 27 uA there because both
   halves are near threshold, and with the pump output 0.3 V below the filtered replica node
   the replica's 100 kOhm low-pass carries about 2.8 uA of a long down pulse. At lock the pulses
   overlap for 0.5 ns and the output stays near vctrl, so static_phase_error is still met
   (23.3 ps). Doubling the switch's PMOS width barely helps, and every wider or low-threshold
   variant tried raised the iso kick to 8 to 31 mV peak. The replica's low-pass is now
   800 kOhm and 0.12 pF (the same time constant), which draws 0.4 uA at a 0.3 V drop, and the
   mismatch there is 1.65 %.

Pump down current 3 % high in the lower half of the window
   At every corner the down current ran 2 to 4.4 % over the up current below mid-window (3.0 %
   at tt, 0.385 vdd). The main sources matched their replicas, but the dump amplifier cannot
   hold dump at out while one source runs alone, so its tail devices swing into triode and kick
   ib and tbp through their gates. Each tail's gate now takes its bias through 100 kOhm and
   0.8 pF, and the mismatch is at most 1.5 % over the window.

Divider bench's fastest frequency measured two ways
   After the ring's start-up change was merged, the clean-clone CI run gave no divider_ratios
   figure at ff. The deck sets the pulse-driven fastest run from the ring's 8th to 28th edge
   (1215.2 MHz), while the post script takes the median period of the whole ring run
   (1264.1 MHz) and refuses a difference over 1 %. The ring is still speeding up within the
   deck's early span at ff. The deck now runs the ring for 55 ns and measures from its 16th to
   its 36th edge, which at ff reads 1281 to 1313 MHz and counts right at ff and ss and their
   crossings (`signoff sim signoff/lockhalfstep.toml divider --corner ff,ss`), and the
   clean-clone CI run of the landing that carried it passed.

Divider bench's ring from a wrong operating point at ff, -40 C
   With the bank keepers in the ring, the divider bench's ring run at ff, -40 C, 1.71 V ran at
   112 to 225 MHz, still speeding up at 55 ns, and the bench gave no figure in CI. The deck
   sets ``.option bypass=1`` for its pulse-driven runs, and with it the ring run's dynamic gmin
   stepping failed, so true gmin stepping found a point from which the bias came up slowly.
   Bypass is now off for the ring run alone, and the ring starts at 1250 MHz there.

Loop cycle limits set on a partly loaded machine
   The loop bench's cycle limits (95, 100 and 64 reference cycles at tt, ss and ff) were set
   from runs that took 25.3, 28.2 and 24.6 CPU-minutes beside six other simulations. In the
   clean-clone CI run, with every core busy, the same benches took 32.4, 27.4 and 31.9, because
   the CPU time of a run grows with the machine's load here. The limits, or the band decks, must
   leave room for that. Since the whole-transistor run took over 30 CPU-minutes at every
   corner in that CI run, CI now runs the loop's two-run form at every corner, and the whole
   run stays in ``make lock`` and ``make lock-corners``.

Settling run's drift table went on rising
   The first settling runs at ss settled 247 ps off, with vctrl falling 2.7 mV/us at a
   steady phase error, a loop chasing a frequency ramp. The behavioural ring's drift table is
   a ``pwl(time, ...)`` in a B-source, and ngspice's pwl() goes on along its last segment
   past its last point, so the ring kept speeding up at the rate of the table's last step
   (0.17 %/us). The table now ends on a flat segment a second long, and the run settles to
   -85 ps at ss.

Whole-transistor loop past its time-out
   `make lock` on the circuits with the bank keepers gave no figure: signoff stopped the loop
   bench at the 60 minutes its stanza allowed. The cause was the bench, not the machine. With
   the cycle limit that CI's runs needed, the transient's own stop time was 95 cycles (2.03 us
   at tt), while the 3 us run paused and resumed it up to 3 us; past 2.03 us every resume found
   no job, and the bench went round reading the same waves until it was stopped. The
   transient now runs past the full length asked for, and a resume that does not reach its
   time fails the bench (``Session.run_until``, tests ``test_transient_stop_covers_a_full_length``
   and ``test_a_transient_that_ended_early_fails``). The lock runs also have their own
   configuration, ``studies/lock/lock.toml``, with the sign-off's loop bench and a 180-minute
   time-out, since a 3 us run takes 50 to 75 CPU-minutes on the current circuits.

Settling run's time step too long
   With a 50 ps step the settling run at ss settled 28 ps further from zero than with 20 or
   10 ps, which agree within 2 ps (settling deck at ss, 2.2 us, plain ngspice). The divider
   stand-in's edges, about 110 ps long, were resolved by two or three points at the PFD. The
   step is now 20 ps, at about 1 CPU-minute a microsecond.

Short run at ss started off lock
   The short transistor run's span in lock showed the ring 0.155 % slow at ss, outside the
   0.1 % it must hold, although the preset was the bench's lock voltage. That voltage comes
   from points measured well after en, and the ring in its first 200 ns still runs 0.09 to
   0.12 % slower than later at ss (the bank-node drift). The short run is now preset to the
   lock voltage for its own time, from the drift the bench measures (774.5 MHz in lock at
   ss).

Settling run's mean error read as its static error
   The settling run's mean error over its last 0.5 us (-61.2 ps at ss) was taken for the loop's
   static error and set against the pump bench's 30.6 ps, leaving about 25 ps unexplained. The
   run stops once its errors stay within 20 ps for 0.5 us, while the loop's slow tail, near the
   filter zero, still holds 10 to 20 ps. A fit under the tail (``lockhalfstep/tail.py``) gives
   -39.3 ps, and a divider stand-in edge like the reference's gives -32.4 ps
   (``studies/loop_tail``). The mean stays printed as the mean; the static error comes from the
   fit.

Short run preset from the ring-only deck
   The two-run form at tt, 125 C, N = 10 in band 2 (the band searched at -40 C) did not lock,
   although the whole transistor loop there did (92.75 ps, 499.96 MHz, run at 7f9672c). Its
   short run read 499.42 MHz in lock, 0.116 % low against 0.1 %. The short run is preset to the
   lock voltage of the ring-only decks, whose ring carries stand-in tap loads, and the whole
   PLL's ring runs 0.07 to 0.12 % off it at the same voltage. Not fixed yet. Measuring the lock
   voltage on a short open-loop span of the PLL itself would remove the offset (pending row
   ``short_run_preset``).

Relock stretch missed at ff, 125 C, 1.71 V
   The model bench there (run at 49b2d35) gives a relock of 1.16 us after 100 us of standby,
   over the 1 us stretch and within the 2 us row. The isolated filter droops 34.3 mV in that
   standby from leakage at 125 C, against at most 6.3 mV at the other points the model bench
   was run at. Not fixed yet (pending row ``relock_stretch_ff_hot``).

Relock stretch at ff, 125 C, 1.71 V, repaired
   With preset 00 both ends of the preset divider are off, and at ff, 125 C the leakage of its
   8 um top PMOS lifts the whole divider to 1.58 V. Each level switch PMOS then has 0.8 V across
   it and only 0.13 V from source to gate to hold it off, and the three leaked 23.3 nA into vctrl
   between them, nearly all of what raised the isolated filter (scratch ``.op`` deck of the
   standby state at 3de7e1b). The level switches now join on a node of their own, which reaches
   vctrl through one series pair on pon, and in standby a small pair on iso ties that node to the
   follower, as for mid. The series pair is as wide as S2 and the level switches are 1.5 times
   wider, so every preset step still ends a little closer to its tap than before. The model bench
   at ff, 125 C, 1.71 V then gives a relock of 0.06 us and a drift of 0.13 mV, against 1.18 us
   and 35.4 mV at 3de7e1b. The model and pump benches keep every row at tt, ss and ff, within
   0.2 ps of static phase error and 0.04 dB of 50 MHz spur of the CI run at 2a184e1 (runs at
   491f3fd, schematic). Both attempts are recorded in "Relock stretch at ff, 125 C, 1.71 V"
   among the attempts records.

Divider rested with its latches fighting their keepers
   With ring_en low the ring's rail is cut, so n0n sits low beside the held n0p and both divider
   taps rested low. The local clocks of the strobe and the 1/1.5 cell were then all high, every
   latch on them had its input NMOS and keeper NMOS on together, and the cell's cross pair fought
   its clock inverters. A deck of the stopped ring, buffers and divider found no rest state
   without that current: 0.67 to 1.08 mA at tt and ss and 1.52 mA at ff in the divider alone, with
   two operating points at tt and ss (study decks at 9bf4205 on the netlists of d655310). The
   phase buffer's tap stage is now a NAND with a run input, every buffer carries it, and buffer 4
   takes ring_en, so the 180 deg tap rests high and the local clocks rest complementary. The
   divider then draws at most 0.25 uA at rest, and at ff only the unstable balance point of a
   closed latch, which gmin stepping can stop on, draws more.

Synchroniser released by a stale master
   With the tap stage changed, the halfstep bench drew new mismatch samples, and at ss sample 16
   rst never fell. That bench raises run at 1 ns, before the taps have clocked the strobe once,
   and run low cleared each stage's q but not its master. Masters 5 and 6 held a release from the
   operating point, their slaves were open, so q6 rose within 1 ns of run, hold stopped the later
   stages' clocks and the chain stayed with q3 low. The loop raises ring_en at least two
   reference cycles before div_run, so it never meets this. Every master output of stages 2 to 6
   is now a NAND with run, as the first stage's was, so run low clears the whole chain. The
   divider, phases and halfstep benches keep their rows at tt, ss and ff (runs at 9bf4205, and
   814fbfd for the phases bench). Both attempts are recorded in "Divider at rest" among the
   attempts records.

Logic start-up and wake
-----------------------

First register write after reset dropped
   An APB write whose setup phase began in the first ref_clk cycle after rst_n rose completed
   on the bus while the two-stage reset synchroniser still held regs in reset, because pready
   was tied high. The write was lost and the search ran at N = 15.5. The case
   div_write_out_of_reset writes DIV = 4 in that cycle, reads it back and checks the search's
   ratio. It read 0x0f and searched at N = 15.5 at a1972aa. pready now follows the synchronised
   reset, so such an access gets one wait state and then takes effect (logic bench,
   ``signoff sim signoff/lockhalfstep.toml logic --corner tt``, at 711bf44).

Wake with a recalibration closed the loop for a cycle
   One CTRL write that cleared standby and set recalibrate, or a recalibration written while
   the ring restarted, let the pump, divider and filter run for one reference cycle before
   LOAD. The sequencer went to LOAD only on the registered recal_pending, which it saw a cycle
   after the standby controller had left ASLEEP, and it did not act on a request during WAKING,
   so it waited for AWAKE. The cases recalibrate_on_wake (request in standby, with the wake
   write, and during WAKING) check that cp_en stays low from standby to the end of the search.
   At a1972aa the last two saw the pump on for one cycle. The sequencer now acts on the request
   as it arrives as well as on the pending flag, in AWAKE, WAKING and ASLEEP once standby is
   cleared, so the loop stays open until the search ends (logic bench at 711bf44).

Short run preset from the ring-only deck, repaired
   The short run is now preset from two open-loop spans of the PLL netlist itself, 3 mV either
   side of the ring-only estimate, each read over the span the short run holds in lock. At 35030c6
   the short run read 774.9633, 775.2198 and 774.9886 MHz at tt, ss and ff, 475.0017 MHz at tt,
   N = 9.5 and 774.7725 MHz at ss, -40 C, 1.71 V, all within 0.03 %, and loop.locked read 1 at
   every point (``studies/short_run/results.md``). The two spans add 3.6 to 5.1 CPU-minutes a run.

Loop bench over 25 CPU-minutes with the extracted 1/1.5 cell
   With the drawn cell's extracted netlist in the loop the bench took 30.1, 23.0 and 30.0
   CPU-minutes at tt, ss and ff (its own count, at f4e572b, three loop and three model runs at
   once on eight cores), over the 25 a run allows, because every transistor run carries the
   cell's wiring and its larger decision logic (preset spans 11.5, 8.6 and 11.1, short run 10.1,
   7.1 and 10.0). The preset now comes from one open-loop span at the ring-only estimate, read
   over the first two reference cycles of the span in lock and moved along the ring's slope,
   since the correction is a few millivolts and a slope a few per cent off moves it by a tenth
   of that. The bench then took 18.3, 13.4 and 19.3 CPU-minutes (preset 2.3, 1.5 and 2.2) at
   e690445, with the short run at 774.929, 775.433 and 774.967 MHz.

Late local clocks in the drawn 1/1.5 cell (edge skew at ss)
   On the first extracted cell (layout c926989) edge_skew read 38.1 ps at ss and two of the 20
   samples lost the swallow, so N = 8.5 divided by 8. The local clocks cp and cn carry about
   21 fF of wire each across their half of the cell, against the 2 fF first estimated, and
   switched 144 to 164 ps after the taps at ss. The output switch took the taps directly, so a
   state latch was still open when the switch turned to it and the swallow's new state ran
   through to the output. Two-finger local clock inverters left one sample at ss without a
   value (20.9, 14.5 and 28.9 ps at tt, ff and ss in the clean-clone CI run at b50d5d9), and
   three fingers were worse, because the larger inverter also slows the taps. The output
   switch now takes cp and cn, as the strobe's does, so it turns to a latch only as that latch
   closes, and every sample at every corner gives a value.

Edge skew that followed the phase buffers' falling edges (layout)
   With the output switch on the local clocks, edge_skew read 36.3, 27.4 and 20.2 ps at ss, tt
   and ff (``signoff sim signoff/halfstep.toml halfstep``, extracted, at b80cc13 with the switch
   changed). The rising-edge skew of each sample tracked, with the opposite sign, the offset
   between the taps' falling edges and the other tap's rising edges: cp follows ckn's falling
   edge, which the phase buffer places 28 to 57 ps after ckp's rising edge at ss, and the bench
   measures each path from its tap's rising edge. A cross pair of inverters from cp onto cn and
   back, half the size of the tap inverters, pulls each local clock edge toward the other
   tap's, and the skew fell to 25.1, 18.5 and 11.3 ps on that layout with a 2 um PMOS and a 1 um
   NMOS in each inverter (3 and 1.5 um gave 19.5 ps at ss for 20 ps more delay). On the final cell it reads 16.6, 23.6
   and 9.1 ps at tt, ss and ff (clean-clone CI run at 2a184e1, extracted).

Halfstep bench's ring node reference lost its edges (measurement)
   With the cross pair the delay from the ring node crossing to the output passed half a
   period at ss, and the bench assigned each output edge to the latest node crossing of either
   polarity, which was then the other tap's, so it found no falling output edge launched by
   ckp and gave no value. The node delays now go through each output edge's own tap edge and
   the node crossing behind it (tests/test_halfstep.py has a case with 400 ps of buffer delay).

Split zone track cut a full one in two (layout, LVS)
   The first extraction of the drawn 1/1.5 cell left the ckn and ckp ports each short of one
   NMOS and two PMOS gates. The script cut a track in two at the centre whenever any track of
   that net was shared between the two halves, so the full ckn track of the NMOS zone was drawn
   as two pieces as well. A track is now cut only where that track itself is shared.

Reset inverter mirrored with its half (layout, LVS)
   The reset inverter stood in the left half's table, so the mirror drew a second one at the
   right end and LVS saw twice the width of the schematic's (1.68 um against 0.84 um). It is
   drawn once, at the left end, outside the mirrored table, because rst and rstb are static.

Notch between via pads one pitch apart (layout, DRC)
   Two vias of one net on one met2 track at neighbouring positions (0.4 um apart) left a
   0.08 um notch between their pads, which both Magic (met2.2) and KLayout (m2.2) flag as
   spacing. The script now fills the gap between such pads to the pad's height.

Drawn 1/1.5 cell misses divider periods at the ring's fastest (layout)
   With the extracted cell in place of the schematic, the divider bench at ss gave 4 wrong
   periods (2 at ss, -40 C, 1.71 V), and the cell's delay grew to 512 ps against 203 ps at tt.
   The local clocks cp and cn each carry about 21 fF of wiring, against the 2 fF that the
   schematic estimated, because their tracks run the width of the cell in both zones. With
   two-finger local clocks and the resized ring the bench (on a68d56f with the halfstep layout
   key added) still gave 12 wrong periods at ss, 10 at ss, -40 C, 8 at tt, -40 C and at ff,
   -40 C, and 2 at tt, 125 C, while the schematic cell gave none.

   With the switch on the local clocks and the cross pair, every corner missed (12 wrong at
   tt, 12 or 19 at ss, 12 at ff, all at the ring's fastest setting). Waveforms of the cell at
   1.21 GHz at tt showed the swallow select sa rising 250 ps into latch a's half period, too
   late for the latch to turn. The select was decided from md's sample, which closes as latch
   a opens, and from the wires of mdf, sab and modin (12, 8 and 11 fF) the path from that
   sample to the latch took about half a period at the fastest setting. Since modin arrives at
   a phase that moves with frequency, some frequency finds it at a sampling edge. Three tries
   within that structure moved the miss instead of removing it: larger sample and select
   drivers counted right at 1.21 GHz at tt but lost the swallow at 775 MHz at ss in every
   sample of the halfstep bench. lvt devices on the select path as well kept that loss, and
   placing md beside sa to shorten mdf lost the swallow at ss and mistimed one edge at tt.

   The select now reads samples held half a period longer. Latch a swallows on mc's sample
   held in oc, when md's previous sample, held in a new latch oe, was low, and latch b
   likewise from od and pe. Both inputs of a select are then fixed half a period before its
   latch opens, so the path has a whole period. With the oc and od stages, the selects and
   the state latches' input switches sized up for ss (lvt on their NMOS), the cell counted
   right at 775 MHz at ss, 1.02 GHz at ss and 1.21 GHz at tt in scratch decks of the
   halfstep bench at those rates.

   The divider bench then still gave 2 to 3 wrong periods at code 0 at the fastest setting at
   every corner, where the first edge came 6.1 periods after the release instead of 7 or
   more, and 11 at ss. The strobe sampled mod0 with 10 to 54 ps of setup there, because the
   drawn cell's later output moves mod0 to about 400 ps after its tap edge at tt, close to
   the strobe's next sampling edge at 1.2 GHz. The strobe's local clocks now come through
   three inverters (the middle one at L = 0.3), about 150 ps later, which leaves 156 to 254 ps
   of setup and 163 to 260 ps of hold at the fastest setting, and the bench counts every
   period right at every corner and crossing with the extracted cell (clean-clone CI run at
   2a184e1).

Top of the range held only against an optimistic wire estimate
   range_high read 799.4 MHz at ss and 790.6 MHz at ss, -40 C, 1.71 V with 2 fF of estimated
   wire on each ring node. A node reaches two inverters, a cross pair, a hold device, a phase
   buffer and seven bank units, and band 0 loses about 1.4 % a femtofarad, so with 6 fF it
   topped out at 756.6 MHz at ss, -40 C. The wire lines now come from a floorplan of the ring
   (``circuits/ring_floorplan.py``, the kit's Magic extraction rules, bank plates included),
   which gives 12.3 to 12.7 fF a node. On the first-cut ring those wires gave 646 MHz at ss,
   -40 C (scratch deck, band 0 at the top of the window). The stages, hold devices, bank and
   fixed source are now 1.5 times the first cut, the V-to-I mirror 1.9 times, and the phase
   buffer's first stage 0.7 times, so the fixed wire and buffer load weigh less. The kick
   cancel was scaled with the fixed source, which moved the start-up drift at ss over its
   bound (see the note on the drift after en below).

Band 7 below the ring bench's window at ss, -40 C
   With 3.45 um bank units the ring bench's run at ss, -40 C, 1.71 V gave no value, because
   band 7 at the bottom of the window ran near 160 MHz and its third crossing fell outside the
   18 ns measuring window of the first control step. The units were set to 3.2 um, which keeps
   band 7 above that and range_low at ff, 125 C under 400 MHz.

Ring drift after en just over its bound at ss on the larger ring
   With the fixed source 1.5 times larger and XCK, the MIM kick cancel, scaled with it (2.95 um),
   the drift study at the new lock voltages (run at 07f007a) gave 0.009 % at tt (band 0, 0.7174 V),
   0.034 % at ff (band 1, 0.696 V) and 0.053 % at ss (band 0, 0.9061 V), over the 0.05 % bound at
   ss. Short runs (0.3 us, schematic) of the study's deck with series sources on XCK and on the
   fixed source's gate showed that the kick stays within 34.4 to 34.9 fC over the three corners,
   while XCK returned 38.9 fC at ss and 30.4 fC at ff, because the kit's MIM corners move a plate
   that small by +18 and -16 %. No MIM size could hold both ss and ff with margin. XCK was replaced
   by XMCK, a PMOS of the fixed source's length (w=40 l=0.5) with its gate on pf and its source and
   drain on enbb. It turns on with the fixed source's own gate voltage, so its charge follows the
   kick (34.2 to 34.7 fC). The study now gives 0.010 % at tt, 0.008 % at ss and 0.012 % at ff at
   the same settings (runs at c5398b0 and the two commits after it, which change only the study's
   table). The ring bench on the same circuits (runs at c5398b0 and 9d323e1, schematic) still meets
   every row at tt, ss, ff and the crossings, with range_high 1062, 869.7 and 1345 MHz and
   856.1 MHz at ss, -40 C, 1.71 V.

Logic through the OpenROAD flow
-------------------------------

Top Gray bit merged into the count
   The first SDC named the Gray flip-flops (u_div_counter.gray) as the launch of the Gray
   bound. The synthesised netlist has no flip-flop for gray[4], because the top bit of a Gray
   count equals the top bit of the binary count and Yosys merges the two registers, so
   gray_meta[4] is fed from count[4]. A bound on the gray flip-flops would have covered four
   of the five bits. The bound now runs from the clock div_clk to the D pins of the gray_meta
   flip-flops, and the flow bench finds five paths under it at each corner (flow bench at
   eacd4e1).

Logic power over its row
   The stock clock tree (20 clkbuf_16 buffers) gave 0.80 mW at tt_025C_1v80 and 50 MHz on the
   routed netlist, in a run of the flow script before it was first committed, and a tree of
   clkbuf_8 gave 0.70 mW in another such run. With clkbuf_4 the flow bench gave 0.65 mW at
   eacd4e1 (registers 0.36, clock tree 0.22, other logic 0.08). Every one of the 163
   flip-flops was clocked on every cycle, and their clock pins alone took 0.33 mW, 41 fJ a cycle
   each, so no tree could bring the logic within 0.5 mW. The registers that sit idle in lock
   (band search, APB registers, sequencer, standby controller, output register and the lock
   detector's window results) are now clocked through the kit's dlclkp_1, each with an enable
   that covers every cycle in which one of its registers can change. The flow bench gives 0.413 mW
   at cd13fac with the other flow rows still met, and the cocotb case clocks_stopped_in_lock
   checks that those clocks stay stopped in lock (``doc/attempts/logic_power.md``).

Jitter estimate
---------------

Kicks placed from the target period stepped unevenly over the cycle
   The first kick runs placed kick k at k/32 of a cycle from 775 MHz, five cycles apart. The
   ring ran at 776.3 MHz at the lock voltage, so each kick moved 0.040 of a cycle instead of
   0.031 and the 32 kicks covered 1.27 cycles, sampling part of the cycle twice. The bench now
   takes the period from the mean of its two rail runs, and the phase of every kick is read
   from the ring's own edges.

Kick over a ring edge read as before it
   A kick centred just after a rising edge of n0p was read from that edge, which its own
   leading half had already moved. The kick there read -0.33 ps/fC against -0.95 for its
   neighbours in the scratch runs at 3de7e1b, and the kick before it took the missing part.
   Each kick is now read from the last edge before it starts, and a test covers a kick
   that straddles an edge.

Calibration
-----------

Preset too slow to reach v_hi at ss, -40 C
   The band search's end count at v_hi starts 0.5 us after the preset and lasts 2.56 us. At ss,
   -40 C, 1.71 V the preset divider's 16 kOhm and three transmission gates whose halves are both
   near threshold at 1.08 V charge the 76 pF so slowly that vctrl averages 0.901 V over the count
   against a 1.077 V tap, below band 0's 0.954 V lock voltage for N = 15.5, so the search would
   raise cal_fail for a reachable target (``studies/preset/``, runs at 0536034). The cocotb
   stand-in settles presets in 50 ns, so the logic bench could not see it. A divider four times
   lower with PMOS switches eight times wider keeps the mean 104 mV above the lock voltage on a
   scratch deck. That divider was not kept: the resistor pairs of the next entry replaced it,
   and ``preset_v_hi_ss_cold`` left the pending list with them.

Presets too slow from every level, not only to v_hi at ss, -40 C
   The preset bench, with every step onto each tap from the other taps, the lock range's ends
   and the window edges and the logic's own lead to each count, found the divider short at every
   corner: up to 62 mV at tt, 81 mV at ss and 39 mV at ff, and 244 mV at ss, -40 C, 1.71 V, all
   on the step from v_lo to v_hi (runs at f46795f). The divider's taps are 3.6 to 4 kOhm
   sources, and the gates in series with them sit inside the window, where their halves are near
   threshold at the cold and slow corners. Each level now has its own resistor pair of about
   1 kOhm onto C1, switched at the rails, so the switches see the whole supply. Every step
   settles within 145 ns (1/e) and the largest gap is the levels' static error of 5.5 mV, at
   ff, -40 C, 1.71 V (08fc77d, ``doc/attempts/preset_settling.md``).

Static phase error
------------------

Pump's steering switches broke before they made
   The loop settled about 25 ps from zero with every edge matched, because the pump gave 0.8 fC
   of net up charge a cycle at zero offset (tt, 0.818 V). The PFD's up and upb crossed near
   mid-supply, where both PMOS steering switches are off with their source near 1.09 V, so the
   source node jumped by 60 mV at each edge and gave that charge to the output during the
   350 ps overlap. The PFD's output inverters are now skewed so that the steering switches make
   before they break (the NMOS pair on both edges, the PMOS pair at reset), and the pump bench's
   worst error fell from 30.6, 37.9 and 26.6 ps to 6.1, 5.1 and 7.3 ps at tt, ss and ff
   (``doc/attempts/static_phase_error.md``).

Pump bench could not see the loop's static error
   The pump bench drove both PFD inputs with equal ramps through 1 kOhm into a held vctrl, and
   read 30.6 ps at tt where the loop's settling run ended at -52.3 ps. The loop's divider edge
   comes from the strobe and its reference through 500 Ohm, and the PFD does not trip at
   mid-supply, so edges that differ move the error. The bench now drives the reference as the
   loop bench does and the divider from the strobe with its real load, into the real filter
   started at each window point, and places the reference on the divider's first edge.

Divider output loaded with the PFD alone
   div also drives the logic's div_clk (a clkbuf_4 at the root of its clock tree, its own
   net and the route from the strobe, about 35 fF), which no bench carried. With it the
   strobe's edge at the PFD took 320 ps against the reference's 80 ps, and the loop-like pump
   bench read 79 ps at tt on the circuits of 38e5be2. The load is in ``circuits/divclk.spice``
   on div in the PLL netlist and in every deck with the strobe, and the strobe gained an
   output buffer for it (78 ps at tt).

Divider bench stopped on the last edge
   At the ring's fastest setting the divider bench's run ended 0.1 to 0.2 input periods after
   the edge that closes the last code's period. The strobe's output buffer moved that edge
   past the stop at ss, -40 C, 1.71 V, and the bench counted the last code as missing. The run
   now ends half an input period later.

Decks of the PLL level without the div_clk load
   The div_clk load entered the PLL netlist while the phases bench and the model bench's
   standby decks were rewritten to include that netlist, and neither deck included
   ``circuits/divclk.spice``. ngspice stopped on the unknown subcircuit at tt (the phases bench
   at the merge before a7486e3, the model bench at a7486e3), so the phases and standby figures were missing, not wrong. Both
   decks include it now, and the standby split names its share (divclk, 5 pA at tt).

Pump bench sampled mod0 50 ps before its edge
   In the pump bench the strobe's sampling edge came 50 to 100 ps after mod0's rise, so a
   change of a few ps in the taps' edges, such as running the taps only around each divider
   edge, moved the first divider edge by half a tap period and the bench stopped on an
   offset of 311 ps between its inputs (scratch runs on the circuits of a7486e3, not kept). The
   taps now lag mod0 by 0.3 ns, which leaves it 0.35 ns of setup; the worst error at tt moved
   from 8.02 to 7.72 ps with the taps free-running and to 7.75 ps with them gated.

Wake deck's alternation grew with the strobe's output buffer
   After the strobe gained its output buffer, the model bench's wake deck read the divider's
   period alternation at N = 15.5 as 8.24 ps at tt (signoff sim of the model bench at
   d28849f), where the clean-clone CI run at 73f25e3 gave spur_half_ref -99.97 dBc from it.
   The deck steps 40 times a ring cycle, about 32 ps, and the buffer's 80 ps output edge is
   read from two or three of those points. Copies of the deck read 3.19 ps with half the step
   and 2.99 ps with the strobe as it was before the buffer, so the figure is mostly step error
   and spur_half_ref errs high (-74.5 dBc at tt, limit -35). Not mended yet: a finer step costs
   about a third more of the deck's CPU; it is on the pending list.

Ring bench with a shorter dwell lost its slow points
   To take CPU off the ring bench, a copy of its tt deck held each control level for 16 ns in
   place of 26 (scratch run on the circuits of 1416c59, not kept). Bands 5 and 6 at the bottom of
   the window then gave no frequency, because each point waits 8 ns after its step and times three
   rising edges, and the slowest band at the bottom of the window runs at 178 MHz at ss, -40 C,
   1.71 V (clean-clone CI run at 5de811d), which needs about 25 ns. The dwell stays 26 ns; the
   bench's CPU came instead from a largest step that grows with the band's code.

Phases bench with bypass gave no count at ff
   Bypassing devices whose terminals do not move took about a quarter off the phases bench's
   CPU at tt and moved its spacing error less than halving the step does. In the clean-clone CI
   run at 380d14b the bench then stopped at ff with no count at code 3: ph0 never switched, and
   the ring's nodes slewed apart over 10 ns, as the ring does when its bias comes up slowly
   from an unsound operating point. The same deck without bypass counted at once and found
   band 2 at 0.835 V. The bench runs without bypass again.

Ring layout
-----------

Next stage's gates left open by the strip hops
   The first extraction of the ring found n1p, n2p, n2n and n3p with their inverter gates on
   nets of their own. Each hop's metal3 run was drawn from its start less the via's half
   width to its end plus it, which works only for a hop that runs toward larger x. The four
   hops that run the other way came out as a short piece between the two vias, joined to
   neither. The run now spans from the lower of the two ends to the higher.

Contacts half a grid step off in the p row
   Magic and KLayout found mcons 0.175 um long and 0.185 um apart (ct.1_b, ct.2, mcon.2) on
   every node column of the p rows. The contact columns are centred on their terminal, which
   for the 3.375 um fingers put them 2.5 nm off the 5 nm grid, and writing the GDS rounded
   the two edges of a cut in opposite directions. The centred positions are now snapped to
   the grid, and tests/test_layout_ring.py checks that the whole drawing lies on it.

Implants of the mirrored halves too close
   KLayout found nsdm.1 and psdm.1 spacing errors on every tile's centre line, where the
   implants of the two halves stopped 0.26 um apart, and between the hold chain's inverter
   columns. The implants of the n, p and switch rows now run across the centre line, and the
   hold chain has one implant for each row.

Unequal loads on the ring nodes
   The extraction of the drawn ring gave each node of stages 1 and 3 about 2.3 fF more than
   those of stages 0 and 2 (21.1 against 18.8 fF), and pair couplings of 3.19, 2.68 and
   2.04 fF. The hops of stages 1 and 3 ran about 24 um along the strip in pairs 1.0 and 1.8 um
   apart and crossed the six straps in the channel between the tile columns, where the hops
   across the strip were 11 um long and crossed nothing. A hop across the strip now turns out
   as a C beyond its tile's taps, 25.8 um long against 23.8 um for a hop along the strip, and
   the channel is empty. The band straps cross the strip inside the two Cs, which gives the
   Cs the load that the runs along the strip pick up near the rows, and the supply straps
   cross it beyond the right one. The pairs run 1.4 um apart along the strip and 1.0 um
   across it, because the two nets of a C overlap for less of their length. Pads of up to
   4 um, set from the extraction (PAD in layout/ring.py), bring the eight node totals to
   20.76 to 20.87 fF and the pair couplings to 2.88 to 2.92 fF. The cell is 4.8 um wider, and
   fmax at ss_cold went from 854.2 to 843.6 MHz.

Pad of n3n into the via of n0p
   A trial pad table with 4.24 um for n3n merged n3n and n0p in the extraction. The pad of n3n
   continues its last leg up the strip at x = 19.6 um, and the inner C of n0p comes down the
   same line from the top row to its via 2.1 um above the strip's middle. At 4.0 um the two
   are 0.145 um apart, just over met2.2, so that pad must stay at 4.0 um or less, or move to
   another leg, when the pads are set again.

Whole-loop records
------------------

Records of unchanged circuits keyed as uncommitted
   The 3 us runs at 3d60ae6 wrote their rows of ``studies/lock/runs.md`` with circuits
   ``uncommitted``, and so marked the N = 8 rows of the same circuits as earlier ones. The
   bench took any change in its tree (``git describe --dirty``) for changed circuits, and the
   tree held only the N = 8 rows recorded before and a regenerated study table. The bench now
   asks ``git status`` of ``circuits/`` and ``layout/`` alone, and the five rows were written
   again through its ``write_record`` with the commit that it now gives.

N = 8 records read inside the slow tail
   The N = 8 runs that stop 0.5 us after settling ended with mean errors of -62.6, 22.2 and
   -46.6 ps and a worst error of 93.6 ps at ff, 6.4 ps inside the lock criterion. Their
   settling test holds the errors within 20 ps of each other, which a tail with a 0.3 to 0.7 us
   time constant meets while it is still tens of picoseconds from its end. The 3 us runs at tt
   and ff cross zero near 1.3 and 1.75 us and end with 68 to 71 ps to spare.
