* divider: 1/1.5 cell, three 2/3 cells and the strobe
.subckt divider vdd vss ckp ckn half p0 p1 p2 run div

Xhalf vdd vss ckp ckn mod0 half rst ck0 halfstep
Xcell0 vdd vss ck0 mod1 p0 rst ck1 mod0 vss vdd div23
Xcell1 vdd vss ck1 mod2 p1 rst ck2 mod1 vss vdd div23
Xcell2 vdd vss ck2 vdd p2 rst ck3 mod2 p2b vss div23
Xstrobe vdd vss ckp ckn mod0 run rst div strobe

* last cell's preset, out = not p2
XMP2B p2b p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN2B p2b p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends divider
