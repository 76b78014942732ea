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
| `LOCKHALFSTEP_LOOP_OPTIONS="--ratio 8 --form whole --full-us 3 --record studies/lock/runs.md" signoff sim studies/lock/lock.toml loop --corner tt --out build/lock/n8_3us_tt` | N = 8 at tt, 3 us (ff the same with `--corner ff --out build/lock/n8_3us_ff`) |
| the same without `--full-us 3` | N = 8 until steady plus 0.5 us, which ends inside the slow tail (`doc/failures.rst`) |

A 3 us run took about 40 CPU minutes before the bank keepers, 47 to 65 with them (ngspice,
runs at b774fc5, schematic), 60 at 3a77bc9 (tt, 62 for the bench), and 71 to 103 with the
extracted ring at 3d60ae6 (76 to 110 for the bench; N = 8, 55 and 86). The options reach the
script through LOCKHALFSTEP_LOOP_OPTIONS because signoff starts the bench as a fixed command.

## Latest runs

`make lock` and `make lock-corners` ran on 2026-12-25 in a tree at 3d60ae6 (the drawn ring,
extracted, in every block that uses it), and so did the N = 8 runs of 3 us at tt and ff (the third command above). All five
locked:

| Corner | N | Band | Lock voltage (V) | Worst error, last 0.5 us (ps) | Mean error (ps) | Static error under the tail (ps) | Output (MHz) | CPU-minutes (bench) |
|---|---|---|---|---|---|---|---|---|
| tt | 15.5 | 0 | 0.7401 | 16.04 | 7.24 | 16.30 to 16.78 | 774.9917 | 92.24 (98.03) |
| ss | 15.5 | 0 | 0.9339 | 24.27 | -20.06 | -14.60 to -10.94 | 774.9905 | 70.64 (75.69) |
| ff | 15.5 | 2 | 0.9294 | 7.93 | 5.93 | 6.70 to 6.75 | 774.9981 | 103.03 (109.77) |
| tt | 8 | 5 | 0.7617 | 28.87 | 14.49 | 12.62 to 23.69 | 400.0029 | 55.09 (59.59) |
| ff | 8 | 7 | 0.7201 | 32.0 | 25.43 | 34.43 to 36.25 | 399.9996 | 86.18 (91.97) |

The static error under the tail is `tail_fit.py` on each run's `phase_errors.txt`, fitted from
0.5 and from 0.8 us after the undershoot (`lockhalfstep/tail.py`); the time constants are 0.3 to
0.7 us, except 1.87 us in the later fit at N = 8, tt, whose errors wander by about 6 ps rms.

The N = 8 runs at tt, ss and ff that stop 0.5 us after settling (recorded before these, on the same
circuits) end with mean errors of -62.59, 22.18 and -46.62 ps and worst errors up to 93.63 ps (ff,
6.37 ps inside the lock criterion). The 3 us runs show that those figures are the slow tail: in
the 3 us runs' `phase_errors.txt` the error at tt is about -60 ps at 0.8 us and crosses zero near
1.3 us, and at ff it is about -54 ps at 1 us and crosses zero near 1.75 us. No 3 us run at N = 8
was made at ss.

The whole transistor loop reads more static error than the pump bench's static_phase_error
(7.68, 9.00 and 10.78 ps at tt, ss and ff in the CI run at 40baf2c) at tt and ss at N = 15.5
and at tt and ff at N = 8, so the bench does not bound the loop; the cause is not found yet
(pending finding static_phase_error_loop_gap). Every 3 us run locks with at least 68 ps to spare
over its last 0.5 us.

The bench of 3d60ae6 took its tree for one with changed circuits, because `studies/lock/runs.md`
and `studies/model_temperature/table.md` had changed there (`git describe --dirty`), and keyed
these five rows `uncommitted`, which marked the rows of the N = 8 runs of the same circuits as
earlier ones. `git status -- circuits layout` in that tree showed no change, so the rows were
written again through the bench's own `write_record` with the circuits commit that the bench now
gives (a tree changed only outside `circuits/` and `layout/` keeps its commit's circuits); their
`commit` column still reads `3d60ae6cfb32-dirty`.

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
