* pump bench: static phase error of the PFD, charge pump and loop filter over the control window, driven as in the loop
.include circuits/pfd.spice
.include circuits/chargepump.spice
.include circuits/loopfilter.spice
.include circuits/bias.spice
.include circuits/strobe.spice
.include circuits/divclk.spice

* tref is set from a short first run so that the reference lands on the divider's first edge
.param frac=0.47 tref=8.8n fvco=775e6

* supplies; the bias and the strobe have their own rails so Vdd carries only the PFD, pump and filter
Vdd vdd 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}
Vdd_div vdd_div 0 {vdd}

* the project's bias: 10 uA from ibp, ibn into a diode as the ring would take it
Xbias vdd_bias 0 vdd_bias ib ibn bias
XMring ibn ibn vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Ven en_src 0 pwl(0 0 1n 0 1.1n {vdd})
Ren en_src en 1k

* divider output: the strobe on taps at 775 MHz retimes mod0 pulses 31 half periods (20 ns,
* N = 15.5) apart, so its edges come from either tap in turn, and div drives the PFD and the
* logic's div_clk. The taps lag mod0 by tclk, so mod0 sets up about 0.35 ns before its sampling
* edge at tt. The first pulse comes 12 half periods after tclk: at 8 the run synchroniser was
* not yet through and the first edge came 3 ns late, at 12 it came as the later ones do (tt,
* scratch runs on the circuits of 1416c59). A fourth pulse follows the third by 8 half periods,
* so that down runs alone right after up alone. The taps run from the start to 8 half periods
* after the first pulse, from 3 before to 8 after the second, and from 3 before the third to 8
* after the fourth, around mod0's pulses and the strobe's edges, and rest at the extreme they
* reached in between, so gp and gn stay smooth and in phase with a free-running clock.
.param hcl={0.5/fvco} tclk=0.3n lead=12
.func tap(u) {(u <= 8 || (u >= 28 && u <= 39) || (u >= 59 && u <= 78)) ? cos(pi*(u + lead))
+ : (u < 28 ? cos(pi*(8 + lead)) : (u < 59 ? cos(pi*(39 + lead)) : cos(pi*(78 + lead))))}
Bgp gp 0 V = {vdd/2} + {vdd/2} * tap((time-tclk)/hcl - lead)
Bgn gn 0 V = {vdd} - v(gp)
Rgp gp gpi 1k
Rgn gn gni 1k
XTPP ckp gpi vdd_div vdd_div sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XTPN ckp gpi 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08
XTNP ckn gni vdd_div vdd_div sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XTNN ckn gni 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08
Cwp ckp 0 3f
Cwn ckn 0 3f
Vrun run 0 pwl(0 0 0.5n 0 0.6n {vdd})
.param m1={tclk + lead*hcl} m2={m1 + 31*hcl} m3={m2 + 31*hcl} m4={m3 + 8*hcl}
Vmod mod_src 0 pwl(0 0 {m1} 0 {m1+50p} {vdd} {m1+2.55n} {vdd} {m1+2.6n} 0
+ {m2} 0 {m2+50p} {vdd} {m2+2.55n} {vdd} {m2+2.6n} 0
+ {m3} 0 {m3+50p} {vdd} {m3+2.55n} {vdd} {m3+2.6n} 0
+ {m4} 0 {m4+50p} {vdd} {m4+2.55n} {vdd} {m4+2.6n} 0)
Rmod mod_src mod0 2k
Xstrobe vdd_div 0 ckp ckn mod0 run rst div strobe
Crst rst 0 30f $ the divider cells' reset inputs
Cw_div div 0 2f $ wire to the PFD, as in the PLL netlist
Xdivclk vdd_div 0 div divclk

* reference as the loop bench drives it: 100 ps edges through 500 Ohm
* Two edges on the divider's, then up alone for 15 ns (reference 15 ns before the third
* divider edge) and down alone for 15 ns (reference 15 ns after the fourth, which comes 8 half
* periods after the third). The first meeting carries the start-up and is left out; the second
* is measured. At 5ad033f a third meeting read within 0.11 ps of the second at every window
* point at tt, and the mean of the two read 1.2 ps less than the second alone at ff's worst
* point, so one is measured.
Vref ref_src 0 pwl(
+ 0 0 {tref} 0 {tref+0.1n} {vdd} {tref+2.5n} {vdd} {tref+2.6n} 0
+ {tref+20n} 0 {tref+20.1n} {vdd} {tref+22.5n} {vdd} {tref+22.6n} 0
+ {tref+25n} 0 {tref+25.1n} {vdd} {tref+27.5n} {vdd} {tref+27.6n} 0
+ {tref+55n+8*hcl} 0 {tref+55.1n+8*hcl} {vdd} {tref+57.5n+8*hcl} {vdd} {tref+57.6n+8*hcl} 0)
Rref ref_src ref 500

* device under test
* Vout reads the pump's current into the filter, which starts from the window point and is not held.
Xpfd vdd 0 ref div en up upb dn dnb pfd
Xcp vdd 0 up upb dn dnb en ib cpo chargepump
Vout cpo cp 0
Xlf vdd 0 cp vctrl 0 0 0 loopfilter
Cw_cp cp 0 1f
Cw_vctrl vctrl 0 2f

* the ring's V-to-I gates on vctrl
XMvn 0 vctrl 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMvp vdd vctrl vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ic v(vctrl)={frac*vdd} v(cp)={frac*vdd} v(xlf.zc)={frac*vdd}

* ngspice caps the step at tstep, so a long step needs trtol=1 to keep the net charge within a few
* ps of a short one. At tt (scratch runs on the circuits of 1416c59, schematic) the five window
* points read -7.7, -7.0, -2.1, +4.4 and +2.3 ps at 50 ps, -6.5, -8.3, -1.4, +4.5 and +2.3 ps at
* 100 ps, and -4.1, -5.6, -0.6, +4.3 and +1.1 ps at 5 ps, so 100 ps errs no more than 50 ps did
* (2.7 ps at most against 3.6) for about a sixth less CPU. That was with the first divider edge at
* 20.7 ns and 20 ns between the third and fourth. With the early first pulse and the fourth edge
* 8 half periods after the third (same circuits) the points read -4.8, -7.7, -1.0, +4.6 and +2.0 ps
* at 100 ps and the same as before at 5 ps, and a run took 53 CPU seconds against 72 for the
* earlier schedule, both run side by side.
.option method=trap trtol=1
.tran 100p {tref+56n+8*hcl}

.control
set noaskquit
compose fracs values 0.30 0.385 0.47 0.555 0.64
let point = 0
let f = 0

* Vectors live in the plot of their own run, so the reference's start is kept as a variable.
tran 100p 15n
let half = v(vdd)[0] / 2
meas tran t_div when v(div)=$&half rise=1
let t_ref = t_div - 52e-12
set t_start = $&t_ref
alterparam tref = $t_start

echo "# point frac vdd tref" > pump_points.txt
while point < 5
  let f = fracs[point]
  alterparam frac = $&f
  reset
  run
  let p = point + 1
  wrdata pump_wave_$&p i(vout) v(up) v(dn) i(vdd) v(ref) v(div)
  let vddv = v(vdd)[0]
  echo "$&p $&f $&vddv $t_start" >> pump_points.txt
  let point = point + 1
end
.endc
.end
