# CPU of a sign-off run by bench

`sampler.py` reads /proc once a second while a run goes and keeps, for every simulator, flow and
Python process working below the run's folder, its command, working folder and CPU seconds.
`table.py` sums that record by run folder and bench. A process's last second before it ends is
missed, so each figure is low by up to a second a process.

    python3 studies/ci_cpu/sampler.py build/cpu.json --under $PWD &
    make test
    python3 studies/ci_cpu/table.py build/cpu.json

## Latest run

The clean-clone run of `.ci/run` at 02152a0 on 8 cores took 27.3 minutes and 150.0 CPU-minutes
(user 8916 s and system 84 s of every child, from `/usr/bin/time -v`). The sampler's record of that
run, summed by `table.py`, gives 147.2 of them; the rest is pytest's and the benches' own Python
outside the tools it samples, the set-up and the processes' last seconds.

| Configuration | Bench | Runs | Largest run (CPU-minutes) | Total (CPU-minutes) |
|---|---|---|---|---|
| halfstep | halfstep | 60 | 0.2 (tt_sample_8) | 7.7 |
| lockhalfstep | bias | 2 | 0.0 (ff) | 0.0 |
| lockhalfstep | circuit_replica_switch (fault) | 1 | 0.8 (run) | 0.8 |
| lockhalfstep | divider | 9 | 3.6 (ff) | 29.1 |
| lockhalfstep | flow | 1 | 3.8 (flow) | 3.8 |
| lockhalfstep | jitter | 1 | 3.5 (tt) | 3.5 |
| lockhalfstep | logic | 1 | 0.6 (tt) | 0.6 |
| lockhalfstep | logic_gray_decode (fault) | 1 | 0.8 (run) | 0.8 |
| lockhalfstep | loop | 3 | 18.7 (ff) | 51.2 |
| lockhalfstep | model | 3 | 4.2 (ff) | 9.4 |
| lockhalfstep | model_short_resistor (fault) | 1 | 9.7 (run) | 9.7 |
| lockhalfstep | phases | 33 | 0.2 (ff) | 6.0 |
| lockhalfstep | pump | 23 | 0.3 (tt_sample_19) | 6.7 |
| lockhalfstep | ring | 9 | 1.9 (ff) | 16.9 |
| other | pytest and set-up | 2 | 1.0 (the project root) | 1.0 |
| all | | | | 147.2 |

A fault's runs share one folder, so its row counts them as one. The flow bench's own count of
its children is 4.35 CPU-minutes, and the loop bench's own count is 18.61, 14.01 and 18.38 at
tt, ss and ff. No run is over 25 CPU-minutes; the largest is the loop bench at ff.
