# halfstep sign-off: the drawn 1/1.5 cell alone, judged on its extracted netlist
include = "signoff/halfstep.limits.toml"

[spice]
options = "method=trap"

# built by `make layout` from layout/halfstep.py
[[cell]]
name = "halfstep"
schematic = "circuits/halfstep.spice"
layout = "build/layout/halfstep.gds"
ports = "vdd vss ckp ckn modin half rst out"
parasitics = "c"

# the cell between two phase-buffer taps and the first 2/3 cell, at 775 MHz
[[bench]]
name = "halfstep"
deck = "benches/halfstep.sp"
post = "python3 benches/halfstep_post.py"
cell = ["halfstep"]
minutes = 5

# a gate strapped to the wrong clock in the layout script
[[fault]]
patch = "faults/layout_switch_clock.patch"
build = "make layout"
fails = "lvs"
