# Divider at rest

The stopped ring, its eight buffers with their loads and the divider, as `circuits/pll.spice`
connects them, with ring_en and div_run low and the divider on its own supply so that its current
can be read. The 1/1.5 cell is its extracted netlist, taken from a divider bench run of the same
corner, which also gives the corner's models, temperature and supply:

```
signoff sim signoff/lockhalfstep.toml divider --corner tt --out build/div_tt
python3 studies/rest_state/rest_state.py build/div_tt/spec/divider/tt build/rest_tt --start
```

Three operating points are taken: plain (ngspice's own, which falls back on gmin stepping), the end
of a 20 us transient from zero with the supplies on (`optran`), and Newton's method started from
that end state with a `.nodeset` of every node. The table gives the taps, the local clocks and
latch nodes of the strobe and the 1/1.5 cell, and both supply currents. The largest node
difference between the plain point and Newton's is printed below it. `--circuits FOLDER` takes the
netlists from another folder (an older commit's, for example). `--start` adds a 20 ns run in
which ring_en rises at 2 ns while the divider stays held, and prints the first tap crossings.
`--kick NODE` holds NODE 10 mV either side of its plain value for the operating point, releases it
for 20 ns and prints where it ends and the divider's current, which tells a latch's balance point
from a state it can rest in.

The figures and what they showed are in "Divider at rest" among the attempts records.
