* ring: four-stage pseudo-differential ring oscillator with 3-bit bank, fed on vring by vtoi
* phase k (k*45 deg): 0 n0p, 1 n1n, 2 n2p, 3 n3n, 4 n0n, 5 n1p, 6 n2n, 7 n3p; divider taps n0p (0) and n0n (180)
.subckt ring vdd vss vring band0 band1 band2 en n0p n0n n1p n1n n2p n2n n3p n3n

* hold release
XMHDP hdly en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHDN hdlyr en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRHD hdly hdlyr vss sky130_fd_pr__res_high_po w=0.35 l=107 $ 100 kOhm, RC sets the release
XCHD hdly vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 35 fF, release about 2.5 ns after en
XMHBP holdb hdly vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHBN holdb hdly vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMHLP hold holdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the stop hold gates
XMHLN hold holdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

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

.ends ring
