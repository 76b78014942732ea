ring bench, drawn ring: band 0 at the top of the control window and band 7 at the bottom
.include circuits/bias.spice
.include circuits/vtoi.spice
.include circuits/ring.spice
.include circuits/phasebuf.spice
.option method=trap

.param code=0 frac=0.64

* supplies and controls
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 2n 0 2.06n {vdd})
Vb0 band0 0 {vdd*(code-2*floor(code/2))}
Vb1 band1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb2 band2 0 {vdd*floor(code/4)}
Vc vctrl 0 {frac*vdd}

* bias, with the pump's input diode on ibp, and the ring's feed
XBIAS vdd 0 vdd ibp ib bias
XMPD ibp ibp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XV vdd 0 vctrl en ib vring vtoi
XR vdd 0 vring band0 band1 band2 en n0p n0n n1p n1n n2p n2n n3p n3n ring

* eight phase buffers in phase order, 50 fF on each phase and a divider input on each tap
XB0 vdd 0 n0p ph0 tap0 phasebuf
XB1 vdd 0 n1n ph1 tap1 phasebuf
XB2 vdd 0 n2p ph2 tap2 phasebuf
XB3 vdd 0 n3n ph3 tap3 phasebuf
XB4 vdd 0 n0n ph4 tap4 en phasebuf_held
XB5 vdd 0 n1p ph5 tap5 phasebuf
XB6 vdd 0 n2n ph6 tap6 phasebuf
XB7 vdd 0 n3p ph7 tap7 phasebuf
Cph0 ph0 0 50f
Cph1 ph1 0 50f
Cph2 ph2 0 50f
Cph3 ph3 0 50f
Cph4 ph4 0 50f
Cph5 ph5 0 50f
Cph6 ph6 0 50f
Cph7 ph7 0 50f
Ctap0 tap0 0 10f
Ctap1 tap1 0 10f
Ctap2 tap2 0 10f
Ctap3 tap3 0 10f
Ctap4 tap4 0 10f
Ctap5 tap5 0 10f
Ctap6 tap6 0 10f
Ctap7 tap7 0 10f

.tran 10p 40n

.control
option numdgt=7

* band 0 at 0.64 of vdd, timed over four periods after 20 ns
alterparam code=0
alterparam frac=0.64
reset
tran 10p 30n 0 20p
let d = v(n0p) - v(n0n)
meas tran t_first when d=0 rise=1 from=20n
meas tran t_last when d=0 rise=5 from=20n
let fmax_mhz = 4e-6 / (t_last - t_first)
print fmax_mhz

* band 7 at 0.30 of vdd, three periods after 25 ns
alterparam code=7
alterparam frac=0.30
reset
tran 10p 48n 0 40p
let d = v(n0p) - v(n0n)
meas tran t_first when d=0 rise=1 from=25n
meas tran t_last when d=0 rise=4 from=25n
let fmin_mhz = 3e-6 / (t_last - t_first)
print fmin_mhz
rusage all
.endc
.end
