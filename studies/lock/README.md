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

A 3 us run took about 40 CPU minutes before the bank keepers, 47 to 65 with them (ngspice,
runs at b774fc5, schematic), 64 at a7486e3 (tt, 71 for the bench) and 60 at 3a77bc9 (tt, 62 for
the bench). The options reach the
script through LOCKHALFSTEP_LOOP_OPTIONS because signoff starts
the bench as a fixed command.

## Latest runs

`make lock` at 3a77bc9 (schematic with the extracted 1/1.5 cell; circuits of 15f6f4b, and
nothing in `circuits/` or `layout/` changed after it) locks at tt, N = 15.5, in band 1 from a
preset of 0.9228 V: worst error over the last 0.5 us 6.38 ps, mean error -0.98 ps, output
774.9909 MHz, under 100 ps from 0.98 us, vctrl at the end 0.9231 V; 59.61 CPU-minutes for the
transient and 62.48 for the bench with its ring decks. Its record replaced that of a7486e3 on
the same circuits (5.22 ps worst, -1.04 ps mean), as the table keeps the latest run of each set.
The mean error of the whole transistor loop is far smaller than that of the sign-off's settling
run at the same corner (-16.49 ps in the clean-clone CI run at 3a77bc9), whose divider is
behavioural. The gap stands on the pending list as static_phase_error_loop_gap.

The ss and ff rows at N = 15.5 are of earlier circuits (`make lock-corners` at b774fc5, before
the presets, the PFD drive and the strobe buffer of R12, R14 and R17): they locked with worst
errors of 53.4 and 28.7 ps. `make lock-corners` on the current circuits was not run in this
round; the full set at three corners and both ratios comes with the drawn ring, whose extraction
moves every curve again. The N = 8 row is older still (8612b5b) and was not rerun.

## Calibrated at one temperature, locked at the other

`studies/search/cross_temperature.md` takes every code's band from the search at one temperature
end and its lock voltage from the same band at the other. The least margin is at tt for N = 10
searched at -40 C (band 2, 0.051 vdd at 125 C, where the search itself would pick band 3). That
point was run on schematic transistors at tt, 125 C, at 7f9672c, whose loop bench and circuits
are those of b774fc5. These runs are not recorded in `runs.md`, which keeps N = 15.5 and N = 8 at
the locked corners.

| Command | Outcome |
|---|---|
| `LOCKHALFSTEP_LOOP_OPTIONS="--ratio 10 --band 2 --form whole" signoff sim signoff/lockhalfstep.toml loop --corner tt --at temp=125` | locked: worst error over the last 0.5 us 92.75 ps, mean -72.2 ps, 499.96 MHz, 26 divider edges for 26 reference edges, stopped 0.5 us after settling (1.1 us), 11.1 CPU-minutes |
| the same with `--ratio 10 --band 2` (two-run form) | not locked: the settling run locked (67.3 ps, 499.98 MHz) and the short run counted 19 edges of each and corrected both offsets, but its output in lock read 499.42 MHz, 0.116 % low against 0.1 %. The short run starts from the lock voltage of the ring-only deck, so at this point the whole PLL's ring runs about 0.12 % slower than that deck's at the same voltage (at tt, N = 15.5 it ran 0.07 % faster, 775.54 MHz) |


## Runs that gave no record

| Command | Commit | Outcome |
|---|---|---|
| `make lock` | 5154569 (the circuits of the CI run at 460749e) | no figure: signoff stopped the bench at its 60-minute time-out (`minutes` in the loop stanza). The transient's own stop time was the CI cycle limit (2.03 us at tt) while the run resumed it up to 3 us, so past 2.03 us the bench went round without end; fixed at b774fc5 (`doc/failures.rst`) |
| `make lock`, `make lock-corners` | 2120697 (the circuits of the CI run at 0a9fead) | no figure, the same fault: the three runs stopped advancing at 2.03, 2.13 and 1.41 us (the cycle limits at tt, ss and ff) and were ended after about 46 CPU-minutes each |

`make lock` and `make lock-corners` run through `lock.toml`, the sign-off's cells and loop bench
with a 180-minute time-out, since a 3 us run on the current circuits takes 50 to 75 CPU-minutes
(bench, ring decks included).
