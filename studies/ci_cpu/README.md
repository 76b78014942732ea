# CPU of a sign-off run by bench

`sampler.py` reads /proc once a second while a run goes and keeps, for every simulator, flow and
Python process working below the run's folder, its command, working folder and CPU seconds.
`table.py` sums that record by run folder and bench. A process's last second before it ends is
missed, so each figure is low by up to a second a process.

    python3 studies/ci_cpu/sampler.py build/cpu.json --under $PWD &
    make test
    python3 studies/ci_cpu/table.py build/cpu.json

## Latest run

The clean-clone run of `.ci/run` at 5de811d on 8 cores took 37.7 minutes and 224.6 CPU-minutes
(user 13329 s and system 149 s of every child, from `/usr/bin/time -v`), over the 200 that CI may
take. The sampler's record of that run, summed by `table.py`, gives 221.6 of them. Benches whose
work did not change since the run at 73f25e3 below took more on this machine (halfstep 10.2
against 7.0, flow 4.7 against 3.9), and the repaired pump, phases and loop benches and the new
preset bench add the rest. No run is over 25 CPU-minutes; the largest is the loop bench at tt,
22.7.

| Configuration | Bench | Runs | Largest run (CPU-minutes) | Total (CPU-minutes) |
|---|---|---|---|---|
| halfstep | halfstep | 60 | 0.3 (ff_sample_6) | 10.2 |
| lockhalfstep | bias | 1 | 0.0 (ss) | 0.0 |
| lockhalfstep | circuit_replica_switch (fault) | 1 | 3.7 (run) | 3.7 |
| lockhalfstep | divider | 9 | 5.2 (ff) | 41.6 |
| lockhalfstep | flow | 1 | 4.7 (flow) | 4.7 |
| lockhalfstep | jitter | 1 | 4.0 (tt) | 4.0 |
| lockhalfstep | logic | 1 | 0.7 (tt) | 0.7 |
| lockhalfstep | logic_gray_decode (fault) | 1 | 1.0 (run) | 1.0 |
| lockhalfstep | loop | 3 | 22.7 (tt) | 59.8 |
| lockhalfstep | model | 3 | 5.3 (ff) | 12.8 |
| lockhalfstep | model_short_resistor (fault) | 1 | 12.5 (run) | 12.5 |
| lockhalfstep | phases | 33 | 1.0 (tt_sample_24) | 21.3 |
| lockhalfstep | preset | 9 | 0.6 (ss_temp_-40_vdd_1.71) | 4.1 |
| lockhalfstep | pump | 23 | 1.2 (ff) | 24.6 |
| lockhalfstep | ring | 9 | 2.3 (tt_temp_-40_vdd_1.71) | 19.2 |
| other | other | 2 | 1.5 (the project root) | 1.5 |
| all | | | | 221.6 |

## Earlier run

The clean-clone run of `.ci/run` at 73f25e3 on 8 cores took 25.8 minutes and 144.7 CPU-minutes
(user 8594 s and system 87 s of every child, from `/usr/bin/time -v`). The sampler's record of that
run, summed by `table.py`, gives 141.9 of them; the rest is pytest's and the benches' own Python
outside the tools it samples, the set-up and the processes' last seconds.

| Configuration | Bench | Runs | Largest run (CPU-minutes) | Total (CPU-minutes) |
|---|---|---|---|---|
| halfstep | halfstep | 60 | 0.2 (ff_sample_15) | 7.0 |
| lockhalfstep | bias | 2 | 0.0 (ss) | 0.0 |
| lockhalfstep | circuit_replica_switch (fault) | 1 | 0.8 (run) | 0.8 |
| lockhalfstep | divider | 9 | 3.4 (ff) | 27.6 |
| lockhalfstep | flow | 1 | 3.9 (flow) | 3.9 |
| lockhalfstep | jitter | 1 | 3.5 (tt) | 3.5 |
| lockhalfstep | logic | 1 | 0.6 (tt) | 0.6 |
| lockhalfstep | logic_gray_decode (fault) | 1 | 0.8 (run) | 0.8 |
| lockhalfstep | loop | 3 | 17.8 (ff) | 48.6 |
| lockhalfstep | model | 3 | 4.1 (ff) | 9.3 |
| lockhalfstep | model_short_resistor (fault) | 1 | 9.0 (run) | 9.0 |
| lockhalfstep | phases | 33 | 0.3 (ff) | 6.3 |
| lockhalfstep | pump | 23 | 0.3 (ss) | 6.5 |
| lockhalfstep | ring | 9 | 2.0 (tt_temp_-40_vdd_1.71) | 17.0 |
| other | pytest and set-up | 2 | 1.0 (the project root) | 1.0 |
| all | | | | 141.9 |

A fault's runs share one folder, so its row counts them as one. The flow bench's own count of
its children is 4.40 CPU-minutes, and the loop bench's own count is 17.73, 13.33 and 17.40 at
tt, ss and ff. No run is over 25 CPU-minutes; the largest is the loop bench at ff.
