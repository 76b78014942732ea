* start order: the ring after the logic's bias wait, against a ring whose bias has settled
.include circuits/bias.spice
.include circuits/vtoi.spice
.include circuits/ring.spice

* the logic's bias wait, BIAS_CYCLES of startup_seq
.param wait=6.4u
* warm = 1: the bias already on at the operating point, en at 10 ns
.param warm=0
.param ten={10n + (1 - warm) * wait}

Vdd vdd 0 {vdd}
Vband0 band0 0 0
Vband1 band1 0 0
Vband2 band2 0 0
Vvctrl vctrl 0 {0.47*vdd}

* bias_en and the ring's en from the logic's flip-flops, 100 ps edges through 1 kOhm
Vbias_en bias_en_src 0 pwl(0 {warm * vdd} 10n {warm * vdd} 10.1n {vdd})
Vring_en ring_en_src 0 pwl(0 0 {ten} 0 {ten + 0.1n} {vdd})
Rbias_en bias_en_src bias_en 1k
Rring_en ring_en_src ring_en 1k
Cw_bias_en bias_en 0 2f
Cw_ring_en ring_en 0 2f

Xbias vdd 0 bias_en ibp ibn bias
* the pump's share of the bias as a diode load, as in the model bench
XMpd ibp ibp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvtoi vdd 0 vctrl ring_en ibn vring vtoi
Xring vdd 0 vring band0 band1 band2 ring_en n0p n0n n1p n1n n2p n2n n3p n3n ring

* the phase buffers' first two stages as the ring's load (model bench drift deck)
.subckt firststage vdd in out
XM1p x1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.5 ad=0.609 as=0.609 pd=4.78 ps=4.78
XM1n x1 in 0 0 sky130_fd_pr__nfet_01v8 w=1.4 l=0.3 ad=0.406 as=0.406 pd=3.38 ps=3.38
XM2p out x1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2n out x1 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cout out 0 5f
.ends firststage
Xfirst0 vdd n0p out0 firststage
Xfirst1 vdd n1n out1 firststage
Xfirst2 vdd n2p out2 firststage
Xfirst3 vdd n3n out3 firststage
Xfirst4 vdd n0n out4 firststage
Xfirst5 vdd n1p out5 firststage
Xfirst6 vdd n2n out6 firststage
Xfirst7 vdd n3p out7 firststage

.option method=trap
.save v(out0) i(vdd)
* 40 ps steps: about 30 a cycle at 800 MHz
.tran 40p {ten + 0.81u} 0 40p

.control
set noaskquit
set wr_singlescale
* cold: everything off at the operating point, bias_en at 10 ns, en after the logic's wait
run
wrdata start_cold.txt v(out0)
* warm: the bias on at the operating point, en at 10 ns
alterparam warm=1
reset
run
wrdata start_warm.txt v(out0)
.endc
.end
