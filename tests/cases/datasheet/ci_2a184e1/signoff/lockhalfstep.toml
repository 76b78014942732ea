# lockhalfstep sign-off: the locked rows, our cells and the benches that hold them
include = "signoff/lockhalfstep.limits.toml"

[spice]
options = "method=trap"

# Leaf blocks. divider.spice and pll.spice are levels that the decks include.
[[cell]]
name = "bias"
schematic = "circuits/bias.spice"
bench = "bias"
reason = "a bias generator with no logic function; its start-up row stands in"

[[cell]]
name = "pfd"
schematic = "circuits/pfd.spice"
bench = "pump"
reason = "judged with the pump on static phase error and up/down overlap"

[[cell]]
name = "chargepump"
schematic = "circuits/chargepump.spice"
bench = "pump"
reason = "an analog current source with no logic function"

[[cell]]
name = "loopfilter"
schematic = "circuits/loopfilter.spice"
bench = "pump"
reason = "a passive filter with preset and isolation switches, no logic function"

[[cell]]
name = "ring"
schematic = "circuits/ring.spice"
bench = "ring"
reason = "an oscillator with no logic function; its range, overlap and start rows stand in"

[[cell]]
name = "phasebuf"
schematic = "circuits/phasebuf.spice"
bench = "phases"
reason = "a level-restoring buffer judged on phase spacing with its loads"

[[cell]]
name = "halfstep"
schematic = "circuits/halfstep.spice"
# built by `make layout` from layout/halfstep.py; the benches simulate its extracted netlist
layout = "build/layout/halfstep.gds"
ports = "vdd vss ckp ckn modin half rst out"
parasitics = "c"
bench = "divider"
reason = "a dual-edge divider cell judged by counting output periods over every code"

[[cell]]
name = "div23"
schematic = "circuits/div23.spice"
bench = "divider"
reason = "a divider cell judged by counting output periods over every code"

[[cell]]
name = "strobe"
schematic = "circuits/strobe.spice"
bench = "divider"
reason = "the divider's retiming strobe, judged by counting output periods over every code"

# Benches
[[bench]]
name = "bias"
deck = "benches/bias.sp"
cell = ["bias"]

[[bench]]
name = "ring"
deck = "benches/ring.sp"
post = "python3 benches/ring_post.py"
cell = ["ring"]
minutes = 20

[[bench]]
name = "divider"
deck = "benches/divider.sp"
post = "python3 benches/divider_post.py"
cell = ["halfstep", "div23", "strobe"]
# about 3 CPU minutes a run on busy cores; the nine runs of a sign-off took 26.7
minutes = 10

[[bench]]
name = "pump"
deck = "benches/pump.sp"
post = "python3 benches/pump_post.py"
cell = ["pfd", "chargepump", "loopfilter"]
minutes = 10

[[bench]]
name = "phases"
deck = "benches/phases.sp"
post = "python3 benches/phases_post.py"
cell = ["ring", "phasebuf"]
minutes = 10

[[bench]]
name = "loop"
command = "python3 benches/loop.py"
cell = ["bias", "pfd", "chargepump", "loopfilter", "ring", "phasebuf", "halfstep", "div23", "strobe"]
# two-run form at every corner: 13.4, 11.4 and 14.7 CPU minutes at tt, ss and ff in the
# clean-clone CI run at ed67f6d; make lock runs the whole transistor loop for 3 us through
# studies/lock/lock.toml, whose time-out is longer
minutes = 60

# the loop on ideal stand-ins, for bring-up; the loop bench's settling run keeps the transistor
# PFD, pump, filter and bias
[[bench]]
name = "behavioural"
deck = "benches/loop_behavioural.sp"
post = "python3 benches/loop_behavioural_post.py"

# control logic: cocotb tests around the loop stand-in and the Icarus reset test
[[bench]]
name = "logic"
command = "python3 benches/logic.py"
no_corners = "the RTL runs in Icarus around a behavioural loop that carries the band curves of all three corners; no transistor corner bears on it"

[[fault]]
name = "logic_gray_decode"
patch = "faults/logic_gray_decode.patch"
fails = "spec:logic_failures"

[[bench]]
name = "model"
command = "python3 benches/model.py"
cell = ["bias", "pfd", "chargepump", "loopfilter", "ring", "phasebuf", "halfstep", "div23", "strobe"]
minutes = 15

[[fault]]
name = "model_short_resistor"
patch = "faults/model_short_resistor.patch"
fails = "spec:peaking"
