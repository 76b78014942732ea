* bias: temperature-flattened 10 uA references for the pump and the ring
.subckt bias vdd vss en ibp ibn

* enable inverter
XMPI enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNI enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* beta multiplier, about 4.3 uA a branch at tt
XMN1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* K = 4
XMN2 pgate ngate nsource vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 21 kOhm
XR1 nsource vss vss sky130_fd_pr__res_high_po w=1 l=64
* wide so that VSG stays near 1.24 V at ss, -40 C
XMP1 ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up
* The kick pulls pgate to vss rather than into ngate. A pgate-to-ngate kick
* holds a second stable point with ngate near 0.58 V at ss, -40 C, 1.71 V.
* weak pull-up, well under 1 uA
XMPS1 kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
* holds kick low once Ib flows
XMNS2 kick ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNS3 pgate kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNS4 kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* shutdown
XMPD pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND ngate enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* VGS over R
* MN4 runs on Ib in weak inversion, so its VGS falls about 0.6 mV/K and
* this current falls with temperature while Ib rises about 1.4 times.
* Equal shares of the two keep the sum within 1 % from -40 to 125 C.
XMP3 follow pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* wide for weak inversion
XMN4 follow sense vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN5 ctat follow vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD2 ctat ctat vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPX sense ctat vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 98 kOhm, about 5.8 uA at tt
XR2 sense vss vss sky130_fd_pr__res_high_po w=0.5 l=150
* Miller capacitor across MN4. The loop through MN4 and the ctat mirror has
* two high-impedance nodes and oscillates without it. About 0.8 pF.
XC1 follow sense sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* sum, Ib plus the VGS over R current, about 10 uA
XMN9 sum follow vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN6 sum ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPS sum sum vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* outputs
XMPO ibp sum vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP7 outgate sum vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN7 outgate outgate vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN8 ibn outgate vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

Cw_enb enb vss 1f $ est. wire
Cw_ngate ngate vss 2f $ est. wire
Cw_pgate pgate vss 2f $ est. wire
Cw_follow follow vss 1f $ est. wire
Cw_sense sense vss 1f $ est. wire
Cw_ctat ctat vss 1f $ est. wire
Cw_sum sum vss 2f $ est. wire
Cw_outgate outgate vss 1f $ est. wire
.ends bias
