* loopfilter: second-order filter with preset sources and isolation T-switch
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

* preset sources: one resistor pair a level, switched at the rails, onto C1
* Each pair is a source of about 1 kOhm at its share of vdd, so C1 and C2 settle with
* about 80 ns. The switches sit at the rails, where their gates see the whole supply,
* because a switch inside the window has both halves near threshold at ss, -40 C.
* Every switch is off with preset 00, so lock and standby carry no divider current.
* The PMOS are at l=0.35 since at l=0.15 they leak about 26 nA/um at ff, 125 C.
* The resistors are trimmed so that each level is its share of vdd at tt, switches
* included. The NMOS are about 2.5 % of their resistor, because their on-resistance
* rises 80 % from -40 to 125 C and at 4 % moved the levels by 8 mV, while wider ones
* leak more onto C1 in standby (drain junctions and channel, about 1 nA at ff, 125 C).
XMPULO pu_lo lob vdd vdd sky130_fd_pr__pfet_01v8 w=55 l=0.35 ad=15.95 as=15.95 pd=110.58 ps=110.58
XRULO pu_lo zc vss sky130_fd_pr__res_high_po w=1.41 l=13.01 $ 3.21 kOhm
XRDLO pd_lo zc vss sky130_fd_pr__res_high_po w=1.41 l=4.99 $ 1.37 kOhm
XMNDLO pd_lo lo vss vss sky130_fd_pr__nfet_01v8 w=35 l=0.25 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMPUMD pu_md midb vdd vdd sky130_fd_pr__pfet_01v8 w=86 l=0.35 ad=24.94 as=24.94 pd=172.58 ps=172.58
XRUMD pu_md zc vss sky130_fd_pr__res_high_po w=1.41 l=7.87 $ 2.03 kOhm
XRDMD pd_md zc vss sky130_fd_pr__res_high_po w=1.41 l=6.98 $ 1.83 kOhm
XMNDMD pd_md mdsel vss vss sky130_fd_pr__nfet_01v8 w=27 l=0.25 ad=7.83 as=7.83 pd=54.58 ps=54.58
XMPUHI pu_hi hib vdd vdd sky130_fd_pr__pfet_01v8 w=117 l=0.35 ad=33.93 as=33.93 pd=234.58 ps=234.58
XRUHI pu_hi zc vss sky130_fd_pr__res_high_po w=1.41 l=5.46 $ 1.48 kOhm
XRDHI pd_hi zc vss sky130_fd_pr__res_high_po w=1.41 l=10.83 $ 2.71 kOhm
XMNDHI pd_hi hi vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.25 ad=5.22 as=5.22 pd=36.58 ps=36.58

* wire estimates
Cw_pu_lo pu_lo vss 2f $ est. wire
Cw_pd_lo pd_lo vss 2f $ est. wire
Cw_pu_md pu_md vss 2f $ est. wire
Cw_pd_md pd_md vss 2f $ est. wire
Cw_pu_hi pu_hi vss 2f $ est. wire
Cw_pd_hi pd_hi vss 2f $ est. wire
Cw_mid mid vss 1f $ est. wire
Cw_fout fout vss 1f $ est. wire
Cw_zc zc vss 3f $ est. wire
Cw_isob isob vss 1f $ est. wire
.ends loopfilter
