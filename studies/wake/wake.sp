* wake from standby: ring restart from stopped, divider released, first divider edge
* Included by wake.py after the corner's models, the cells, the kit flip-flop and the
* parameters vdd, b0 b1 b2 (band bits) and h p0v p1v p2v (n_code bits).

* reference: 100 ps edges through 500 Ohm, rising at 10 ns + k * 20 ns
Vrefsrc refsrc 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
Rref refsrc ref 500

Vdd vdd 0 {vdd}
Vb0 band0 0 {b0*vdd}
Vb1 band1 0 {b1*vdd}
Vb2 band2 0 {b2*vdd}
Vh half 0 {h*vdd}
Vp0 p0 0 {p0v*vdd}
Vp1 p1 0 {p1v*vdd}
Vp2 p2 0 {p2v*vdd}
Vpre0 preset0 0 0
Vpre1 preset1 0 0

* logic outputs from kit flip-flops on ref, requests changing mid-cycle
* ring on at 10 ns, standby at 50 ns (ring stopped, filter isolated), ring on again at
* 130 ns, run, pump and filter released at 170 ns; the next reference edge is at 190 ns
Vrb rstb 0 pwl(0 0 1n 0 1.1n {vdd})
Vdring dring 0 pwl(0 0 2n 0 2.1n {vdd} 40n {vdd} 40.1n 0 120n 0 120.1n {vdd})
Vdiso diso 0 pwl(0 0 40n 0 40.1n {vdd} 160n {vdd} 160.1n 0)
Vdrun drun 0 pwl(0 0 160n 0 160.1n {vdd})
XFRING ref dring rstb 0 0 vdd vdd ring_en sky130_fd_sc_hd__dfrtp_1
XFISO ref diso rstb 0 0 vdd vdd iso sky130_fd_sc_hd__dfrtp_1
XFRUN ref drun rstb 0 0 vdd vdd div_run sky130_fd_sc_hd__dfrtp_1
XFCP ref drun rstb 0 0 vdd vdd cp_en sky130_fd_sc_hd__dfrtp_1
Vbias bias_en 0 {vdd}
Cw_run div_run 0 10f $ est. wire from the logic
Cw_cp cp_en 0 10f $ est. wire
Cw_iso iso 0 10f $ est. wire
Cw_ring ring_en 0 10f $ est. wire

xpll vdd 0 ref bias_en ring_en band0 band1 band2 half p0 p1 p2 preset0 preset1 iso
+ cp_en div_run ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 div vctrl pll
Cl0 ph0 0 50f
Cl1 ph1 0 50f
Cl2 ph2 0 50f
Cl3 ph3 0 50f
Cl4 ph4 0 50f
Cl5 ph5 0 50f
Cl6 ph6 0 50f
Cl7 ph7 0 50f

.option method=trap
.option bypass=1
.save v(ref) v(div) v(ph0) v(vctrl) v(div_run) v(ring_en) v(iso) v(xpll.ibn) v(xpll.xfilter.zc)
