* divider bench, pulse-driven runs at 400 MHz, 775 MHz and the ring's fastest frequency
* fast_hz comes from the ring-driven run. N = 15.5 is held twice at 775 MHz for the alternation.
.param trun={2.25*tck}
* expected first output edge at N = 8; it comes 7.7 to 8.8 input periods after run
.param tfirst={trun + 8.3*tck}
* Devices whose terminals do not move are bypassed. With the stopped ring in the same deck this
* saved about a third of the time and moved no divider edge by more than 0.01 ps.
.option bypass=1

* taps from sines through inverters sized like a phase buffer's tap stage, hold devices included
* Sines leave no breakpoints, and the inverters give the edges a real driver.
Vgp gp 0 sin({vdd/2} {vdd/2} {fclk} 0 0 90)
Vgn gn 0 sin({vdd/2} {vdd/2} {fclk} 0 0 270)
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
Rclkp pp ckp 1
Rclkn pn ckn 1

.control
let fast = fast_hz
set fast_hz = $&fast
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
  * At 400 MHz the run only counts periods and starts (its setup, hold and alternation are not
  * read), so it takes 25 steps a period. At tt against 50 (scratch runs on the circuits of
  * 1416c59) its start moved by 0.007 periods and its delay rose from 399.6 to 424.6 ps, which
  * is step error, so the delay is read from the other runs.
  if $mhz = 400
    let m_step = m_tck / 25
  end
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
