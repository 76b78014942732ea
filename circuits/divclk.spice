* divclk: the control logic's div_clk input and the route to it, the load on the divider output
.subckt divclk vdd vss div

* route from the strobe to the logic's div_clk pin
* The logic (154 um square in the flow) sits beside the divider with its div_clk pin (west edge)
* facing the strobe, about 100 um of met3 away, at 0.215 fF/um (the flow's clock layer).
Cw_route div vss 21.5f $ est. wire

* the logic's own div_clk net from its pin to the clock root, from the flow's routed SPEF
Cw_net div vss 11.3f $ est. wire

* clock root, sky130_fd_sc_hd__clkbuf_4 (the only cell on div_clk in the routed netlist)
XMPA a div vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the kit cell
XMNA a div vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPX x a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four fingers of 1 um
XMNX x a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ four fingers of 0.42 um
Cw_root x vss 8.4f $ clknet_0 (4.2 fF in the SPEF) and two clkbuf_4 inputs
Cw_a a vss 0.5f $ est. wire
.ends divclk
