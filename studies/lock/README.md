# Transistor loop runs

The loop bench (`benches/loop.py`, row lock_typical and lock_corners) runs the whole loop on
transistors until its phase error has been steady for 0.5 us. The runs recorded here are the
longer forms of the same bench that CI does not make. `runs.md` is written by the bench with
`--record` and keeps the latest run of each corner, ratio and length with the commit it ran on.

| Command | Run |
|---|---|
| `make lock` | 3 us at tt, N = 15.5, 2 ns step |
| `make lock-corners` | the same at ss and ff, two runs at once |
| `LOCKHALFSTEP_LOOP_OPTIONS="--ratio 8 --record studies/lock/runs.md" signoff sim signoff/lockhalfstep.toml loop --corner tt -j 1` | N = 8 at tt, until steady |

Each 3 us run takes about 40 CPU minutes. The options reach the script through
LOCKHALFSTEP_LOOP_OPTIONS because signoff starts the bench as a fixed command.
