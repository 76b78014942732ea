divider bench: every code at 400 MHz, 775 MHz and the ring's fastest setting
.include circuits/bias.spice
.include circuits/ring.spice
.include circuits/phasebuf.spice
.include circuits/halfstep.spice
.include circuits/div23.spice
.include circuits/strobe.spice
.include circuits/divider.spice
.include circuits/divclk.spice
.option method=trap
* The stopped ring and idle sources are skipped while nothing moves, which saves about a
* third of the time and moves no divider edge by more than 0.01 ps.
.option bypass=1

* use_ring = 1 runs the ring at band 0 with vctrl at the supply and the divider on its taps.
* use_ring = 0 powers the ring down and drives the taps from sines through tap drivers.
.param use_ring=0 fclk=400e6 tck={1/fclk} trun={use_ring*12n + 2.25*tck}
* expected first output edge at N = 8; it comes 7.7 to 8.8 input periods after run
.param tfirst={use_ring + trun + 8.3*tck}
.param tcode=100p

* code k holds from five input periods after the (k-1)th output edge to five after the kth,
* so each output period is counted at one code (N = 8 + k/2, codes in order). A change 3.5
* to 7.5 periods after an output edge leaves that period at the old code and the next at the
* new one, so the expected edges may be off by a period.
.func tchg(k) {tfirst + (8*(k-1) + (k-1)*(k-2)/4 + 5)*tck}

* supplies, the divider on its own so that its current can be read
Vdd vdd 0 {vdd}
Vdut vdut 0 {vdd}
Vring vring 0 {use_ring*vdd}

* taps from sines through inverters sized like a phase buffer's tap stage, hold devices included
* Sines leave no breakpoints, and the inverters give the edges a real driver.
Vgp gp 0 sin({vdd/2} {(1-use_ring)*vdd/2} {fclk} 0 0 90)
Vgn gn 0 sin({vdd/2} {(1-use_ring)*vdd/2} {fclk} 0 0 270)
Rgp gp gpi 1k
Rgn gn gni 1k
XTPP pp gpi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XTPPH pp vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTPN pp gpi ppn 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.25 pd=3.58 ps=0.33
XTPNH ppn vdd 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.25 as=0.435 pd=0.33 ps=3.58
XTNP pn gni vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XTNPH pn vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTNN pn gni pnn 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.25 pd=3.58 ps=0.33
XTNNH pnn vdd 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.25 as=0.435 pd=0.33 ps=3.58

* ring at its fastest, taps n0p and n0n through phase buffers with their 50 fF loads
XBIAS vring 0 vring ibp ib bias
XMPD ibp ibp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ven en 0 pwl(0 0 2n 0 2.06n {use_ring*vdd})
XR vring 0 vring 0 0 0 en ib n0p n0n n1p n1n n2p n2n n3p n3n ring
XB0 vring 0 n0p ph0 rp phasebuf
XB4 vring 0 n0n ph4 rn phasebuf
Cph0 ph0 0 50f
Cph4 ph4 0 50f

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

* source select: 1 ohm in use, 1 Gohm out of use
* A deck-level .if would pick the source more cheaply, but it breaks the kit's
* parameter includes in this ngspice, so the choice is made by resistance.
Rselpp pp ckp {1 + use_ring*1e9}
Rselpn pn ckn {1 + use_ring*1e9}
Rselrp rp ckp {1 + (1-use_ring)*1e9}
Rselrn rn ckn {1 + (1-use_ring)*1e9}
Cwp ckp 0 3f
Cwn ckn 0 3f

* codes 0 to 15 in turn, n_code = {p2, p1, p0, half}
Vhalf half 0 pwl(0 0 {tchg(1)} 0 {tchg(1)+tcode} {vdd} {tchg(2)} {vdd} {tchg(2)+tcode} 0
+ {tchg(3)} 0 {tchg(3)+tcode} {vdd} {tchg(4)} {vdd} {tchg(4)+tcode} 0
+ {tchg(5)} 0 {tchg(5)+tcode} {vdd} {tchg(6)} {vdd} {tchg(6)+tcode} 0
+ {tchg(7)} 0 {tchg(7)+tcode} {vdd} {tchg(8)} {vdd} {tchg(8)+tcode} 0
+ {tchg(9)} 0 {tchg(9)+tcode} {vdd} {tchg(10)} {vdd} {tchg(10)+tcode} 0
+ {tchg(11)} 0 {tchg(11)+tcode} {vdd} {tchg(12)} {vdd} {tchg(12)+tcode} 0
+ {tchg(13)} 0 {tchg(13)+tcode} {vdd} {tchg(14)} {vdd} {tchg(14)+tcode} 0
+ {tchg(15)} 0 {tchg(15)+tcode} {vdd})
Vp0 p0 0 pwl(0 0 {tchg(2)} 0 {tchg(2)+tcode} {vdd} {tchg(4)} {vdd} {tchg(4)+tcode} 0
+ {tchg(6)} 0 {tchg(6)+tcode} {vdd} {tchg(8)} {vdd} {tchg(8)+tcode} 0
+ {tchg(10)} 0 {tchg(10)+tcode} {vdd} {tchg(12)} {vdd} {tchg(12)+tcode} 0
+ {tchg(14)} 0 {tchg(14)+tcode} {vdd})
Vp1 p1 0 pwl(0 0 {tchg(4)} 0 {tchg(4)+tcode} {vdd} {tchg(8)} {vdd} {tchg(8)+tcode} 0
+ {tchg(12)} 0 {tchg(12)+tcode} {vdd})
Vp2 p2 0 pwl(0 0 {tchg(8)} 0 {tchg(8)+tcode} {vdd})
Vrun run 0 pwl(0 0 {trun} 0 {trun+tcode} {vdd})

Xdut vdut 0 ckp ckn half p0 p1 p2 run div divider

* next stages: one PFD input and its wire, and the logic's div_clk input with its route
Cpfd div 0 5f
Cwdiv div 0 2f
Xdivclk vdd 0 div divclk

.control
* ring: its frequency with the divider on its taps, and one ring-driven start at N = 8
* The plain operating point of the ring run can end on gmin stepping's unsound point at ff,
* -40 C, 1.71 V (the bias comes up slowly and the ring runs at a fifth of its speed), so this
* run starts from zero with the supplies on, and without bypass.
alterparam use_ring = 1
reset
option bypass=0
optran 0 0 0 50n 20u 0
tran 20p 55n 0 20p
optran 1 1 1 100n 10u 0
option bypass=1
meas tran m_ring_span trig v(ckp) val=0.9 rise=16 targ v(ckp) val=0.9 rise=36
let m_ring_hz = 20 / m_ring_span
print m_ring_hz
let code = (8 * v(p2) + 4 * v(p1) + 2 * v(p0) + v(half)) / v(vdd)
wrdata divider_ring.dat v(ckp) v(ckn) v(div) v(run) code v(xdut.mod0) i(vdut) v(vdut) v(xdut.xstrobe.cp) v(xdut.xstrobe.cn)

* Vectors live in the plot of their own run, so values that must outlast a run are kept as variables.
set fast_hz = $&m_ring_hz
alterparam use_ring = 0

* pulse-driven runs, every code once, and N = 15.5 twice at 775 MHz for the alternation
foreach mhz 400 775 0
  set name = $mhz
  let m_f = $mhz * 1e6
  if m_f = 0
    set name = fast
    let m_f = $fast_hz
  end
  set f_now = $&m_f
  alterparam fclk = $f_now
  reset
  let m_tck = 1 / m_f
  let m_step = m_tck / 50
  * At the ring's fastest setting the last period closed only 0.1 to 0.2 input periods before
  * a stop at 199.55, and at ss, -40 C the strobe's output buffer put it after, so the run
  * ends half a period later.
  let m_stop = 200.05 * m_tck
  if $mhz = 775
    let m_stop = m_stop + 15.5 * m_tck
  end
  tran $&m_step $&m_stop 0 $&m_step
  let code = (8 * v(p2) + 4 * v(p1) + 2 * v(p0) + v(half)) / v(vdd)
  wrdata divider_{$name}.dat v(ckp) v(ckn) v(div) v(run) code v(xdut.mod0) i(vdut) v(vdut) v(xdut.xstrobe.cp) v(xdut.xstrobe.cn)
end
.endc
.end
