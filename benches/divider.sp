divider bench: every code at 400 MHz, 775 MHz and the ring's fastest setting
.include circuits/bias.spice
.include circuits/ring.spice
.include circuits/phasebuf.spice
.include circuits/halfstep.spice
.include circuits/div23.spice
.include circuits/strobe.spice
.include circuits/divider.spice
.option method=trap

* use_ring = 0 feeds pulse clocks at fclk. use_ring = 1 runs the ring at band 0 with vctrl at
* the supply, and fclk is then set to the ring's measured frequency so that the schedule fits.
.param use_ring=0 fclk=400e6 tck={1/fclk} tr=60p ts={use_ring*60n}

* supplies, the divider on its own so that its current can be read
Vdd vdd 0 {vdd}
Vdut vdut 0 {vdd}

* pulses with 60 ps edges through inverters sized like a phase buffer's tap
Vgp gp 0 pulse({(1-use_ring)*vdd} 0 {tck/2} {tr} {tr} {tck/2-tr} {tck})
Vgn gn 0 pulse(0 {(1-use_ring)*vdd} {tck/2} {tr} {tr} {tck/2-tr} {tck})
Rgp gp gpi 1k
Rgn gn gni 1k
XTPP pp gpi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XTPN pp gpi 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XTNP pn gni vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XTNN pn gni 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* ring at its fastest, taps n0p and n0n through phase buffers with their 50 fF loads
* The ring is held stopped (en = 0) while the pulses run.
* reference current from the bias cell, with the pump's input diode on ibp
XBIAS vdd 0 vdd ibp ib bias
XMPD ibp ibp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ven en 0 pwl(0 0 2n 0 2.06n {use_ring*vdd})
XR vdd 0 vdd 0 0 0 en ib n0p n0n n1p n1n n2p n2n n3p n3n ring
XB0 vdd 0 n0p ph0 rp phasebuf
XB4 vdd 0 n0n ph4 rn phasebuf
Cph0 ph0 0 50f
Cph4 ph4 0 50f

* the other six nodes see a phase buffer's first two stages, as in the ring bench
.subckt bufin vdd in
XM1P x1 in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM1N x1 in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2P x2 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2N x2 x1 0 0 sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
Cx2 x2 0 5f
.ends bufin
XL1 vdd n1n bufin
XL2 vdd n2p bufin
XL3 vdd n3n bufin
XL5 vdd n1p bufin
XL6 vdd n2n bufin
XL7 vdd n3p bufin

* source select: 1 ohm in use, 1 Gohm out of use
* A deck-level .if would pick the source more cheaply, but it breaks the kit's
* parameter includes in this ngspice, so the choice is made by resistance.
Rselpp pp ckp {1 + use_ring*1e9}
Rselpn pn ckn {1 + use_ring*1e9}
Rselrp rp ckp {1 + (1-use_ring)*1e9}
Rselrn rn ckn {1 + (1-use_ring)*1e9}
Cwp ckp 0 3f
Cwn ckn 0 3f

* code schedule in input periods: each code is set while run is low, then run
* stays high for 14 + 3 N periods (start-up and three output periods).
* Every corner of these PWLs sits off the pulse edges, because a breakpoint that
* meets a pulse corner stalled the time step.
Vhalf half 0 pwl(0 0 {ts+40.7*tck} 0 {ts+40.7*tck+tr} {vdd} {ts+82.7*tck} {vdd} {ts+82.7*tck+tr} 0
+ {ts+125.7*tck} 0 {ts+125.7*tck+tr} {vdd} {ts+170.7*tck} {vdd} {ts+170.7*tck+tr} 0
+ {ts+216.7*tck} 0 {ts+216.7*tck+tr} {vdd} {ts+264.7*tck} {vdd} {ts+264.7*tck+tr} 0
+ {ts+313.7*tck} 0 {ts+313.7*tck+tr} {vdd} {ts+364.7*tck} {vdd} {ts+364.7*tck+tr} 0
+ {ts+416.7*tck} 0 {ts+416.7*tck+tr} {vdd} {ts+470.7*tck} {vdd} {ts+470.7*tck+tr} 0
+ {ts+525.7*tck} 0 {ts+525.7*tck+tr} {vdd} {ts+582.7*tck} {vdd} {ts+582.7*tck+tr} 0
+ {ts+640.7*tck} 0 {ts+640.7*tck+tr} {vdd} {ts+700.7*tck} {vdd} {ts+700.7*tck+tr} 0
+ {ts+761.7*tck} 0 {ts+761.7*tck+tr} {vdd})
Vp0 p0 0 pwl(0 0 {ts+82.7*tck} 0 {ts+82.7*tck+tr} {vdd} {ts+170.7*tck} {vdd} {ts+170.7*tck+tr} 0
+ {ts+264.7*tck} 0 {ts+264.7*tck+tr} {vdd} {ts+364.7*tck} {vdd} {ts+364.7*tck+tr} 0
+ {ts+470.7*tck} 0 {ts+470.7*tck+tr} {vdd} {ts+582.7*tck} {vdd} {ts+582.7*tck+tr} 0
+ {ts+700.7*tck} 0 {ts+700.7*tck+tr} {vdd})
Vp1 p1 0 pwl(0 0 {ts+170.7*tck} 0 {ts+170.7*tck+tr} {vdd} {ts+364.7*tck} {vdd} {ts+364.7*tck+tr} 0
+ {ts+582.7*tck} 0 {ts+582.7*tck+tr} {vdd})
Vp2 p2 0 pwl(0 0 {ts+364.7*tck} 0 {ts+364.7*tck+tr} {vdd})
Vrun run 0 pwl(0 0 {ts+2.25*tck} 0 {ts+2.25*tck+tr} {vdd} {ts+39.7*tck-tr} {vdd} {ts+39.7*tck} 0
+ {ts+42.25*tck} 0 {ts+42.25*tck+tr} {vdd} {ts+81.7*tck-tr} {vdd} {ts+81.7*tck} 0 {ts+84.25*tck} 0
+ {ts+84.25*tck+tr} {vdd} {ts+124.7*tck-tr} {vdd} {ts+124.7*tck} 0 {ts+127.25*tck} 0
+ {ts+127.25*tck+tr} {vdd} {ts+169.7*tck-tr} {vdd} {ts+169.7*tck} 0 {ts+172.25*tck} 0
+ {ts+172.25*tck+tr} {vdd} {ts+215.7*tck-tr} {vdd} {ts+215.7*tck} 0 {ts+218.25*tck} 0
+ {ts+218.25*tck+tr} {vdd} {ts+263.7*tck-tr} {vdd} {ts+263.7*tck} 0 {ts+266.25*tck} 0
+ {ts+266.25*tck+tr} {vdd} {ts+312.7*tck-tr} {vdd} {ts+312.7*tck} 0 {ts+315.25*tck} 0
+ {ts+315.25*tck+tr} {vdd} {ts+363.7*tck-tr} {vdd} {ts+363.7*tck} 0 {ts+366.25*tck} 0
+ {ts+366.25*tck+tr} {vdd} {ts+415.7*tck-tr} {vdd} {ts+415.7*tck} 0 {ts+418.25*tck} 0
+ {ts+418.25*tck+tr} {vdd} {ts+469.7*tck-tr} {vdd} {ts+469.7*tck} 0 {ts+472.25*tck} 0
+ {ts+472.25*tck+tr} {vdd} {ts+524.7*tck-tr} {vdd} {ts+524.7*tck} 0 {ts+527.25*tck} 0
+ {ts+527.25*tck+tr} {vdd} {ts+581.7*tck-tr} {vdd} {ts+581.7*tck} 0 {ts+584.25*tck} 0
+ {ts+584.25*tck+tr} {vdd} {ts+639.7*tck-tr} {vdd} {ts+639.7*tck} 0 {ts+642.25*tck} 0
+ {ts+642.25*tck+tr} {vdd} {ts+699.7*tck-tr} {vdd} {ts+699.7*tck} 0 {ts+702.25*tck} 0
+ {ts+702.25*tck+tr} {vdd} {ts+760.7*tck-tr} {vdd} {ts+760.7*tck} 0 {ts+763.25*tck} 0
+ {ts+763.25*tck+tr} {vdd} {ts+823.7*tck-tr} {vdd} {ts+823.7*tck} 0)

Xdut vdut 0 ckp ckn half p0 p1 p2 run div divider

* next stage: one PFD input and its wire
Cpfd div 0 5f
Cwdiv div 0 2f

.control
alterparam fclk = 400e6
reset
tran 20p 2060n
let code = (8 * v(p2) + 4 * v(p1) + 2 * v(p0) + v(half)) / v(vdd)
wrdata divider_400.dat v(ckp) v(ckn) v(div) v(run) code v(xdut.mod0) i(vdut) v(vdut) v(xdut.xstrobe.cp) v(xdut.xstrobe.cn)

alterparam fclk = 775e6
reset
tran 20p 1063.3n
let code = (8 * v(p2) + 4 * v(p1) + 2 * v(p0) + v(half)) / v(vdd)
wrdata divider_775.dat v(ckp) v(ckn) v(div) v(run) code v(xdut.mod0) i(vdut) v(vdut) v(xdut.xstrobe.cp) v(xdut.xstrobe.cn)

* ring: a short run finds its frequency, which then sets the schedule
alterparam use_ring = 1
reset
tran 20p 60n
meas tran m_ring_span trig v(ckp) val=0.9 rise=10 targ v(ckp) val=0.9 rise=40
let m_ring_hz = 30 / m_ring_span
alterparam fclk = $&m_ring_hz
reset
let m_stop = 60n + 824 / m_ring_hz
tran 20p $&m_stop
let code = (8 * v(p2) + 4 * v(p1) + 2 * v(p0) + v(half)) / v(vdd)
wrdata divider_fast.dat v(ckp) v(ckn) v(div) v(run) code v(xdut.mod0) i(vdut) v(vdut) v(xdut.xstrobe.cp) v(xdut.xstrobe.cn)
.endc
.end
