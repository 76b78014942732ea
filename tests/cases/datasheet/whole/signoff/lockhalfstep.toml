# small lockhalfstep configuration for the datasheet tests
include = "signoff/lockhalfstep.limits.toml"

[[cell]]
name = "pfd"
schematic = "circuits/pfd.spice"

[[cell]]
name = "ring"
schematic = "circuits/ring.spice"

[[cell]]
name = "halfstep"
schematic = "circuits/halfstep.spice"
layout = "build/layout/halfstep.gds"

[[bench]]
name = "ring"
deck = "benches/ring.sp"
cell = ["ring"]

[[bench]]
name = "pump"
deck = "benches/pump.sp"
cell = ["pfd"]

[[bench]]
name = "loop"
command = "python3 benches/loop.py"
cell = ["pfd", "ring", "halfstep"]

[[bench]]
name = "model"
command = "python3 benches/model.py"
cell = ["pfd", "ring", "halfstep"]

[[bench]]
name = "logic"
command = "python3 benches/logic.py"
no_corners = "the RTL runs in Icarus"
