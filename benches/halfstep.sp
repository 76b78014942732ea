halfstep bench: the 1/1.5 cell's two edge paths at 775 MHz, from two phase-buffer taps into the first 2/3 cell
.include circuits/phasebuf.spice
.include circuits/halfstep.spice
.include circuits/div23.spice
.include circuits/strobe.spice
.include circuits/divider.spice
.option method=trap

* ring node swing and edges at 775 MHz (0 to 1.20..1.24 V, 20-80 % rise 128 to 153 ps and
* fall 78 to 107 ps at tt, ss and ff in the phases bench's deck), as linear ramps
.param fclk=775e6 tck={1/fclk} vnode=1.22 trise=230p tfall=150p
.param thigh={tck/2 - (trise + tfall)/2} tstart=0.2n
.param trun=1n

Vdd vdd 0 {vdd}

* n0p and n0n through 500 Ohm, between a ring stage's pull-down and pull-up on-resistance with
* its cross pair (about 250 and 560 Ohm at tt)
* n0n is n0p half a period later, written so that it starts high and the taps start apart.
Vn0p s0p 0 pulse(0 {vnode} {tstart} {trise} {tfall} {thigh} {tck})
Vn0n s0n 0 pulse({vnode} 0 {tstart + (trise - tfall)/2} {tfall} {trise} {thigh} {tck})
Rn0p s0p n0p 500
Rn0n s0n n0n 500

* phase buffers 0 and 4, their 50 fF phase loads and the tap wires to the divider
XB0 vdd 0 n0p ph0 ckp phasebuf
XB4 vdd 0 n0n ph4 ckn phasebuf
Cph0 ph0 0 50f
Cph4 ph4 0 50f
Cwp ckp 0 3f
Cwn ckn 0 3f

* divider at N = 8.5, so the cell swallows once every 8.5 input periods
Vhalf half 0 {vdd}
Vrun run 0 pwl(0 0 {trun} 0 {trun + 100p} {vdd})
Xdut vdd 0 ckp ckn half 0 0 0 run div divider

* next stage: one PFD input and its wire
Cpfd div 0 5f
Cwdiv div 0 2f

.control
* 50 steps an input period, to a little past the first swallow after the release
tran 25.8p 18.4n 0 25.8p
wrdata halfstep.txt v(ckp) v(ckn) v(xdut.ck0) v(xdut.rst) v(n0p) v(n0n)
.endc
.end
