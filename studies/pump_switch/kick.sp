* iso kick: charge the isolation T-switch puts on vctrl at wake and at standby entry
.include circuits/pfd.spice
.include circuits/chargepump.spice
.include circuits/loopfilter.spice
.include circuits/bias.spice

Vdd vdd 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}

* bias as in the pump bench
Xbias vdd_bias 0 vdd_bias ib ibn bias
XMring ibn ibn vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* controls from the logic, 100 ps edges through 1 kOhm
* v_mid preset until 20 ns, wake (iso low, pump enabled) at 100 ns, standby again at 700 ns
Vpre1 pre1_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
Viso iso_src 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 700n 0 700.1n {vdd})
Ven en_src 0 pwl(0 0 100n 0 100.1n {vdd} 700n {vdd} 700.1n 0)
Rpre1 pre1_src pre1 1k
Riso iso_src iso 1k
Ren en_src en 1k
Cw_pre1 pre1 0 2f
Cw_iso iso 0 2f
Cw_en en 0 2f

* PFD disabled and its clocks low, so up and dn stay low
Vclk clk 0 0
Xpfd vdd 0 clk clk 0 up upb dn dnb pfd
Xcp vdd 0 up upb dn dnb en ib cp chargepump
Xlf vdd 0 cp vctrl 0 pre1 iso loopfilter

* the ring's V-to-I gate as load
XMload 0 vctrl 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.option method=trap
.tran 20p 1000n

.control
set noaskquit
run
meas tran m_v_before_wake find v(vctrl) at=95n
meas tran m_cp_before_wake find v(cp) at=95n
meas tran m_v_wake_max max v(vctrl) from=100n to=300n
meas tran m_v_wake_min min v(vctrl) from=100n to=300n
meas tran m_v_after_wake avg v(vctrl) from=650n to=695n
meas tran m_v_entry_max max v(vctrl) from=700n to=900n
meas tran m_v_entry_min min v(vctrl) from=700n to=900n
meas tran m_v_after_entry avg v(vctrl) from=950n to=1000n

* settled steps, and the largest excursion from the level before each edge
let wake = (m_v_after_wake - m_v_before_wake)*1e3
let wake_peak = max(abs(m_v_wake_max - m_v_before_wake), abs(m_v_wake_min - m_v_before_wake))*1e3
let entry = (m_v_after_entry - m_v_after_wake)*1e3
let entry_peak = max(abs(m_v_entry_max - m_v_after_wake), abs(m_v_entry_min - m_v_after_wake))*1e3
let vctrl_frac = m_v_before_wake/v(vdd)[0]
echo "kick_wake_mv = $&wake"
echo "kick_wake_peak_mv = $&wake_peak"
echo "kick_entry_mv = $&entry"
echo "kick_entry_peak_mv = $&entry_peak"
echo "vctrl_frac = $&vctrl_frac"
.endc
.end
