# Studies

Runs outside CI, each with its own note and its latest results. Every target builds the layout
and the virtual environment first, and names its commit in what it writes.

| Command | Study |
|---|---|
| `make lock-corners` | the whole transistor loop for 3 us at ss and ff (`lock/`, with `make lock` at tt) |
| `make short-run` | the loop bench at tt, ss and ff, at tt with N = 9.5 and at ss, -40 C, 1.71 V (`short_run/`) |
| `make crossings` | each block's shortest bench at the four crossings (`crossings/`) |
| `make search-study` | model bench runs at every corner, then the band search tables (`search/`) |
| `make cross-temperature` | the band search at one temperature end and the lock voltage at the other, every code (`search/`) |
| `make model-temperature` | the model bench at each process's other temperature end (`model_temperature/`) |
| `make iso-kick` | the isolation switch's kick on vctrl at entry to and wake from standby (`pump_switch/`) |
| `make operating-point` | the ring, pump, phases, model and loop benches at ff, again from a start from zero, and every operating point node by node (`operating_point/`) |
| `make preset-study` | vctrl from v_mid to v_hi with the band search's timing, at the locked corners and ss at -40 C (`preset/`) |
| `make start-order` | the ring after the logic's 6.4 us bias wait against a ring whose bias has settled (`start_order/`) |
| `make loop-tail` | the settling run's static error under its slow tail against the pump's (`loop_tail/`) |
| `make spur-mismatch` | the divider's period alternation over 20 samples, schematic and extracted, as a 25 MHz spur (`spur/`) |
| `make phase-noise` | the jitter bench at tt and its phase noise by source in `doc/phase_noise.png` |

The ring's drift after en (`ring_drift/`) and the divider's first edge on wake (`wake/`) give
their commands in their notes. `ring_range/table.md` is written by its script from a sign-off
run's ring bench, and `ci_cpu/` measures a sign-off run's CPU by bench.
