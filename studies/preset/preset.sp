* preset settling: vctrl from v_mid to v_hi with the band search's timing
.include circuits/pfd.spice
.include circuits/chargepump.spice
.include circuits/loopfilter.spice
.include circuits/bias.spice

Vdd vdd 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}

* bias as in the pump bench
Xbias vdd_bias 0 vdd_bias ib ibn bias
XMring ibn ibn vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* preset 10 (v_mid) from the start, 11 (v_hi) from 4 us; 100 ps edges through 1 kOhm
Vpre1 pre1_src 0 {vdd}
Vpre0 pre0_src 0 pwl(0 0 4u 0 4.0001u {vdd})
Rpre1 pre1_src pre1 1k
Rpre0 pre0_src pre0 1k
Cw_pre1 pre1 0 2f
Cw_pre0 pre0 0 2f

* pump tri-stated, PFD clocks low, filter not isolated
Vclk clk 0 0
Vlow low 0 0
Xpfd vdd 0 clk clk 0 up upb dn dnb pfd
Xcp vdd 0 up upb dn dnb low ib cp chargepump
Xlf vdd 0 cp vctrl pre0 pre1 low loopfilter

* The search settles 25 reference cycles (0.5 us) after the level changes, then counts for
* 128 (2.56 us), so vctrl is read at the end of the settling and averaged over the count.
.control
set num_threads=1
tran 2n 7.1u
meas tran v_mid_v find v(vctrl) at=3.99u
* the tap as the search's rules set it, 0.64 of vdd
meas tran vdd_v find v(vdd) at=7.06u
let v_hi_tap_v = 0.64 * vdd_v
meas tran settled_v find v(vctrl) at=4.5u
meas tran count_mean_v avg v(vctrl) from=4.5u to=7.06u
meas tran count_end_v find v(vctrl) at=7.06u
let short_mv = (v_hi_tap_v - count_mean_v) * 1000
print v_hi_tap_v short_mv
.endc
.end
