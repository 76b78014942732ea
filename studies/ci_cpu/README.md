# CPU of a sign-off run by bench

`sampler.py` reads /proc once a second while a run goes and keeps, for every simulator, flow and
Python process working below the run's folder, its command, working folder and CPU seconds.
`table.py` sums that record by run folder and bench. A process's last second before it ends is
missed, so each figure is low by up to a second a process.

    python3 studies/ci_cpu/sampler.py build/cpu.json --under $PWD &
    make test
    python3 studies/ci_cpu/table.py build/cpu.json

## Latest run

The clean-clone run of `.ci/run` at fee8973 (the circuits and benches of 9a1e42a, with only the
datasheet's generator and template, its test, the README and the design review changed) on 8 cores
took 47.9 minutes and 269.0 CPU-minutes (user 15964 s and system 176 s of every child, from
`/usr/bin/time -v`), over the 200 that CI may take, and exited 0 with the same figures as the runs
at 40baf2c and 9a1e42a. `table.py` gives 265.0. The loop bench at ff took 28.8, over 25 (its own
count 28.73: band decks 4.81, preset 3.73, settling run 2.55, short transistor run 17.64). Nothing
else ran on the machine, which was set up afresh ten hours after the run at 9a1e42a.

| Configuration | Bench | Runs | Largest run (CPU-minutes) | Total (CPU-minutes) |
|---|---|---|---|---|
| halfstep | halfstep | 60 | 0.3 (tt_sample_6) | 10.7 |
| lockhalfstep | bias | 2 | 0.0 (ss) | 0.0 |
| lockhalfstep | circuit_replica_switch (fault) | 1 | 3.0 (run) | 3.0 |
| lockhalfstep | divider | 9 | 4.6 (ff) | 36.8 |
| lockhalfstep | flow | 1 | 5.4 (flow) | 5.4 |
| lockhalfstep | jitter | 1 | 7.0 (tt) | 7.0 |
| lockhalfstep | logic | 1 | 0.8 (tt) | 0.8 |
| lockhalfstep | logic_gray_decode (fault) | 1 | 1.1 (run) | 1.1 |
| lockhalfstep | loop | 3 | 28.8 (ff) | 77.8 |
| lockhalfstep | model | 3 | 8.4 (ff) | 20.4 |
| lockhalfstep | model_short_resistor (fault) | 1 | 20.6 (run) | 20.6 |
| lockhalfstep | phases | 33 | 1.4 (tt_sample_27) | 35.0 |
| lockhalfstep | preset | 9 | 0.4 (tt_temp_125_vdd_1.71) | 3.5 |
| lockhalfstep | pump | 23 | 1.0 (tt_sample_16) | 20.0 |
| lockhalfstep | ring | 9 | 2.7 (ff) | 20.1 |
| other | other | 2 | 1.5 (the clone's folder) | 1.6 |
| ring | ring | 4 | 0.4 (ff) | 1.2 |
| all | | | | 265.0 |

The same work took 269.0 here against 290.8 and 305.1 in the two runs before it. Bench by bench
the run is level with the run at 9a1e42a or up to 22 % below it (preset 3.5 against 4.5, divider
36.8 against 43.8), except the model's fault (20.6 against 18.8), the phases (35.0 against 33.1)
and the two other processes (1.6 against 1.3).

## The run at 9a1e42a

The clean-clone run of `.ci/run` at 9a1e42a (the same circuits and benches as 40baf2c below; the
loop bench's record code, tests, studies and documents changed) on 8 cores took 49.9 minutes and
290.8 CPU-minutes (user 17334 s and system 117 s of every child, from `/usr/bin/time -v`), over the
200 that CI may take, and exited 0 with the same figures as the run at 40baf2c. `table.py` gives
287.3. The loop bench at ff took 31.3, over 25. Nothing else ran on the machine during the run.

| Configuration | Bench | Runs | Largest run (CPU-minutes) | Total (CPU-minutes) |
|---|---|---|---|---|
| halfstep | halfstep | 60 | 0.3 (ss_sample_4) | 13.1 |
| lockhalfstep | bias | 1 | 0.0 (ss) | 0.0 |
| lockhalfstep | circuit_replica_switch (fault) | 1 | 3.2 (run) | 3.2 |
| lockhalfstep | divider | 9 | 5.7 (ff_temp_-40_vdd_1.71) | 43.8 |
| lockhalfstep | flow | 1 | 5.9 (flow) | 5.9 |
| lockhalfstep | jitter | 1 | 7.8 (tt) | 7.8 |
| lockhalfstep | logic | 1 | 0.8 (tt) | 0.8 |
| lockhalfstep | logic_gray_decode (fault) | 1 | 1.1 (run) | 1.1 |
| lockhalfstep | loop | 3 | 31.3 (ff) | 84.4 |
| lockhalfstep | model | 3 | 8.8 (ff) | 22.3 |
| lockhalfstep | model_short_resistor (fault) | 1 | 18.8 (run) | 18.8 |
| lockhalfstep | phases | 33 | 1.3 (tt_sample_15) | 33.1 |
| lockhalfstep | preset | 9 | 0.6 (ss_temp_-40_vdd_1.71) | 4.5 |
| lockhalfstep | pump | 23 | 1.1 (tt_sample_17) | 23.0 |
| lockhalfstep | ring | 9 | 3.2 (tt) | 22.9 |
| other | other | 2 | 1.3 (/work/ci2/lockhalfstep) | 1.3 |
| ring | ring | 4 | 0.4 (ff) | 1.2 |
| all | | | | 287.3 |

The two runs of the same work on the same day differ by 5 %, bench by bench by up to 19 % (halfstep
13.1 against 16.1, the model's fault 18.8 against 22.9).

## The run at 40baf2c

The clean-clone run of `.ci/run` at 40baf2c (the circuits of 3d60ae6, with the extracted ring in
every bench that uses the ring) on 8 cores took 54.8 minutes and 305.1 CPU-minutes (user 18179 s
and system 129 s of every child, from `/usr/bin/time -v`), over the 200 that CI may take, and
exited 0. `table.py` gives 301.6 CPU-minutes from the sampler's record. One run is over 25
CPU-minutes: the loop bench at ff, 32.3 (its own count 32.25: band decks 6.39, preset 3.98,
settling run 3.01, short transistor run 18.87). Both figures stand on the pending list as
ci_cpu_budget. Nothing else ran on the machine until the run's last 2.7 minutes, when three
whole-loop runs (`make lock`, `make lock-corners`) started beside the model's fault run, the only
run left then.

| Configuration | Bench | Runs | Largest run (CPU-minutes) | Total (CPU-minutes) |
|---|---|---|---|---|
| halfstep | halfstep | 60 | 0.4 (ff_sample_4) | 16.1 |
| lockhalfstep | bias | 1 | 0.0 (ss) | 0.0 |
| lockhalfstep | circuit_replica_switch (fault) | 1 | 2.7 (run) | 2.7 |
| lockhalfstep | divider | 9 | 6.0 (ff) | 44.9 |
| lockhalfstep | flow | 1 | 5.9 (flow) | 5.9 |
| lockhalfstep | jitter | 1 | 7.1 (tt) | 7.1 |
| lockhalfstep | logic | 1 | 0.9 (tt) | 0.9 |
| lockhalfstep | logic_gray_decode (fault) | 1 | 1.0 (run) | 1.0 |
| lockhalfstep | loop | 3 | 32.3 (ff) | 85.0 |
| lockhalfstep | model | 3 | 9.8 (ff) | 24.0 |
| lockhalfstep | model_short_resistor (fault) | 1 | 22.9 (run) | 22.9 |
| lockhalfstep | phases | 33 | 1.5 (tt_sample_17) | 34.9 |
| lockhalfstep | preset | 9 | 0.6 (tt_temp_-40_vdd_1.71) | 4.7 |
| lockhalfstep | pump | 23 | 1.2 (tt_sample_19) | 23.4 |
| lockhalfstep | ring | 9 | 3.4 (ff) | 24.8 |
| other | other | 2 | 1.6 (/work/ci/lockhalfstep) | 1.6 |
| ring | ring | 4 | 0.5 (ff) | 1.7 |
| all | | | | 301.6 |

The machine was slower than at d277b4f, by a different share for each bench. Benches whose work
did not change took 1.08 to 1.71 times as long: the divider 44.9 against 26.2 (its pulse runs
have no ring), halfstep 16.1 against 9.6, the flow 5.9 against 4.1, the pump 23.4 against 17.7,
circuit_replica_switch 2.7 against 2.5. Benches that now simulate the extracted ring (190 MOS
fingers and 421 capacitors, against 95 devices in the schematic) took 1.66 to 2.14 times as
long: ring 24.8 against 12.6, model 24.0 against 11.2 and its fault 22.9 against 11.5, jitter
7.1 against 3.5, loop 85.0 against 47.4, phases 34.9 against 21.0. Taking the middle of the
same-work ratios, about 1.5, for the machine, the extracted ring costs these benches about a
third more, and the whole run at d277b4f's speed would be near 200. On a day like this one the
run must lose about a third to stay within 200, and the loop bench at ff about a quarter to stay
within 25. The loop, divider, phases and model benches with the model's fault hold 212 of the
302.

An earlier run at 3d60ae6, with six to eight other simulations of this work on the machine
beside it, took 255 CPU-minutes (the loop bench at ff 26.4); its same-work benches were inflated
by 20 to 35 % against d277b4f, so it is not a clean figure and is not tabled.

## Merged fingers of the extracted ring

Magic extracts every finger of the drawn ring as a device of its own, 190 where the schematic has
95 (`cells/ring/flat.spice` of the run above). `merge_fingers.py` joins the fingers that share
gate, bulk, model, width, length and both nodes into one device with m = their count, each node
keeping its junction area and perimeter, which leaves 94. Copies of three of the run's decks at
tt, each in its own ngspice on one thread, ran beside the three whole-loop runs (five to seven
runs on the eight cores), on 2026-12-25 from 02:28 to 02:41, gave in CPU-seconds:

| Deck (copy of the run at 40baf2c) | Extracted ring as drawn | Fingers merged | Change | Figures |
|---|---|---|---|---|
| ring bench at tt, eight bands at seven control voltages | 173.7 | 107.6 | -38 % | every frequency within 0.0053 % |
| phases bench at tt | 75.4 | 62.3 | -17 % | every phase edge within 5.0 ps after 32 ns |
| model bench's wake deck at tt | 149.2 | 120.7 | -19 % | every divider edge within 7.1 ps over 190 ns |

The merge is exact in its sums, and the figures move by no more than the run-to-run noise of a
changed netlist order. An estimate, not a run: with the ring bench's share on the ring bench and
the phases and wake shares (17 to 19 %) on the phases, model, jitter and loop benches and the
model's fault, about 40 of the 199 CPU-minutes of those benches in the run above would come
off, not the 105 that a day like that one needs. It is not in any bench: signoff writes each bench's `cells.spice` and the plain
decks include it as it is, so the merge would have to come from the drawing itself (fewer,
wider fingers) or from a step that every bench takes on the extracted netlist. The other cuts,
the loop bench's band decks, preset and short run first, are not studied yet.

## Earlier runs

The clean-clone run of `.ci/run` at d277b4f on 8 cores took 32.4 minutes and 177.3 CPU-minutes
(user 10495 s and system 141 s of every child, from `/usr/bin/time -v`), within the 200 that CI
may take. `table.py` gives 174.2 CPU-minutes from the sampler's record. No run is over 25
CPU-minutes; the largest is the loop bench at tt, 17.4.

| Configuration | Bench | Runs | Largest run (CPU-minutes) | Total (CPU-minutes) |
|---|---|---|---|---|
| halfstep | halfstep | 60 | 0.2 (ff_sample_20) | 9.6 |
| lockhalfstep | bias | 2 | 0.0 (ff) | 0.0 |
| lockhalfstep | circuit_replica_switch (fault) | 1 | 2.5 (run) | 2.5 |
| lockhalfstep | divider | 9 | 3.4 (ff) | 26.2 |
| lockhalfstep | flow | 1 | 4.1 (flow) | 4.1 |
| lockhalfstep | jitter | 1 | 3.5 (tt) | 3.5 |
| lockhalfstep | logic | 1 | 0.6 (tt) | 0.6 |
| lockhalfstep | logic_gray_decode (fault) | 1 | 0.9 (run) | 0.9 |
| lockhalfstep | loop | 3 | 17.4 (tt) | 47.4 |
| lockhalfstep | model | 3 | 4.9 (ff) | 11.2 |
| lockhalfstep | model_short_resistor (fault) | 1 | 11.5 (run) | 11.5 |
| lockhalfstep | phases | 33 | 1.1 (tt_sample_12) | 21.0 |
| lockhalfstep | preset | 9 | 0.5 (ss) | 4.1 |
| lockhalfstep | pump | 23 | 0.8 (ff) | 17.7 |
| lockhalfstep | ring | 9 | 1.6 (ff) | 12.6 |
| other | other | 2 | 1.2 (/work/ci/lockhalfstep) | 1.2 |
| all | | | | 174.2 |

The machine was faster than in the run at 3a77bc9 below. Benches whose work is the same in both
took 21 to 26 % less here (halfstep 9.6 against 12.2, the flow 4.1 against 5.5, jitter 3.5 against
4.5). The pump bench's four reference pulses took its total from 29.4 to 17.7, 40 % less, so
the bench's own cut is about 22 % beyond the machine's speed. The loop and ring benches took 25 % less, about what the
machine's speed gives. The same work on a day as slow as the one at 3a77bc9 would take near 220
CPU-minutes, so the margin under 200 depends on the machine's speed, and the loop, divider, model
and phases benches (112 of the 174) are where more must come off.

The clean-clone run of `.ci/run` at 3a77bc9 on 8 cores took 37.1 minutes and 222.3 CPU-minutes
(user 13183 s and system 158 s of every child, from `/usr/bin/time -v`), over the 200 that CI may
take. For its first ten minutes a sampler left running from the run before wrote the same record
and the run's own sampler stopped; that record's processes that started before this run were
dropped by their start time, and the rest was merged with a second sampler's record from the
tenth minute on. `table.py` gives 218.7 CPU-minutes from the merged record. No run is over 25
CPU-minutes; the largest is the loop bench at ff, 23.3 (its own count 23.08).

| Configuration | Bench | Runs | Largest run (CPU-minutes) | Total (CPU-minutes) |
|---|---|---|---|---|
| halfstep | halfstep | 60 | 0.3 (tt_sample_6) | 12.2 |
| lockhalfstep | bias | 2 | 0.0 (tt) | 0.0 |
| lockhalfstep | circuit_replica_switch (fault) | 1 | 3.6 (run) | 3.6 |
| lockhalfstep | divider | 9 | 3.7 (ff) | 29.1 |
| lockhalfstep | flow | 1 | 5.5 (flow) | 5.5 |
| lockhalfstep | jitter | 1 | 4.5 (tt) | 4.5 |
| lockhalfstep | logic | 1 | 0.9 (tt) | 0.9 |
| lockhalfstep | logic_gray_decode (fault) | 1 | 1.1 (run) | 1.1 |
| lockhalfstep | loop | 3 | 23.3 (ff) | 62.9 |
| lockhalfstep | model | 3 | 5.6 (ff) | 13.1 |
| lockhalfstep | model_short_resistor (fault) | 1 | 11.9 (run) | 11.9 |
| lockhalfstep | phases | 33 | 1.0 (tt_sample_21) | 22.5 |
| lockhalfstep | preset | 9 | 0.5 (ff) | 3.9 |
| lockhalfstep | pump | 23 | 1.4 (tt_sample_1) | 29.4 |
| lockhalfstep | ring | 9 | 2.3 (ff) | 16.7 |
| other | other | 2 | 1.3 (/work/ci/lockhalfstep) | 1.4 |
| all | | | | 218.7 |

This machine's speed moves between runs. Benches whose work is the same in the two runs below
took 17 to 31 % more in this one (halfstep 12.2 against 9.3, the flow 5.5 against 4.7, jitter
4.5 against 3.9), and a copy of the pump deck took 74 CPU-seconds alone after this run and 79 to
85 with eight copies side by side: running eight at once costs about a tenth more CPU, less than
the difference between the runs.

The clean-clone run at 380d14b took 32.9 minutes and 192.5 CPU-minutes (user 11401 s and system
147 s); `table.py` gives 189.2, with the sampler's own process in `other`. It is not a sign-off:
its phases bench bypassed still devices and gave no count at ff (`doc/failures.rst`), so that run
took about 0.5 CPU-minutes less there and ended SIGNOFF FAIL. Its divider bench ran the 400 MHz
codes at 50 steps a period and its loop bench held the ring 0.5 us for its drift.

| Configuration | Bench | Runs | Largest run (CPU-minutes) | Total (CPU-minutes) |
|---|---|---|---|---|
| halfstep | halfstep | 60 | 0.2 (ff_sample_13) | 9.3 |
| lockhalfstep | bias | 1 | 0.0 (ss) | 0.0 |
| lockhalfstep | circuit_replica_switch (fault) | 1 | 3.4 (run) | 3.4 |
| lockhalfstep | divider | 9 | 3.6 (ff) | 30.4 |
| lockhalfstep | flow | 1 | 4.7 (flow) | 4.7 |
| lockhalfstep | jitter | 1 | 3.9 (tt) | 3.9 |
| lockhalfstep | logic | 1 | 0.8 (tt) | 0.8 |
| lockhalfstep | logic_gray_decode (fault) | 1 | 1.0 (run) | 1.0 |
| lockhalfstep | loop | 3 | 19.9 (ff) | 54.7 |
| lockhalfstep | model | 3 | 4.8 (ff) | 11.3 |
| lockhalfstep | model_short_resistor (fault) | 1 | 11.7 (run) | 11.7 |
| lockhalfstep | phases | 33 | 0.6 (tt_sample_28) | 14.3 |
| lockhalfstep | preset | 9 | 0.5 (ss_temp_125_vdd_1.71) | 3.8 |
| lockhalfstep | pump | 23 | 1.2 (tt) | 23.8 |
| lockhalfstep | ring | 9 | 2.0 (ff) | 14.8 |
| other | other | 2 | 1.4 (/work/ci/lockhalfstep) | 1.5 |
| all | | | | 189.2 |

The clean-clone run at 5de811d took 37.7 minutes and 224.6 CPU-minutes (user 13329 s and system
149 s; `table.py` 221.6): halfstep 10.2, divider 41.6, loop 59.8, phases 21.3, pump 24.6, ring
19.2, model 12.8 and its fault 12.5, jitter 4.0, flow 4.7, preset 4.1, circuit_replica_switch
3.7, logic and its fault 1.7. Since then the divider bench runs its pulse-driven codes with no
ring in the deck, the loop bench simulates only the band counts its search takes, the ring
bench's step grows with the band's code, the pump bench steps at 100 ps and the model's drift
run ends at 500 ns. The run at 73f25e3, before the bench repairs of the review, took 144.7.
