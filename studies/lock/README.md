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

Each 3 us run takes about 40 CPU minutes. The options reach the script through
LOCKHALFSTEP_LOOP_OPTIONS because signoff starts the bench as a fixed command.

## Runs that gave no record

| Command | Commit | Outcome |
|---|---|---|
| `make lock` | 5154569 (the circuits of the CI run at 460749e) | no figure: signoff stopped the bench at its 60-minute time-out (`minutes` in the loop stanza) at about 2 us of the 3 us run, after 41 CPU-minutes, with a CI run and two other simulations on the machine; `runs.md` still holds the tt row from 8612b5b |

`make lock-corners` was not run on the current circuits. A 3 us run needs a longer time-out
than the loop stanza's 60 minutes on a loaded machine.
