* pump bench: static phase error of the PFD, charge pump and loop filter over the control window
.include circuits/pfd.spice
.include circuits/chargepump.spice
.include circuits/loopfilter.spice
.include circuits/bias.spice

.param frac=0.47

* supplies; the bias has its own rail so Vdd carries only the PFD, pump and filter
Vdd vdd 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}

* the project's bias: 10 uA from ibp, ibn into a diode as the ring would take it
Xbias vdd_bias 0 vdd_bias ib ibn bias
XMring ibn ibn vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Ven en_src 0 pwl(0 0 1n 0 1.1n {vdd})
Ren en_src en 1k

* clocks at 50 MHz, 100 ps edges through 1 kOhm
* Three cycles at zero offset, then up alone for 15 ns (reference at 65 ns, divider
* at 80 ns) and down alone for 15 ns (divider at 90 ns, reference at 105 ns).
Vref ref_src 0 pwl(
+ 0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 25n 0
+ 25.1n {vdd} 30n {vdd} 30.1n 0 45n 0 45.1n {vdd} 50n {vdd}
+ 50.1n 0 65n 0 65.1n {vdd} 70n {vdd} 70.1n 0 105n 0
+ 105.1n {vdd} 110n {vdd} 110.1n 0)
Vdiv div_src 0 pwl(
+ 0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 25n 0
+ 25.1n {vdd} 30n {vdd} 30.1n 0 45n 0 45.1n {vdd} 50n {vdd}
+ 50.1n 0 80n 0 80.1n {vdd} 85n {vdd} 85.1n 0 90n 0
+ 90.1n {vdd} 95n {vdd} 95.1n 0)
Rref ref_src ref 1k
Rdiv div_src div 1k
Cw_ref ref 0 2f
Cw_div div 0 2f

* device under test
Xpfd vdd 0 ref div en up upb dn dnb pfd
Xcp vdd 0 up upb dn dnb en ib cp chargepump
Xlf vdd 0 cp vctrl 0 0 0 loopfilter

* vctrl held at the window point; the ring's V-to-I gate as load
Vhold vctrl 0 {frac*vdd}
XMload 0 vctrl 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ngspice caps the step at tstep, so 50 ps needs trtol=1 to keep the net charge
* within a few ps of a 5 ps run.
.option method=trap trtol=1
.tran 50p 107n

.control
set noaskquit
compose fracs values 0.30 0.385 0.47 0.555 0.64
let point = 0
echo "# point frac vdd" > pump_points.txt
while point < 5
  let f = fracs[point]
  alterparam frac = $&f
  reset
  run
  let p = point + 1
  wrdata pump_wave_$&p i(vhold) v(up) v(dn) i(vdd)
  let vddv = v(vdd)[0]
  echo "$&p $&f $&vddv" >> pump_points.txt
  let point = point + 1
end
.endc
.end
