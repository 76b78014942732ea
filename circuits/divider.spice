* divider: 1/1.5 cell, three 2/3 cells and the strobe
.subckt divider vdd vss ckp ckn half p0 p1 p2 run div

Xhalf vdd vss ckp ckn mod0 half rst ck0 halfstep
Xcell0 vdd vss ck0 mod1 p0 rst ck1 mod0 div23
Xcell1 vdd vss ck1 mod2 p1 rst ck2 mod1 div23
Xcell2 vdd vss ck2 vdd p2 rst ck3 mod2 div23
Xstrobe vdd vss ckp ckn mod0 run rst div strobe
.ends divider
