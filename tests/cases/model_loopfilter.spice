* loop filter cut down to its passives and one switch, for the netlist reader
.subckt loopfilter vdd vss cp vctrl preset0 preset1 iso
XRZ vctrl zc vss sky130_fd_pr__res_high_po w=1.41 l=34 $ 8.1 kOhm
XC1_1 zc vss sky130_fd_pr__cap_mim_m3_1 w=67.4 l=67.4 $ 9.2 pF each
XC1_2 zc vss sky130_fd_pr__cap_mim_m3_1 w=67.4 l=67.4
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=35.9 l=35.9 $ 2.6 pF
XRD1 vlo dbot vss sky130_fd_pr__res_high_po w=1.41 l=19.6
XMNS2 mid isob vctrl vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
.ends loopfilter
.subckt other a b
XRZ a b 0 sky130_fd_pr__res_high_po w=1.41 l=10
.ends other
