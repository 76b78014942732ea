spur study: the divider's period alternation at N = 15.5 from two phase-buffer taps at 775 MHz
.include circuits/phasebuf.spice
.include circuits/halfstep.spice
.include circuits/div23.spice
.include circuits/strobe.spice
.include circuits/divider.spice
.option method=trap

* ring nodes as in the halfstep bench (benches/halfstep.sp)
.param fclk=775e6 tck={1/fclk} vnode=1.22 trise=230p tfall=150p
.param thigh={tck/2 - (trise + tfall)/2} tstart=0.2n
.param trun=1n

Vdd vdd 0 {vdd}

* n0n is n0p half a period later, written so that it starts high and the taps start apart.
Vn0p s0p 0 pulse(0 {vnode} {tstart} {trise} {tfall} {thigh} {tck})
Vn0n s0n 0 pulse({vnode} 0 {tstart + (trise - tfall)/2} {tfall} {trise} {thigh} {tck})
Rn0p s0p n0p 500
Rn0n s0n n0n 500

* phase buffers 0 and 4, their 50 fF phase loads and the tap wires
XB0 vdd 0 n0p ph0 ckp phasebuf
XB4 vdd 0 n0n ph4 ckn phasebuf
Cph0 ph0 0 50f
Cph4 ph4 0 50f
Cwp ckp 0 3f
Cwn ckn 0 3f

* divider at N = 15.5
Vrun run 0 pwl(0 0 {trun} 0 {trun + 100p} {vdd})
Xdut vdd 0 ckp ckn vdd vdd vdd vdd run div divider

* next stage: one PFD input and its wire
Cpfd div 0 5f
Cwdiv div 0 2f

.control
* 50 steps an input period; the first output edge and four periods after it
tran 25.8p 101.5n 0 25.8p
wrdata spur.txt v(ckp) v(div) v(xdut.rst)
.endc
.end
