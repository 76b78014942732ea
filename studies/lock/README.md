# Transistor loop runs

CI's loop bench (`benches/loop.py`, rows lock_typical and lock_corners) runs the two-run form:
a settling run with a behavioural ring and divider, and a short transistor run. The runs
recorded here are the whole-transistor form of the same bench (`--form whole`), which CI does
not make. `runs.md` is written by the bench with
`--record` and keeps the latest run of each corner, ratio and length with the commit it ran on.

| Command | Run |
|---|---|
| `make lock` | 3 us at tt, N = 15.5, 2 ns step |
| `make lock-corners` | the same at ss and ff, two runs at once |
| `LOCKHALFSTEP_LOOP_OPTIONS="--ratio 8 --record studies/lock/runs.md" signoff sim signoff/lockhalfstep.toml loop --corner tt -j 1` | N = 8 at tt, until steady |

A 3 us run took about 40 CPU minutes before the bank keepers. The options reach the script through
LOCKHALFSTEP_LOOP_OPTIONS because signoff starts the bench as a fixed command.

## Runs that gave no record

| Command | Commit | Outcome |
|---|---|---|
| `make lock` | 5154569 (the circuits of the CI run at 460749e) | no figure: signoff stopped the bench at its 60-minute time-out (`minutes` in the loop stanza). The transient's own stop time was the CI cycle limit (2.03 us at tt) while the run resumed it up to 3 us, so past 2.03 us the bench went round without end; fixed at b774fc5 (`doc/failures.rst`) |
| `make lock`, `make lock-corners` | 2120697 (the circuits of the CI run at 0a9fead) | no figure, the same fault: the three runs stopped advancing at 2.03, 2.13 and 1.41 us (the cycle limits at tt, ss and ff) and were ended after about 46 CPU-minutes each |

`make lock` and `make lock-corners` run through `lock.toml`, the sign-off's cells and loop bench
with a 180-minute time-out, since a 3 us run on the current circuits takes 60 to 90 CPU-minutes.
