# small lockhalfstep limits for the datasheet tests
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 125

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 8.5
unit = "mW"
corners = ["tt"]
reason = "the specification gives power at the typical corner"
about = "analog loop at 775 MHz"

[[spec]]
name = "bandwidth"
figure = "model.bandwidth_mhz"
min = 1.2
max = 3.5
unit = "MHz"
about = "closed-loop bandwidth (model)"

[[spec]]
name = "spur_half_ref"
figure = "model.spur_25mhz_dbc"
max = -35
unit = "dBc"
about = "25 MHz spur (model)"

[[spec]]
name = "relock_stretch"
figure = "model.relock_us"
max = 1
unit = "us"
stretch = true
about = "relock within 1 us (model)"

[[spec]]
name = "range_low_crossings"
figure = "ring.fmin_mhz"
cell = "ring"
max = 400
unit = "MHz"
at = {temp = [-40, 125], vdd = 1.71}
about = "lowest frequency at the crossings (schematic)"

[[spec]]
name = "static_phase_error_mismatch"
figure = "pump.static_phase_error_ps"
max = 100
unit = "ps"
samples = 3
about = "static phase error with mismatch (schematic)"

[[spec]]
name = "random_jitter"
figure = "jitter.rj_ps"
max = 15
unit = "ps"
corners = ["tt"]
reason = "the specification gives random jitter at the typical corner"
about = "integrated random jitter, an estimate"

[[spec]]
name = "logic_failures"
figure = "logic.failures"
max = 0
unit = "tests"
corners = ["tt"]
reason = "the logic bench simulates no transistor corner"

[[spec]]
name = "logic_power"
figure = "flow.power_mw"
max = 0.5
unit = "mW"
corners = ["tt"]
reason = "the flow reports power at its typical corner"
about = "logic power at 50 MHz"
