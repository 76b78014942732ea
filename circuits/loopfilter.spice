* loopfilter: second-order filter with preset divider and isolation T-switch
.subckt loopfilter vdd vss cp vctrl preset0 preset1 iso

* filter: R 8.1 kOhm, C1 73.5 pF, C2 2.6 pF
* R is 230 Ohm/um of l at w=1.41 plus 220 Ohm of head. C1 is eight equal squares,
* C2 one square, both 2.02 fF/um2, so a new value only changes l or the squares' side.
XRZ vctrl zc vss sky130_fd_pr__res_high_po w=1.41 l=34 $ 8.1 kOhm
XC1_1 zc vss sky130_fd_pr__cap_mim_m3_1 w=67.4 l=67.4 $ 9.2 pF each
XC1_2 zc vss sky130_fd_pr__cap_mim_m3_1 w=67.4 l=67.4
XC1_3 zc vss sky130_fd_pr__cap_mim_m3_1 w=67.4 l=67.4
XC1_4 zc vss sky130_fd_pr__cap_mim_m3_1 w=67.4 l=67.4
XC1_5 zc vss sky130_fd_pr__cap_mim_m3_1 w=67.4 l=67.4
XC1_6 zc vss sky130_fd_pr__cap_mim_m3_1 w=67.4 l=67.4
XC1_7 zc vss sky130_fd_pr__cap_mim_m3_1 w=67.4 l=67.4
XC1_8 zc vss sky130_fd_pr__cap_mim_m3_1 w=67.4 l=67.4
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=35.9 l=35.9 $ 2.6 pF

* isolation T-switch, closed when iso = 0
* At ss, -40 C, 1.71 V both halves are near threshold from about 0.85 to 1.05 V,
* so the switch drops 0.3 V at the window top. Doubling the PMOS gains only 15 mV
* there and adds channel charge to the iso kick, so the pump tolerates the drop.
XMPISO isob iso vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNISO isob iso vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNS1 cp isob mid vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide: the pump current passes through S1 and S2
XMPS1 cp iso mid vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNS2 mid isob vctrl vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPS2 mid iso vctrl vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNS3 mid iso fout vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ carries only leakage
XMPS3 mid isob fout vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* The follower holds cp as well, because a floating cp drifts to about 1.5 V at ss
* in a long standby and would dump that charge on vctrl at wake.
XMNS4 cp iso fout vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ carries only leakage
XMPS4 cp isob fout vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* standby follower: holds mid at vctrl so the open S2 sees no voltage
* Powered only while iso = 1. Complementary pairs cover the whole window.
XMPFS fsw isob vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRFB fsw fb vss sky130_fd_pr__res_high_po w=0.35 l=100 $ about 100 kOhm, 10 uA in standby
XMNFB fb fb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNFO fb isob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNFT ft fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 2 uA tail
XMNFP fpb fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPFP fpb fpb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPFT fpt fpb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF1 fl vctrl ft vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF2 fout fout ft vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF3 fl fl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF4 fout fl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF1 flp vctrl fpt vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPF2 fout fout fpt vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNF3 flp flp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNF4 fout flp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* preset decode: 01 v_lo, 10 v_mid, 11 v_hi
XMPP0 p0b preset0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNP0 p0b preset0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPP1 p1b preset1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNP1 p1b preset1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPDLA lob preset0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPDLB lob p1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNDLA lob preset0 n_dl vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNDLB n_dl p1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPLO lo lob vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNLO lo lob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPDMA midb p0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPDMB midb preset1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNDMA midb p0b n_dm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNDMB n_dm preset1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPMD mdsel midb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNMD mdsel midb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPDHA hib preset0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPDHB hib preset1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNDHA hib preset0 n_dh vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNDHB n_dh preset1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPHI hi hib vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNHI hi hib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPOA pon_1 preset0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPOB ponb preset1 pon_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNOA ponb preset0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNOB ponb preset1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPON pon ponb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNON pon ponb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* preset divider, 0.30, 0.47 and 0.64 of vdd, on only while a level is selected
* About 16 kOhm in all, so C1 + C2 charge within 2 us through the middle tap.
XMPDT dtop ponb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ small beside the 16 kOhm divider
XRD4 dtop vhi vss sky130_fd_pr__res_high_po w=1.41 l=23.25
XRD3 vhi vmid vss sky130_fd_pr__res_high_po w=1.41 l=11.06
XRD2 vmid vlo vss sky130_fd_pr__res_high_po w=1.41 l=11.06
XRD1 vlo dbot vss sky130_fd_pr__res_high_po w=1.41 l=19.6
XMNDB dbot pon vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small beside the 16 kOhm divider

* level switches onto a shared node, then one switch onto vctrl
* In standby the off divider floats up to about 1.6 V at ff, 125 C, and the level
* PMOS leak 23 nA from it. The follower holds level at vctrl there, so that leak
* goes into the follower and the series switch sees no voltage.
XMNSLO vlo lo level vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ well under the divider's 4 kOhm source resistance
XMPSLO vlo lob level vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNSMD vmid mdsel level vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPSMD vmid midb level vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNSHI vhi hi level vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPSHI vhi hib level vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNSPR level pon vctrl vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as wide as S2, so the preset path is no slower
XMPSPR level ponb vctrl vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNLH level iso fout vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ carries only leakage
XMPLH level isob fout vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* bypass across R so C1 charges directly
XMNSBY vctrl pon zc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPSBY vctrl ponb zc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimates
Cw_mid mid vss 1f $ est. wire
Cw_fout fout vss 1f $ est. wire
Cw_zc zc vss 3f $ est. wire
Cw_vlo vlo vss 1f $ est. wire
Cw_vmid vmid vss 1f $ est. wire
Cw_vhi vhi vss 1f $ est. wire
Cw_level level vss 2f $ est. wire
Cw_isob isob vss 1f $ est. wire
Cw_pon pon vss 1f $ est. wire
Cw_ponb ponb vss 1f $ est. wire
.ends loopfilter
