# small halfstep limits for the datasheet tests
kind = "analog"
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
name = "edge_skew"
figure = "halfstep.skew_ps"
cell = "halfstep"
max = 30
unit = "ps"
samples = 2
corners = ["tt", "ss"]
about = "skew between the two edge paths"
