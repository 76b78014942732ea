# CPU of a sign-off run by bench

`sampler.py` reads /proc once a second while a run goes and keeps, for every simulator, flow and
Python process working below the run's folder, its command, working folder and CPU seconds.
`table.py` sums that record by run folder and bench. A process's last second before it ends is
missed, so each figure is low by up to a second a process.

    python3 studies/ci_cpu/sampler.py build/cpu.json --under $PWD &
    make test
    python3 studies/ci_cpu/table.py build/cpu.json
