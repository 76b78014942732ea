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
```

## Design

The loop is a type-II charge-pump loop with a second-order passive filter (R 8.1 kOhm in series
with C1 73.5 pF, C2 2.6 pF across both, in res_high_po and cap_mim_m3_1). The pump sets
Icp = 35 uA from the bias, and the ring's V-to-I turns the control voltage into the ring's rail
current over the control window, 0.30 to 0.64 of vdd. The band search picks the fastest band that
is not too fast at the bottom of the window, so the target lies inside the chosen band.

| Block | File | Notes |
|---|---|---|
| bias | `circuits/bias.spice` | beta multiplier with start-up; its output is the sum of the multiplier's current and a share that falls with temperature, so it stays within about 2 % over -40 to 125 C at each process (`studies/bias_temperature.sp`, schematic, nominal resistors); both outputs (10 uA to the pump, 10 uA to the ring) come from that one current |
| pfd | `circuits/pfd.spice` | tristate PFD of two transistor-level flip-flops, reset by a NAND through an even delay chain |
| chargepump | `circuits/chargepump.spice` | current steering, dump node held at the output by an amplifier, replica branch for equal up and down currents, tri-state with en = 0 |
| loopfilter | `circuits/loopfilter.spice` | R, C1, C2, preset switches to 0.30, 0.47 and 0.64 of vdd, isolation T-switch whose middle node follows vctrl in standby |
| ring | `circuits/ring.spice` | four pseudo-differential stages, a regulated V-to-I with NMOS and PMOS input pairs, a fixed source whose gate is filtered near 80 kHz and follows the bias while the ring is stopped, a 3-bit MIM bank on every node; en = 0 holds stage 0 differentially |
| phasebuf | `circuits/phasebuf.spice` | restores full swing from the ring's rail, drives 50 fF, and a tap output feeds the divider (0 and 180 deg) or an equal dummy load |
| halfstep | `circuits/halfstep.spice` | the dual-edge 1/1.5 cell, with one latch set on each input edge (nfet_01v8_lvt in its clock path) |
| div23 | `circuits/div23.spice` | 2/3 cell of static CMOS latches, three in the chain |
| strobe | `circuits/strobe.spice` | retimes the first 2/3 cell's modout on both input edges and synchronises run into the chain's reset |

The divider ratio is N = 8 + 4 p2 + 2 p1 + p0 + 0.5 half. The 1/1.5 cell follows "A Dual-Mode
Truly Modular Programmable Fractional Divider Based on a 1/1.5 Divider Cell" (Section II-A), with
six latches in place of four, because with four a late modout can be caught by one latch pair and
missed by the other. Phase k of the eight outputs (k times 45 deg) comes from ring node n0p, n1n,
n2p, n3n, n0n, n1p, n2n, n3p for k = 0 to 7, and the divider is clocked from the taps of phases 0
and 4.

Two first-cut choices differ from the plan. The ring's fixed source carries about a quarter of
the ring current at mid-window rather than 60 %, because a larger V-to-I share was needed for the
band span and for the top of band 0 at ss, -40 C. The ring's devices are at minimum length,
because the pfet threshold rises steeply with length and the ring ran too slow at 0.3 um.

## Results

Every figure below is from the schematic (no layout exists yet) and was printed by the named
bench through `signoff sim signoff/lockhalfstep.toml BENCH --corner CORNER`; `make test` runs the
same benches through `signoff run`, and a clean-clone run of it gave the same loop figures and
ended SIGNOFF OPEN (18 of 35 rows met, the rest in `signoff/pending`) after 88 minutes on 8 cores. The loop model is not built yet, so no figure here comes from
it.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Lowest frequency of the slowest band (range_low) | at most 400 MHz | 264.8 | 213.6 | 338.5 | ring |
| Highest frequency of the fastest band (range_high) | at least 775 MHz | 1005 | 821.6 | 1257 | ring |
| Least overlap of adjacent bands (band_overlap) | at least 10 % | 70.0 | 60.7 | 77.5 | ring |
| Ring start from en, no initial condition (ring_start) | at most 20 ns | 5.5 | 6.7 | 4.1 | ring |
| Wrong divider periods, 16 codes at 400 and 775 MHz and at the ring's fastest setting (divider_ratios) | 0 | 0 | 0 | 0 | divider |
| Bias settling after a supply ramp (bias_startup) | at most 5 us | 0.09 | 0.09 | 0.06 | bias |
| Static phase error over the window (static_phase_error) | at most 100 ps | 30.9 | 38.3 | 26.8 | pump |
| Static phase error, worst of 20 mismatch samples | at most 100 ps | 52.5 | | | pump |
| Phase spacing error at 775 MHz (phase_spacing) | at most 2 % | 0.065 | 0.091 | 0.123 | phases |
| Phase spacing error, worst of 30 mismatch samples | at most 2 % | 1.06 | 1.14 | 1.11 | phases |
| Transistor loop locked at N = 15.5 from a 2 ns step (lock_typical, lock_corners) | 1 | 1 | 1 | 1 | loop |
| Analog power at 775 MHz with eight 50 fF loads (power) | at most 8.5 mW | 4.53 | | | loop |

The ring, range and overlap rows also hold at -40 and 125 C at 1.71 V at each corner (the
crossings rows); their worst figures are 166.9 MHz, 815.1 MHz (band 0 at ss, -40 C) and 60.7 %.
The divider counts right at the crossings too.

The loop bench measures the ring's bands at the corner, picks the fastest band that is not too
fast at v_lo, presets that band and the control voltage interpolated from the band's curve,
places the reference 2 ns ahead of a divider edge, closes the loop and runs 3 us with a time step
of at most a fiftieth of a cycle. Its figures at tt were locked = 1, worst phase error over the last 0.5 us 83.1 ps,
output 775.04 MHz, settling under 100 ps from 2.07 us, 92.9 time steps a cycle and 41.5 CPU minutes
for the 3 us run (51.5 for the whole bench). At ss they were locked = 1, 6.9 ps, settling from 1.25
us, 77.3 steps a cycle and 35.4 CPU minutes. A first ff run did not finish within the 60 minutes it
then had on a loaded machine, so the bench's time limit is now 90 minutes. In the sign-off run of `make test` the ff corner
read locked = 1, 97.94 ps, settling from 2.41 us, 111.7 steps a cycle and
47.41 CPU minutes for the 3 us run (59.7 for the whole bench). The ff margin is thin: the worst
phase error sits 2 ps under the limit, for the same reason as at tt (the preset voltage comes
from a four-point band curve, so C1 is still charging at the end of the run).

Two runs check that the lock figure can fail. With band 3 preset in place of the searched band 0,
the loop railed the control at the top of the window, ran at 733 MHz and counted 24 divider edges
against 26 reference edges, so locked = 0. With the divider set to N = 15 while the lock decision
still asks for 775 MHz, the phase error settled to 50 ps but the output ran at 750.0 MHz, so
locked = 0. Both ran at tt with `python3 benches/loop.py --band 3` and
`python3 benches/loop.py --ratio 15 --target-ratio 15.5`, outside signoff but on the netlists and
header that signoff wrote for the tt loop run.

![Tuning curves at tt](doc/tuning_curves.png)

![Lock transient at tt](doc/lock_transient.png)

## Commands

| Command | What it does |
|---|---|
| `make lock` | runs the transistor loop at the typical corner for 3 us and records it in `studies/lock/runs.md` |
| `make test` | what CI runs: pytest, then `signoff run` on each configuration in `signoff/` |
| `make lock-corners` | the same 3 us loop at ss and ff |
| `make model` | the model bench at tt |
| `make logic` | the cocotb bench of the control logic and its reset test |
| `make crossings` | each block's shortest bench at the four crossings, then `studies/crossings/table.md` |
| `make search-study` | model bench runs at every corner, then the band search tables in `studies/search/` |

`make sizing` regenerates the gm/ID and delay tables in `sizing/tables/`, and
`make behavioural` runs the loop on ideal stand-ins. `.ci/run` installs what is missing and
calls `make test`.

## Tools

| Tool | Use |
|---|---|
| ngspice (45) | every bench; one thread a run |
| SKY130 (`$PDK_ROOT/sky130A`) | device models, `libs.tech/combined` |
| Icarus Verilog | the logic's cocotb bench and reset test |
| Yosys with `read_slang` | a synthesis check of the logic, by hand |
| Python 3.10 or newer | bench scripts, the model, measurements and tests; `make` builds `.venv` with numpy, scipy, control, matplotlib, pytest and cocotb from `requirements.txt` |
| `signoff` | the project's sign-off, a tool that the project needs and does not install. It runs the benches at the typical, slow and fast corners and at the crossings and holds every figure to the locked rows. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`. |

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one leaf block a file, hand-written SPICE; `divider.spice` and `pll.spice` are levels |
| `benches/` | ngspice decks, their post scripts, the loop, model and logic benches |
| `lockhalfstep/` | measurement and bench code in Python |
| `model/` | the sampled loop model, its block decks, and the band search and lock rules (`rules.py`) |
| `rtl/` | the control logic in SystemVerilog |
| `faults/` | planted faults, each a patch that the sign-off applies to a copy |
| `sizing/` | gm/ID and delay tables and the sweep that writes them |
| `studies/` | runs outside CI: ring drift, lock runs, wake alignment, band search, crossings |
| `signoff/` | the sign-off configuration, the locked rows and the pending list |
| `doc/` | design review, failures met on the way, plots |
| `tests/` | pytest and the cocotb bench (`tests/cocotb/`); `tests/cases/` holds inputs written here |

## Pending

Everything that is not met or not built yet is listed in `signoff/pending`, which CI prints after
the sign-off. In short: the transistor loop at ss does not settle within
the 25 CPU-minutes a CI run may take (it locks in the 3 us run outside CI), the ring's bank-node
drift at ss, the wake alignment figure at ff, the pump's mismatch at the top of the window at
ss and -40 C, the jitter estimate, the OpenROAD flow and its rows, the drawn 1/1.5 cell with its
layout fault, the second circuit fault, the datasheet, and the model's part of two of the plan's
later cases (start-up order from bias_en, and bandwidth at every temperature and process from the
model bench itself).
