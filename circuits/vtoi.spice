* vtoi: the ring's feed, a V-to-I converter and a fixed source on vring, cut while stopped
.subckt vtoi vdd vss vctrl en ib vring

* enable
XMENP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMENN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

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

.ends vtoi
