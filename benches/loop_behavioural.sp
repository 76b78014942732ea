* lockhalfstep loop on behavioural stand-ins
* Ring, divider, PFD and pump are ideal models here. It was the first closing of the
* loop and stays for bring-up; it is never a figure of the IP itself.
.param fref=50e6 nratio=15.5 kvco=510e6 fcenter=775e6 vcenter=0.85
.param icp=35e-6 rzero=8.1k cone=73.5p ctwo=2.6p

* reference, first edge about 2 ns ahead of the first divider edge
vref refa 0 pulse(0 {vdd} 13.6n 50p 50p {0.5/fref-50p} {1/fref})

* ring as a phase integrator, v(phase) in cycles
bphase 0 phase i = {fcenter} + {kvco}*(v(vctrl)-{vcenter})
cphase phase 0 1
rphase phase 0 1e12

* divider: an edge each N ring cycles
bdiv diva 0 v = {vdd}*(0.5 + 0.5*tanh(50*sin(2*pi*(v(phase)/{nratio} + 0.25))))
bout ck 0 v = {vdd}*(0.5 + 0.5*tanh(20*sin(2*pi*v(phase))))

* tristate PFD, NAND reset
abridge [refa diva] [refd divd] adc
.model adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd})
aup one refd zero resetn upd upbd dff
adn one divd zero resetn dnd dnbd dff
.model dff d_dff(clk_delay=50p set_delay=50p reset_delay=50p)
anand [upd dnd] resetd nand
.model nand d_nand(rise_delay=100p fall_delay=100p)
ainv resetd resetn inv
.model inv d_inverter(rise_delay=50p fall_delay=50p)
aone one pullup
.model pullup d_pullup
azero zero pulldown
.model pulldown d_pulldown
aout [upd dnd] [up dn] dac
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)

* pump and filter
bpump 0 cp i = {icp}*(v(up) - v(dn))/{vdd}
rzero cp bottom {rzero}
cone bottom 0 {cone}
ctwo cp 0 {ctwo}
riso cp vctrl 1
.ic v(phase)=0 v(cp)={vcenter} v(bottom)={vcenter}

.option method=trap
.tran 20p 3u uic
.control
run
set wr_singlescale
wrdata loop_behavioural_waves.txt v(refa) v(diva) v(ck) v(vctrl)
.endc
.end
