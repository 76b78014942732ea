# lockhalfstep

lockhalfstep is an eight-phase clock PLL for 400 to 775 MHz on SKY130. It is the shared receive
clock of a quad-lane serial receiver, in which each lane's CDR picks and interpolates between the
eight phases. A 50 MHz reference and a dual-edge half-step divider (a 1/1.5 cell ahead of three
2/3 cells, N = 8 to 15.5 in steps of 0.5) set the output in 25 MHz steps, so the loop compares
at 50 MHz and keeps twice the bandwidth that an integer loop with a 25 MHz reference could have.
Supply is 1.8 V +-5 %, -40 to 125 C.

```
 ref ──► PFD ──up/dn──► pump ──► filter ──vctrl──► V-to-I ──► ring (4 differential stages,
          ▲                       ▲ preset, iso                     3-bit bank)
          │                                                           │ 8 nodes
          │                                                           ▼
        div ◄── strobe ◄── modout of first 2/3 ◄── 2/3 ◄── 2/3 ◄── 1/1.5 ◄── taps 0 and 180 deg
                                                       phase buffers x8 ──► ph[7:0], 50 fF each
 bias (beta multiplier, flattened in temperature, with start-up) feeds pump and ring
 control logic (SystemVerilog, 50 MHz): start-up, band search, lock detect, APB registers, standby
```

Every block is hand-written SPICE on the kit's devices. The 1/1.5 cell and the ring are drawn by
gdstk scripts, and every bench that uses them simulates their extracted netlists. The other
blocks are simulated from their schematics with junction areas and estimated wire loads.

## Results

From the clean-clone runs of `.ci/run` at 40baf2c, 9a1e42a and fee8973 (started
2026-12-25T01:24Z, 04:17Z and 14:19Z, every configuration whole, the circuits of 3d60ae6; the three
gave the same figures): SIGNOFF PASS for halfstep and for ring, and SIGNOFF OPEN for lockhalfstep,
open only on the fractional mode's six rows, which stand on the pending list (`signoff/pending`).
Every row met before the ring was drawn is still met, with the extracted ring in every bench that
uses the ring. `doc/datasheet.rst` is generated from the run at fee8973 and gives every row with
its source. The release bars (`signoff run --release`) were last run at 02152a0, before the
presets, the PFD drive, the strobe's output buffer, the repaired pump, phases and loop benches and
the drawn ring, and passed with the pending list empty then; they were not run in this round. The
runs took 305.1, 290.8 and 269.0 CPU-minutes, over the 200 that CI may take, and the loop bench at
ff took 32.3, 31.3 and 28.8, over the 25 a run may take; both stand on the pending list as
ci_cpu_budget. Benches whose work did not change took 1.08 to 1.71 times as long in the run at
40baf2c as in the run at d277b4f, which took 177.3, and the extracted ring costs the benches that
simulate it about a third more. `studies/ci_cpu/README.md` gives the runs by bench.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| lock_corners | at least 1 | 1 | 1 | 1 | transistors, two-run form, extracted 1/1.5 cell and ring |
| model_agreement | at most 20 % | 6.89 | 3.81 | 3.98 | short transistor run (extracted 1/1.5 cell and ring, other blocks schematic) against the model |
| divider_ratios | at most 0 periods | 0 | 0 | 0 | schematic divider with the extracted 1/1.5 cell and ring |
| edge_skew | at most 30 ps | 9.956 | 13.62 | 5.802 | extracted 1/1.5 cell, worst of 20 mismatch samples |
| bandwidth | at least 1.2 and at most 3.5 MHz | 2.707 | 2.141 | 2.343 | model, block parameters from the corner |
| peaking | at most 2 dB | 0.934 | 0.899 | 1.270 | model |
| spur_half_ref | at most -35 dBc | -75.82 | -82.17 | -76.24 | model, with the extracted 1/1.5 cell and ring and the schematic strobe and taps; errs high (pending finding divider_alternation_wake_step) |
| spur_ref | at most -35 dBc | -81.65 | -82.27 | -85.70 | model, pump bench's ripple |
| relock | at most 2 us | 0.12 | 0.08 | 0.08 | model, divider released at the reference edge (stretch 1 us met) |
| range_low | at most 400 MHz | 268.8 | 217.6 | 337.0 | extracted ring |
| range_high | at least 775 MHz | 1037 | 851.1 | 1258 | extracted ring (843.4 at ss, -40 C, 1.71 V) |
| ring_range_high | at least 775 MHz | 1039 | 852.0 | 1263 | extracted ring alone, its own configuration (843.6 at ss, -40 C, 1.71 V) |
| band_overlap | at least 10 % | 70.51 | 60.76 | 77.37 | extracted ring |
| preset_settling | at most 30 mV | 0.286 | 4.129 | 3.044 | schematic filter, pump and bias (5.479 at ff, -40 C, 1.71 V) |
| static_phase_error | at most 100 ps | 7.679 | 8.995 | 10.78 | schematic PFD, pump and filter, driven by the schematic strobe |
| static_phase_error_mismatch | at most 100 ps | 39.14 |  |  | the same, worst of 20 mismatch samples |
| phase_spacing_mismatch | at most 2 % | 1.253 |  |  | PLL level with the extracted ring at its own lock point, worst of 30 mismatch samples |
| random_jitter | at most 15 ps | 9.464 |  |  | estimate (ISF, rail gain, .noise), extracted ring and schematic feed |
| power | at most 8.5 mW | 5.763 |  |  | short transistor run in lock (extracted 1/1.5 cell and ring, other blocks schematic), time average |
| logic_power | at most 0.5 mW | 0.4131 |  |  | routed logic, OpenSTA at tt_025C_1v80 |
| logic_failures | at most 0 tests | 0 |  |  | cocotb bench around the model, Icarus reset test |
| flow slack, setup / hold at slow and fast | at least 0 ns | 3.122 / 0.274 slow, 5.131 / 0.133 fast | | | stock OpenROAD flow, 5 % derate, 0 route and 0 antenna violations |

The loop's static phase error beside the pump bench's, in ps (the loop's mean error over its
last 0.5 us; the pump bench's largest offset over the control window, which is unsigned):

| | tt | ss | ff | Source |
|---|---|---|---|---|
| pump bench, static_phase_error | 7.68 | 9.00 | 10.78 | CI run at 40baf2c (the same at 3d60ae6), schematic PFD, pump and filter |
| loop bench settling run, mean error | -2.25 | -24.85 | -7.48 | CI run at 40baf2c (the same at 3d60ae6), transistor PFD, pump, filter and bias, behavioural ring and divider from the extracted ring's curves |
| whole transistor loop, mean error | 7.24 | -20.06 | 5.93 | `make lock` and `make lock-corners` at 3d60ae6, N = 15.5, 3 us, the extracted ring and 1/1.5 cell (`studies/lock/runs.md`) |
| whole transistor loop, static error under its slow tail | 16.30 to 16.78 | -14.60 to -10.94 | 6.70 to 6.75 | the same runs, `studies/lock/tail_fit.py` from 0.5 and 0.8 us after the undershoot |

The whole transistor loop on the drawn ring reads more than the pump bench at tt and ss, and
so does the settling run at ss; at N = 8 the 3 us run at tt ends at 14.49 ps. The pump bench
does not bound the loop there, and the cause is not found yet: the gap is on the pending list
as static_phase_error_loop_gap, with its figures.

Random jitter is an estimate from the ring's impulse sensitivity, its rail gain and `.noise`,
because ngspice has no periodic noise analysis (`doc/phase_noise.png`). The loop bench runs the
two-run form that the specification allows above 30 CPU-minutes a corner. Whole-transistor lock
runs of 3 us are in `studies/lock/`.

## Getting started

On a fresh machine with the SKY130 kit, OpenROAD-flow-scripts and `signoff` (they come with the
machine), two commands cover the work. Each installs what it uses (system packages through
`scripts/setup`, Python packages into `.venv` from `requirements.txt`).

| Command | What it does |
|---|---|
| `make lock` | the main job: the whole transistor loop at the typical corner, 3 us from a 2 ns phase error at N = 15.5, recorded in `studies/lock/runs.md` (98 CPU-minutes for the bench, 92 for its transient, in its last recorded run at 3d60ae6, with the extracted ring) |
| `make test` | what CI runs: pytest, then `signoff run` whole on each configuration in `signoff/`, written to `build/release/NAME`; then `signoff/pending` is printed |

After `make test`, `make datasheet` regenerates `doc/datasheet.rst` from `build/release`. The
generator refuses anything but one whole run of both configurations. One bench at one corner
runs as `signoff sim signoff/lockhalfstep.toml BENCH --corner tt --out build/NAME`, and the
studies outside CI have their own targets (`studies/README.md`).

`signoff` is the project's sign-off, a tool that the project needs and does not install. It runs
the benches at the typical, slow and fast corners and at the crossings, runs DRC, LVS and
extraction of the drawn cell, applies the planted faults in `faults/` to copies, and holds every
figure to the locked rows in `signoff/*.limits.toml`. Only a last line of `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which
also lists what is not built yet and what the studies found.

## Documents

| Document | Contents |
|---|---|
| `doc/datasheet.rst` | pins, registers, frequency plan, every row by corner with its source, jitter by source, standby and wake, power, area |
| `doc/design.rst` | the blocks, the logic and its flow, the loop model, and the pump, preset, divider, phases, loop and jitter benches |
| `doc/design_review.rst` | the plan's faults, their fixes and the runs that cover them |
| `doc/failures.rst` | design failures met on the way, with cause and fix |
| `doc/attempts/` | the recorded attempts on rows that were missed |
| `studies/` | runs outside CI, each with its note and latest results |

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | one leaf block a file; `divider.spice` and `pll.spice` are levels |
| `layout/` | the gdstk scripts of the 1/1.5 cell and the ring, and their pictures |
| `benches/` | ngspice decks and their post scripts, and the divider, loop, model, jitter and logic benches |
| `lockhalfstep/` | measurement and bench code, the model bench and its block decks (`blocks.py`, `modelbench.py`), and the ngspice session (`spice.py`) |
| `model/` | the sampled loop model (`loop.py`) and the band search and lock rules (`rules.py`), as equations alone |
| `rtl/` | the control logic |
| `flow/` | the OpenROAD flow's configuration, SDC and the flow bench |
| `faults/` | planted faults, each a patch that the sign-off applies to a copy |
| `sizing/` | gm/ID and delay tables and the sweep that writes them |
| `signoff/` | the sign-off configurations, the locked rows and the pending list |
| `tests/` | pytest and the cocotb bench (`tests/cocotb/`); `tests/cases/` holds inputs written here |
