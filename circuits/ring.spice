* ring: four-stage pseudo-differential ring oscillator with V-to-I feed and 3-bit bank
* phase k (k*45 deg): 0 n0p, 1 n1n, 2 n2p, 3 n3n, 4 n0n, 5 n1p, 6 n2n, 7 n3p; divider taps n0p (0) and n0n (180)
.subckt ring vdd vss vctrl band0 band1 band2 en ib n0p n0n n1p n1n n2p n2n n3p n3n

* enable and hold release
XMENP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMENN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMHDP hdly en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHDN hdlyr en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRHD hdly hdlyr vss sky130_fd_pr__res_high_po w=0.35 l=107 $ 100 kOhm, RC sets the release
XCHD hdly vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 35 fF, release about 2.5 ns after en
XMHBP holdb hdly vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHBN holdb hdly vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMHLP hold holdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the stop hold gates
XMHLN hold holdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bypass release
* The bypass holds pf on ib until well after the feed switch has closed, because
* the fixed source's drain falls about 0.6 V then and kicks pf through its Cgd.
* The kick decays through the reference diode while pf is still tied to it.
XMBDP bdly en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBDN bdlyr en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRBD bdly bdlyr vss sky130_fd_pr__res_high_po w=0.35 l=214 $ 200 kOhm
XCBD bdly vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ 1.07 pF, release about 150 ns after en
XMB1P bypb bdly vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, the input ramps slowly
XMB1N bypb bdly vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB2P byp bypb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2N byp bypb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* kick cancel
* enbb rises as the drain falls, and XMCK puts back the charge that the drain's
* fall takes from pf through the fixed source's gate. XMCK is a PMOS of the fixed
* source's length with its gate on pf, so its channel and overlap charge follow
* the kick over the corners, which a MIM capacitor's charge does not.
XMKP enbb enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKN enbb enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCK enbb pf enbb vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ about 35 fC into pf at every corner

* reference diode and filtered gate
XMREF ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA from the bias
XRF ib pf vss sky130_fd_pr__res_high_po w=0.35 l=400 $ with CF, about 80 kHz
XCF pf vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF to vdd, so the gate follows the supply
XMBYN ib byp pf vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bypass while stopped and for about 150 ns after en
XMBYP ib bypb pf vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDYN pf bypb pf vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half-size dummies take back the bypass's channel charge
XMDYP pf byp pf vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* fixed source
XMFIX fixd pf vdd vdd sky130_fd_pr__pfet_01v8 w=180 l=0.5 ad=52.2 as=52.2 pd=360.58 ps=360.58 $ 22.5 units of ib, scaled with the stages
XMFSW vring enb fixd vdd sky130_fd_pr__pfet_01v8 w=90 l=0.15 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ feed cut while stopped

* V-to-I bias
XMNBP nbias ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA
XMNBD nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for matching
XMTN tailn nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA
XMTP tailp ib vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 20 uA

* V-to-I amplifier, NMOS and PMOS pairs summed at gv
XMIN1 dn1 vres tailn vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ NMOS pair works at the top of the window
XMIN2 gv vctrl tailn vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMLP1 dn1 dn1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ short for headroom at ss, -40 C
XMLP2 gv dn1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMIP1 dp1 vres tailp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PMOS pair works at the bottom, short for low |Vt|
XMIP2 gv vctrl tailp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLN1 dp1 dp1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for matching
XMLN2 gv dp1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCC gv vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, dominant pole

* V-to-I output, vres follows vctrl
XMVO vres gv vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.3 um keeps |Vt| low enough at ss, -40 C
XRV vres vss vss sky130_fd_pr__res_high_po w=1 l=60 $ about 20 kOhm, 27 to 58 uA over the window
XMVM vid gv vdd vdd sky130_fd_pr__pfet_01v8 w=190 l=0.3 ad=55.1 as=55.1 pd=380.58 ps=380.58 $ 23.75 times the resistor current, for the floorplan's wire at ss, -40 C
XMVSW vring enb vid vdd sky130_fd_pr__pfet_01v8 w=114 l=0.15 ad=33.06 as=33.06 pd=228.58 ps=228.58 $ feed cut while stopped

* rail
XCR vring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ rail decoupling
Cw_vring vring vss 3f $ est. wire
Cw_pf pf vss 1f $ est. wire
Cw_gv gv vss 1f $ est. wire
Cw_byp byp vss 1f $ est. wire
Cw_bypb bypb vss 1f $ est. wire
Cw_enbb enbb vss 1f $ est. wire

* stage 0, inputs crossed
XM0PP n0p n3n vring vring sky130_fd_pr__pfet_01v8 w=13.5 l=0.15 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ minimum length, |Vt| rises steeply above it; 1.5 times the first cut, so the fixed wire and buffer load weigh less
XM0PN n0p n3n vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ minimum length for speed at ss, -40 C
XM0NP n0n n3p vring vring sky130_fd_pr__pfet_01v8 w=13.5 l=0.15 ad=3.915 as=3.915 pd=27.58 ps=27.58
XM0NN n0n n3p vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM0XPP n0p n0n vring vring sky130_fd_pr__pfet_01v8 w=6.75 l=0.15 ad=1.9575 as=1.9575 pd=14.08 ps=14.08 $ cross pair, half the inverter, so common mode cannot latch
XM0XPN n0p n0n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM0XNP n0n n0p vring vring sky130_fd_pr__pfet_01v8 w=6.75 l=0.15 ad=1.9575 as=1.9575 pd=14.08 ps=14.08
XM0XNN n0n n0p vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMHN0P n0p hold vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ stop hold, n0p low
XC0a_n0p n0p b0_n0p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ unit, grown with the stages so band 7 stays under 400 MHz at ff, 125 C
* The keeper ties an open bank's lower plate to its node at the top of each swing,
* so the switch never clamps the plate below vss and leakage cannot move it after en
* or a band change. It is off while the bank is on.
XS0_n0p b0_n0p band0 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ switch scaled with its capacitors
XK0_n0p n0p band0 b0_n0p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, its own capacitance slows band 0
XC1a_n0p n0p b1_n0p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XC1b_n0p n0p b1_n0p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XS1_n0p b1_n0p band1 vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
XK1_n0p n0p band1 b1_n0p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC2a_n0p n0p b2_n0p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XC2b_n0p n0p b2_n0p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XC2c_n0p n0p b2_n0p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XC2d_n0p n0p b2_n0p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XS2_n0p b2_n0p band2 vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78
XK2_n0p n0p band2 b2_n0p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cw_n0p n0p vss 12.27f $ wire, from circuits/ring_floorplan.py
Cw_b0_n0p b0_n0p vss 1.50f $ plate and riser, from circuits/ring_floorplan.py
Cw_b1_n0p b1_n0p vss 2.56f $ plate and riser, from circuits/ring_floorplan.py
Cw_b2_n0p b2_n0p vss 3.88f $ plate and riser, from circuits/ring_floorplan.py
XMHN0N n0n vss vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ dummy hold, equal load on every node
XC0a_n0n n0n b0_n0n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XS0_n0n b0_n0n band0 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XK0_n0n n0n band0 b0_n0n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC1a_n0n n0n b1_n0n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XC1b_n0n n0n b1_n0n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XS1_n0n b1_n0n band1 vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
XK1_n0n n0n band1 b1_n0n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC2a_n0n n0n b2_n0n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XC2b_n0n n0n b2_n0n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XC2c_n0n n0n b2_n0n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XC2d_n0n n0n b2_n0n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XS2_n0n b2_n0n band2 vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78
XK2_n0n n0n band2 b2_n0n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cw_n0n n0n vss 12.27f $ wire, from circuits/ring_floorplan.py
Cw_b0_n0n b0_n0n vss 1.50f $ plate and riser, from circuits/ring_floorplan.py
Cw_b1_n0n b1_n0n vss 2.56f $ plate and riser, from circuits/ring_floorplan.py
Cw_b2_n0n b2_n0n vss 3.88f $ plate and riser, from circuits/ring_floorplan.py

* stage 1
XM1PP n1p n0p vring vring sky130_fd_pr__pfet_01v8 w=13.5 l=0.15 ad=3.915 as=3.915 pd=27.58 ps=27.58
XM1PN n1p n0p vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM1NP n1n n0n vring vring sky130_fd_pr__pfet_01v8 w=13.5 l=0.15 ad=3.915 as=3.915 pd=27.58 ps=27.58
XM1NN n1n n0n vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM1XPP n1p n1n vring vring sky130_fd_pr__pfet_01v8 w=6.75 l=0.15 ad=1.9575 as=1.9575 pd=14.08 ps=14.08 $ cross pair
XM1XPN n1p n1n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM1XNP n1n n1p vring vring sky130_fd_pr__pfet_01v8 w=6.75 l=0.15 ad=1.9575 as=1.9575 pd=14.08 ps=14.08
XM1XNN n1n n1p vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMHN1P n1p vss vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XC0a_n1p n1p b0_n1p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XS0_n1p b0_n1p band0 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XK0_n1p n1p band0 b0_n1p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC1a_n1p n1p b1_n1p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XC1b_n1p n1p b1_n1p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XS1_n1p b1_n1p band1 vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
XK1_n1p n1p band1 b1_n1p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC2a_n1p n1p b2_n1p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XC2b_n1p n1p b2_n1p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XC2c_n1p n1p b2_n1p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XC2d_n1p n1p b2_n1p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XS2_n1p b2_n1p band2 vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78
XK2_n1p n1p band2 b2_n1p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cw_n1p n1p vss 12.45f $ wire, from circuits/ring_floorplan.py
Cw_b0_n1p b0_n1p vss 1.50f $ plate and riser, from circuits/ring_floorplan.py
Cw_b1_n1p b1_n1p vss 2.56f $ plate and riser, from circuits/ring_floorplan.py
Cw_b2_n1p b2_n1p vss 3.88f $ plate and riser, from circuits/ring_floorplan.py
XMHN1N n1n vss vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XC0a_n1n n1n b0_n1n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XS0_n1n b0_n1n band0 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XK0_n1n n1n band0 b0_n1n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC1a_n1n n1n b1_n1n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XC1b_n1n n1n b1_n1n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XS1_n1n b1_n1n band1 vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
XK1_n1n n1n band1 b1_n1n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC2a_n1n n1n b2_n1n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XC2b_n1n n1n b2_n1n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XC2c_n1n n1n b2_n1n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XC2d_n1n n1n b2_n1n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XS2_n1n b2_n1n band2 vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78
XK2_n1n n1n band2 b2_n1n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cw_n1n n1n vss 12.45f $ wire, from circuits/ring_floorplan.py
Cw_b0_n1n b0_n1n vss 1.50f $ plate and riser, from circuits/ring_floorplan.py
Cw_b1_n1n b1_n1n vss 2.56f $ plate and riser, from circuits/ring_floorplan.py
Cw_b2_n1n b2_n1n vss 3.88f $ plate and riser, from circuits/ring_floorplan.py

* stage 2
XM2PP n2p n1p vring vring sky130_fd_pr__pfet_01v8 w=13.5 l=0.15 ad=3.915 as=3.915 pd=27.58 ps=27.58
XM2PN n2p n1p vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2NP n2n n1n vring vring sky130_fd_pr__pfet_01v8 w=13.5 l=0.15 ad=3.915 as=3.915 pd=27.58 ps=27.58
XM2NN n2n n1n vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2XPP n2p n2n vring vring sky130_fd_pr__pfet_01v8 w=6.75 l=0.15 ad=1.9575 as=1.9575 pd=14.08 ps=14.08 $ cross pair
XM2XPN n2p n2n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM2XNP n2n n2p vring vring sky130_fd_pr__pfet_01v8 w=6.75 l=0.15 ad=1.9575 as=1.9575 pd=14.08 ps=14.08
XM2XNN n2n n2p vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMHN2P n2p vss vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XC0a_n2p n2p b0_n2p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XS0_n2p b0_n2p band0 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XK0_n2p n2p band0 b0_n2p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC1a_n2p n2p b1_n2p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XC1b_n2p n2p b1_n2p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XS1_n2p b1_n2p band1 vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
XK1_n2p n2p band1 b1_n2p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC2a_n2p n2p b2_n2p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XC2b_n2p n2p b2_n2p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XC2c_n2p n2p b2_n2p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XC2d_n2p n2p b2_n2p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XS2_n2p b2_n2p band2 vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78
XK2_n2p n2p band2 b2_n2p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cw_n2p n2p vss 12.27f $ wire, from circuits/ring_floorplan.py
Cw_b0_n2p b0_n2p vss 1.50f $ plate and riser, from circuits/ring_floorplan.py
Cw_b1_n2p b1_n2p vss 2.56f $ plate and riser, from circuits/ring_floorplan.py
Cw_b2_n2p b2_n2p vss 3.88f $ plate and riser, from circuits/ring_floorplan.py
XMHN2N n2n vss vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XC0a_n2n n2n b0_n2n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XS0_n2n b0_n2n band0 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XK0_n2n n2n band0 b0_n2n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC1a_n2n n2n b1_n2n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XC1b_n2n n2n b1_n2n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XS1_n2n b1_n2n band1 vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
XK1_n2n n2n band1 b1_n2n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC2a_n2n n2n b2_n2n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XC2b_n2n n2n b2_n2n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XC2c_n2n n2n b2_n2n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XC2d_n2n n2n b2_n2n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XS2_n2n b2_n2n band2 vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78
XK2_n2n n2n band2 b2_n2n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cw_n2n n2n vss 12.27f $ wire, from circuits/ring_floorplan.py
Cw_b0_n2n b0_n2n vss 1.50f $ plate and riser, from circuits/ring_floorplan.py
Cw_b1_n2n b1_n2n vss 2.56f $ plate and riser, from circuits/ring_floorplan.py
Cw_b2_n2n b2_n2n vss 3.88f $ plate and riser, from circuits/ring_floorplan.py

* stage 3
XM3PP n3p n2p vring vring sky130_fd_pr__pfet_01v8 w=13.5 l=0.15 ad=3.915 as=3.915 pd=27.58 ps=27.58
XM3PN n3p n2p vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM3NP n3n n2n vring vring sky130_fd_pr__pfet_01v8 w=13.5 l=0.15 ad=3.915 as=3.915 pd=27.58 ps=27.58
XM3NN n3n n2n vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM3XPP n3p n3n vring vring sky130_fd_pr__pfet_01v8 w=6.75 l=0.15 ad=1.9575 as=1.9575 pd=14.08 ps=14.08 $ cross pair
XM3XPN n3p n3n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM3XNP n3n n3p vring vring sky130_fd_pr__pfet_01v8 w=6.75 l=0.15 ad=1.9575 as=1.9575 pd=14.08 ps=14.08
XM3XNN n3n n3p vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMHN3P n3p hold vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ stop hold, n3p low sets n0n high
XC0a_n3p n3p b0_n3p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XS0_n3p b0_n3p band0 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XK0_n3p n3p band0 b0_n3p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC1a_n3p n3p b1_n3p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XC1b_n3p n3p b1_n3p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XS1_n3p b1_n3p band1 vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
XK1_n3p n3p band1 b1_n3p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC2a_n3p n3p b2_n3p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XC2b_n3p n3p b2_n3p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XC2c_n3p n3p b2_n3p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XC2d_n3p n3p b2_n3p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XS2_n3p b2_n3p band2 vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78
XK2_n3p n3p band2 b2_n3p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cw_n3p n3p vss 12.69f $ wire, from circuits/ring_floorplan.py
Cw_b0_n3p b0_n3p vss 1.50f $ plate and riser, from circuits/ring_floorplan.py
Cw_b1_n3p b1_n3p vss 2.56f $ plate and riser, from circuits/ring_floorplan.py
Cw_b2_n3p b2_n3p vss 3.88f $ plate and riser, from circuits/ring_floorplan.py
XMHN3N n3n vss vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XC0a_n3n n3n b0_n3n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XS0_n3n b0_n3n band0 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XK0_n3n n3n band0 b0_n3n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC1a_n3n n3n b1_n3n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XC1b_n3n n3n b1_n3n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XS1_n3n b1_n3n band1 vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
XK1_n3n n3n band1 b1_n3n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC2a_n3n n3n b2_n3n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XC2b_n3n n3n b2_n3n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XC2c_n3n n3n b2_n3n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XC2d_n3n n3n b2_n3n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XS2_n3n b2_n3n band2 vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78
XK2_n3n n3n band2 b2_n3n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cw_n3n n3n vss 12.69f $ wire, from circuits/ring_floorplan.py
Cw_b0_n3n b0_n3n vss 1.50f $ plate and riser, from circuits/ring_floorplan.py
Cw_b1_n3n b1_n3n vss 2.56f $ plate and riser, from circuits/ring_floorplan.py
Cw_b2_n3n b2_n3n vss 3.88f $ plate and riser, from circuits/ring_floorplan.py

.ends ring
