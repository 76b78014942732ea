* div23: 2/3 divider cell, static transmission-gate latches
.subckt div23 vdd vss ck modin p rst out modout pre pm

* clock and reset complements
XMP1 ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN1 ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cw_ckb ckb vss 1f $ est. wire
XMP27 rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN27 rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* next state, dq = not(out or modout and p)
* While rst every cell's clock rests low, so the master already holds the next state of the
* preset and the first clock edge after release needs no settling of dq. Clearing dq with rst
* made that edge late by a period at ss, 775 MHz whenever p = 0.
XMP2 dq2 out vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.2 pd=3.1 ps=1.6 $ two in series
XMP4 dq modout dq2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.2 pd=3.1 ps=1.6 $ shared diffusion
XMP5 dq p dq2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.2 pd=3.1 ps=1.6 $ shared diffusion
XMN2 dq out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN4 dq modout dq3 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.1 pd=1.86 ps=0.8 $ two in series
XMN5 dq3 p vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1 as=0.19 pd=0.8 ps=1.86 $ shared diffusion

* count master, open while ck is low
XMN6 qm ckb dq vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP6 qm ck dq vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
XMP7 qmb qm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN7 qmb qm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP8 qmf qmb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper
XMN8 qmf qmb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper
XMN9 qm ck qmf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP9 qm ckb qmf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* count slave, open while ck is high, out clocks the next cell
XMN10 qs ck qmb vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
XMP10 qs ckb qmb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP11 out qs vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the next cell's clock
XMN11 out qs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP12 qsf out qsu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.07 pd=1.42 ps=0.7 $ keeper, out = pre while rst
XMP13 qsf rstb qsu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.07 pd=1.42 ps=0.7 $ shared diffusion
XMP12P qsu pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.07 as=0.12 pd=0.7 ps=1.42
XMP13P qsu rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.07 as=0.12 pd=0.7 ps=1.42
XMN12 qsf out qs1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.07 pd=1.42 ps=0.7
XMN13 qs1 rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.07 as=0.12 pd=0.7 ps=1.42 $ shared diffusion
XMN12P qsf pre qs2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.07 pd=1.42 ps=0.7
XMN13P qs2 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.07 as=0.12 pd=0.7 ps=1.42 $ shared diffusion
XMN14 qs ckb qsf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP14 qs ck qsf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cw_out out vss 2f $ est. wire

* modout next state, low true
XMP15 dmb modin vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
XMP16 dmb out vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
XMN15 dmb modin dm1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.1 pd=1.86 ps=0.8 $ two in series
XMN16 dm1 out vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1 as=0.19 pd=0.8 ps=1.86 $ shared diffusion

* modout master, open while ck is low
XMN17 mm ckb dmb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP17 mm ck dmb vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
XMP18 mmb mm vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ writes the slave
XMN18 mmb mm vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP19 mmf mmb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ writes the slave
XMN19 mmf mmb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN20 mm ck mmf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP20 mm ckb mmf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* modout slave, open while ck is high
* NMOS passes write a weak cross-coupled pair from both sides, so modout follows ck
* without waiting for ckb. The pair's PMOS must stay weaker than the passes.
XMN21 ms ck mmf vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN22 msc ck mmb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP23 msc ms vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN23 msc ms vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP24 ms msc msu vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.13 pd=2.26 ps=1.1 $ modout = pm while rst
XMP25 ms rstb msu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.07 pd=1.42 ps=0.7 $ shared diffusion
XMP24P msu pm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.13 as=0.24 pd=1.1 ps=2.26 $ two of 0.84 in series, as strong as one 0.42
XMP25P msu rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.13 as=0.24 pd=1.1 ps=2.26
XMN24 ms msc ms1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.07 pd=1.42 ps=0.7
XMN25 ms1 rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.07 as=0.12 pd=0.7 ps=1.42 $ shared diffusion
XMN24P ms pm ms2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.07 pd=1.42 ps=0.7
XMN25P ms2 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.07 as=0.12 pd=0.7 ps=1.42 $ shared diffusion
XMP22 modout ms vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the strobe and the 1/1.5 cell
XMN26 modout ms vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_modout modout vss 2f $ est. wire
.ends div23
