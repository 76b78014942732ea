* phasebuf: level-restoring phase buffer from the ring rail to full swing
.subckt phasebuf vdd vss in ph tap
Xbuf vdd vss in ph tap vdd phasebuf_held
.ends phasebuf

* The same buffer with its tap held high while run is low. A stopped ring has its rail cut and
* both divider nodes low, and with both taps low the divider's local clocks would all be high, so
* every clocked latch would fight its own keeper. Holding the 180 deg tap high gives those clocks
* a complementary state at rest. Every buffer carries the hold devices, so the eight stay matched.
.subckt phasebuf_held vdd vss in ph tap run

* first stage, long PMOS stays off with its gate at the ring rail
XM1P x1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.5 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ high |Vt| from the long channel; 0.7 of the first cut, it loads the ring node
XM1N x1 in vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.3 ad=0.406 as=0.406 pd=3.38 ps=3.38
Cw_x1 x1 vss 0.5f $ est. wire

* divider tap
XMTP tap x1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMTPH tap run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds tap high
XMTN tap x1 tn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.25 pd=3.58 ps=0.33 $ two in series, each twice a lone pull-down
XMTNH tn run vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.25 as=0.435 pd=0.33 ps=3.58 $ shared diffusion
Cw_tn tn vss 0.2f $ est. wire

* output chain into 50 fF
XM2P x2 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM2N x2 x1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Cw_x2 x2 vss 0.5f $ est. wire
XM3P x3 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM3N x3 x2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cw_x3 x3 vss 0.5f $ est. wire
XM4P ph x3 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 50 fF at 775 MHz
XM4N ph x3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends phasebuf_held
