* phases bench: ring and eight phase buffers at 775 MHz, spacing of the buffered phases
.include circuits/ring.spice
.include circuits/bias.spice
.include circuits/phasebuf.spice

.param code=0 vc=0.47

Vdd vdd 0 {vdd}
Ven en 0 pulse(0 {vdd} 1n 60p 60p 1 2)
Vc vctrl 0 {vc*vdd}
Vb0 band0 0 {vdd*(code-2*floor(code/2))}
Vb1 band1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb2 band2 0 {vdd*floor(code/4)}

* reference current from the bias cell, with the pump's input diode on ibp
XBIAS vdd 0 vdd ibp ib bias
XMPD ibp ibp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

XR vdd 0 vctrl band0 band1 band2 en ib n0p n0n n1p n1n n2p n2n n3p n3n ring

* buffers in phase order, 0 and 180 deg feed the divider
XB0 vdd 0 n0p ph0 tap0 phasebuf
XB1 vdd 0 n1n ph1 tap1 phasebuf
XB2 vdd 0 n2p ph2 tap2 phasebuf
XB3 vdd 0 n3n ph3 tap3 phasebuf
XB4 vdd 0 n0n ph4 tap4 phasebuf
XB5 vdd 0 n1p ph5 tap5 phasebuf
XB6 vdd 0 n2n ph6 tap6 phasebuf
XB7 vdd 0 n3p ph7 tap7 phasebuf

* 50 fF on every phase
C0 ph0 0 50f
C1 ph1 0 50f
C2 ph2 0 50f
C3 ph3 0 50f
C4 ph4 0 50f
C5 ph5 0 50f
C6 ph6 0 50f
C7 ph7 0 50f

* a divider clock input on every tap, used at 0 and 180 deg, dummy elsewhere
.subckt clkin vdd in
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN out in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cw out 0 2f
.ends clkin
XT0 vdd tap0 clkin
XT1 vdd tap1 clkin
XT2 vdd tap2 clkin
XT3 vdd tap3 clkin
XT4 vdd tap4 clkin
XT5 vdd tap5 clkin
XT6 vdd tap6 clkin
XT7 vdd tap7 clkin

.option method=trap
.tran 10p 32n 0 20p

.control
* two short runs bracket 775 MHz in band 0, the third runs there
alterparam vc=0.36
reset
tran 10p 22n 0 20p
let d = v(n0p) - v(n0n)
meas tran m_a1 when d=0 rise=1 from=13n
meas tran m_a2 when d=0 rise=4 from=13n
let flo = 3 / (m_a2 - m_a1)
set flo = $&flo
alterparam vc=0.58
reset
tran 10p 22n 0 20p
let d = v(n0p) - v(n0n)
meas tran m_b1 when d=0 rise=1 from=13n
meas tran m_b2 when d=0 rise=4 from=13n
let fhi = 3 / (m_b2 - m_b1)
let frac = 0.36 + 0.22 * (775e6 - $flo) / (fhi - $flo)
if frac < 0.30
  let frac = 0.30
end
if frac > 0.64
  let frac = 0.64
end
set frac = $&frac
alterparam vc=$frac
reset
tran 10p 32n 0 20p
wrdata phases_wave.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
meas tran m_iddp avg i(Vdd) from=22n to=32n
let pm = -1000 * v(vdd)[0] * m_iddp
echo "m_vctrl_frac $frac"
echo "m_power_mw $&pm"
.endc
.end
