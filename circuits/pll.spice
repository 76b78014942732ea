* lockhalfstep analog loop, the level that benches include
* ph[k] lies at k*45 deg; the divider takes the 0 and 180 deg taps (n0p, n0n).
.subckt pll vdd vss ref bias_en ring_en band0 band1 band2 half p0 p1 p2 preset0 preset1 iso
+ cp_en div_run ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 div vctrl

* bias
xbias vdd vss bias_en ibp ibn bias

* phase detector, pump and filter
xpfd vdd vss ref div cp_en up upb dn dnb pfd
xcp vdd vss up upb dn dnb cp_en ibp cp chargepump
xfilter vdd vss cp vctrl preset0 preset1 iso loopfilter

* ring and its eight buffers
* The 180 deg tap is held high while the ring is stopped, which leaves the divider's local
* clocks complementary at rest instead of both high.
xvtoi vdd vss vctrl ring_en ibn vring vtoi
xring vdd vss vring band0 band1 band2 ring_en n0p n0n n1p n1n n2p n2n n3p n3n ring
xbuf0 vdd vss n0p ph0 tap0 phasebuf
xbuf1 vdd vss n1n ph1 tap1 phasebuf
xbuf2 vdd vss n2p ph2 tap2 phasebuf
xbuf3 vdd vss n3n ph3 tap3 phasebuf
xbuf4 vdd vss n0n ph4 tap4 ring_en phasebuf_held
xbuf5 vdd vss n1p ph5 tap5 phasebuf
xbuf6 vdd vss n2n ph6 tap6 phasebuf
xbuf7 vdd vss n3p ph7 tap7 phasebuf

* dummy tap loads
* Gate area equal to one divider clock input (1/1.5 cell and strobe on that tap:
* 2.42 um of NMOS and 4.84 um of PMOS gate at L = 0.15, the inverters that the
* two cells take their local clocks from), as MOS capacitors.
XMD1N vss tap1 vss vss sky130_fd_pr__nfet_01v8 w=2.42 l=0.15 ad=0.7 as=0.7 pd=5.42 ps=5.42
XMD1P vdd tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.84 l=0.15 ad=1.4 as=1.4 pd=10.3 ps=10.3
XMD2N vss tap2 vss vss sky130_fd_pr__nfet_01v8 w=2.42 l=0.15 ad=0.7 as=0.7 pd=5.42 ps=5.42
XMD2P vdd tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.84 l=0.15 ad=1.4 as=1.4 pd=10.3 ps=10.3
XMD3N vss tap3 vss vss sky130_fd_pr__nfet_01v8 w=2.42 l=0.15 ad=0.7 as=0.7 pd=5.42 ps=5.42
XMD3P vdd tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=4.84 l=0.15 ad=1.4 as=1.4 pd=10.3 ps=10.3
XMD5N vss tap5 vss vss sky130_fd_pr__nfet_01v8 w=2.42 l=0.15 ad=0.7 as=0.7 pd=5.42 ps=5.42
XMD5P vdd tap5 vdd vdd sky130_fd_pr__pfet_01v8 w=4.84 l=0.15 ad=1.4 as=1.4 pd=10.3 ps=10.3
XMD6N vss tap6 vss vss sky130_fd_pr__nfet_01v8 w=2.42 l=0.15 ad=0.7 as=0.7 pd=5.42 ps=5.42
XMD6P vdd tap6 vdd vdd sky130_fd_pr__pfet_01v8 w=4.84 l=0.15 ad=1.4 as=1.4 pd=10.3 ps=10.3
XMD7N vss tap7 vss vss sky130_fd_pr__nfet_01v8 w=2.42 l=0.15 ad=0.7 as=0.7 pd=5.42 ps=5.42
XMD7P vdd tap7 vdd vdd sky130_fd_pr__pfet_01v8 w=4.84 l=0.15 ad=1.4 as=1.4 pd=10.3 ps=10.3
Cw_dummy1 tap1 vss 4f $ the drawn 1/1.5 cell's own clock input wire
Cw_dummy2 tap2 vss 4f $ the drawn 1/1.5 cell's own clock input wire
Cw_dummy3 tap3 vss 4f $ the drawn 1/1.5 cell's own clock input wire
Cw_dummy5 tap5 vss 4f $ the drawn 1/1.5 cell's own clock input wire
Cw_dummy6 tap6 vss 4f $ the drawn 1/1.5 cell's own clock input wire
Cw_dummy7 tap7 vss 4f $ the drawn 1/1.5 cell's own clock input wire
Cw_tap0 tap0 vss 3.53f $ wire, from circuits/ring_floorplan.py
Cw_tap4 tap4 vss 3.53f $ wire, from circuits/ring_floorplan.py
Cw_tap7 tap7 vss 3.53f $ wire, from circuits/ring_floorplan.py
Cw_tap6 tap6 vss 3.53f $ wire, from circuits/ring_floorplan.py
Cw_tap5 tap5 vss 3.53f $ wire, from circuits/ring_floorplan.py
Cw_tap3 tap3 vss 3.53f $ wire, from circuits/ring_floorplan.py
Cw_tap2 tap2 vss 3.53f $ wire, from circuits/ring_floorplan.py
Cw_tap1 tap1 vss 3.53f $ wire, from circuits/ring_floorplan.py
Cw_div div vss 2f $ est. wire
xdivclk vdd vss div divclk $ the logic's div_clk input and route
Cw_vctrl vctrl vss 2f $ est. wire
Cw_cp cp vss 1f $ est. wire

* divider
xdiv vdd vss tap0 tap4 half p0 p1 p2 div_run div divider
.ends pll
