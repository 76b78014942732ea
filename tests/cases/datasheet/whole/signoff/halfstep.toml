# small halfstep configuration for the datasheet tests
include = "signoff/halfstep.limits.toml"

[[cell]]
name = "halfstep"
schematic = "circuits/halfstep.spice"
layout = "build/layout/halfstep.gds"

[[bench]]
name = "halfstep"
deck = "benches/halfstep.sp"
cell = ["halfstep"]
