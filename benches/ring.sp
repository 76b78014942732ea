* ring bench: band curves over the control window and start from a stop
.include circuits/vtoi.spice
.include circuits/ring.spice
.include circuits/bias.spice

.param code=0 tstep=26n t0=20n

* supplies and controls
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Vddb vddb 0 {vdd}
Ven en 0 pulse(0 {vdd} 2n 60p 60p 1 2)
Vb0 band0 0 {vdd*(code-2*floor(code/2))}
Vb1 band1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb2 band2 0 {vdd*floor(code/4)}

* control stepped over the window, seven points
Vc vctrl 0 pwl(0 {0.30*vdd}
+ {t0+1*tstep} {0.30*vdd} {t0+1*tstep+1n} {0.3567*vdd}
+ {t0+2*tstep} {0.3567*vdd} {t0+2*tstep+1n} {0.4133*vdd}
+ {t0+3*tstep} {0.4133*vdd} {t0+3*tstep+1n} {0.47*vdd}
+ {t0+4*tstep} {0.47*vdd} {t0+4*tstep+1n} {0.5267*vdd}
+ {t0+5*tstep} {0.5267*vdd} {t0+5*tstep+1n} {0.5833*vdd}
+ {t0+6*tstep} {0.5833*vdd} {t0+6*tstep+1n} {0.64*vdd})

* reference current from the bias cell, with the pump's input diode on ibp
XBIAS vddb 0 vddb ibp ib bias
XMPD ibp ibp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

XV vdd 0 vctrl en ib vring vtoi
XR vdd 0 vring band0 band1 band2 en n0p n0n n1p n1n n2p n2n n3p n3n ring

* phase buffer first stage on every node; one inverter stands for the two that it drives
.subckt bufin vdd in
XM1P x1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.5 ad=0.609 as=0.609 pd=4.78 ps=4.78
XM1N x1 in 0 0 sky130_fd_pr__nfet_01v8 w=1.4 l=0.3 ad=0.406 as=0.406 pd=3.38 ps=3.38
XM2P x2 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2N x2 x1 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cx2 x2 0 5f
.ends bufin
XL0 vddl n0p bufin
XL1 vddl n0n bufin
XL2 vddl n1p bufin
XL3 vddl n1n bufin
XL4 vddl n2p bufin
XL5 vddl n2n bufin
XL6 vddl n3p bufin
XL7 vddl n3n bufin

.option method=trap
.tran 10p {t0+7*tstep} 0 20p

.control
option numdgt=7
echo "# code vctrl f_mhz" > ring_curves.txt
echo "# code vctrl p_mw vring" > ring_power.txt

* band curves, one run a code
* The largest step grows with the code as the band's top frequency falls (1063 MHz in band 0 to 462
* in band 7 at tt), so every band takes about 47 steps a cycle at the top of the window, as band 0
* does at 20 ps. At tt against 20 ps in every band (scratch runs on the circuits of 1416c59,
* schematic) this took 145 CPU seconds to 110 and moved the slow bands' points by -0.18 % at most
* (fmin 279.6 to 279.5 MHz, overlap 71.53 to 71.46 %).
* Each level waits 8 ns and times the first three rising edges, so it needs 8 ns and three
* periods of the band at the bottom of the window. Band 7 at ss, -40 C, 1.71 V runs 178 MHz
* there and needs 24.8 ns, band 0 465 MHz and 14.5 ns, and each band between needs 1.4 to
* 1.6 ns more than the one before (clean-clone CI run at 3a77bc9), so a level lasts 16 ns in
* band 0 and 10/7 ns more a code, 26 ns in band 7. Against 26 ns in every band (scratch runs on
* the circuits of 1416c59, schematic) a tt run took 91 CPU seconds against 110, side by side.
* At tt, ss and ff and their -40 and 125 C crossings every point moved by 0.062 % or less but
* one, band 2 at 0.9 V at ss, -40 C, by -0.11 %, about what timing two periods at a 27 ps step
* resolves; fmin moved by none and fmax by 0.026 % at most.
foreach c 0 1 2 3 4 5 6 7
  let dwell = 16e-9 + 10e-9 * $c / 7
  set dwell_now = $&dwell
  alterparam code=$c
  alterparam tstep = $dwell_now
  reset
  let tmax = 20e-12 * (1 + 0.18 * $c)
  let tend = 20e-9 + 7 * dwell
  tran 10p $&tend 0 $&tmax
  let vsup = v(vdd)[0]
  let d = v(n0p) - v(n0n)
  let step = 0
  while step < 7
    let ts = 20e-9 + step * dwell + 8e-9
    let te = 20e-9 + (step + 1) * dwell
    let m_ta = 0
    let m_tb = 0
    meas tran m_ta when d=0 rise=1 from=$&ts to=$&te
    meas tran m_tb when d=0 rise=3 from=$&ts to=$&te
    meas tran m_idd avg i(Vdd) from=$&ts to=$&te
    meas tran m_vring avg v(vring) from=$&ts to=$&te
    let frac = 0.30 + 0.34 * step / 6
    let vc = frac * vsup
    if m_tb > m_ta
      let fm = 2e-6 / (m_tb - m_ta)
    else
      let fm = 0
    end
    let pm = -1000 * vsup * m_idd
    echo "$c $&vc $&fm" >> ring_curves.txt
    echo "$c $&vc $&pm $&m_vring" >> ring_power.txt
    let step = step + 1
  end
end

* start from a stop with no initial condition, slowest and fastest band at the window bottom
alterparam code=7
reset
tran 10p 30n 0 20p
wrdata ring_start_slow.txt v(en) v(n0p) v(n0n) v(vring)
alterparam code=0
reset
tran 10p 30n 0 20p
wrdata ring_start_fast.txt v(en) v(n0p) v(n0n) v(vring)
.endc
.end
