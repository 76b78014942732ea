* divider bench, ring-driven run at the ring's fastest setting, N = 8
* run comes 12 ns after the ring's start and 2.25 periods of 400 MHz; tfirst past the run's
* end holds code 0.
.param trun={12n + 2.25*tck} tfirst=1

Vring vring 0 {vdd}

* ring at its fastest, taps n0p and n0n through phase buffers with their 50 fF loads
XBIAS vring 0 vring ibp ib bias
XMPD ibp ibp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ven en 0 pwl(0 0 2n 0 2.06n {vdd})
XV vring 0 vring en ib rail vtoi
XR vring 0 rail 0 0 0 en n0p n0n n1p n1n n2p n2n n3p n3n ring
XB0 vring 0 n0p ph0 rp phasebuf
XB4 vring 0 n0n ph4 rn phasebuf
Cph0 ph0 0 50f
Cph4 ph4 0 50f
Rclkp rp ckp 1
Rclkn rn ckn 1

* the other six nodes see a phase buffer's first two stages, as in the ring bench
.subckt bufin vdd in
XM1P x1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.5 ad=0.609 as=0.609 pd=4.78 ps=4.78
XM1N x1 in 0 0 sky130_fd_pr__nfet_01v8 w=1.4 l=0.3 ad=0.406 as=0.406 pd=3.38 ps=3.38
XM2P x2 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2N x2 x1 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cx2 x2 0 5f
.ends bufin
XL1 vring n1n bufin
XL2 vring n2p bufin
XL3 vring n3n bufin
XL5 vring n1p bufin
XL6 vring n2n bufin
XL7 vring n3p bufin

.control
* The plain operating point can end on gmin stepping's unsound point at ff, -40 C, 1.71 V (the
* bias comes up slowly and the ring runs at a fifth of its speed), so the run starts from zero
* with the supplies on, and without bypass.
option bypass=0
optran 0 0 0 50n 20u 0
tran 20p 55n 0 20p
meas tran m_ring_span trig v(ckp) val=0.9 rise=16 targ v(ckp) val=0.9 rise=36
let m_ring_hz = 20 / m_ring_span
print m_ring_hz
let code = (8 * v(p2) + 4 * v(p1) + 2 * v(p0) + v(half)) / v(vdd)
wrdata divider_ring.dat v(ckp) v(ckn) v(div) v(run) code v(xdut.mod0) i(vdut) v(vdut) v(xdut.xstrobe.cp) v(xdut.xstrobe.cn)
.endc
.end
