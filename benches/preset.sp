* preset bench: vctrl stepped onto each preset tap with the band search's timing
* Written by lockhalfstep/preset.py from model/rules.py (python -m lockhalfstep.preset); do not edit.
.include circuits/pfd.spice
.include circuits/chargepump.spice
.include circuits/loopfilter.spice
.include circuits/bias.spice

.param start=0.47 before0=0 before1=1 after0=1 after1=1

Vdd vdd 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}

* bias as in the pump bench, the ring's diode on ibn
Xbias vdd_bias 0 vdd_bias ib ibn bias
XMring ibn ibn vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* preset code from the logic's output register, changed at 20n; 100 ps edges through 1 kOhm
Vpre0 pre0_src 0 pwl(0 {before0*vdd} 20n {before0*vdd} 20.1n {after0*vdd})
Vpre1 pre1_src 0 pwl(0 {before1*vdd} 20n {before1*vdd} 20.1n {after1*vdd})
Rpre0 pre0_src pre0 1k
Rpre1 pre1_src pre1 1k
Cw_pre0 pre0 0 2f
Cw_pre1 pre1 0 2f

* pump held off as in the search: PFD inputs and cp_en low, filter not isolated
Vlow low 0 0
Xpfd vdd 0 low low low up upb dn dnb pfd
Xcp vdd 0 up upb dn dnb low ib cp chargepump
Xlf vdd 0 cp vctrl pre0 pre1 low loopfilter

* the ring's V-to-I pair's gates on vctrl
XMvn 0 vctrl 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMvp vdd vctrl vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Cw_vctrl vctrl 0 2f

* the filter starts at the step's start level
.ic v(vctrl)={start*vdd} v(cp)={start*vdd} v(xlf.zc)={start*vdd}

* Each step runs to the end of the first count that follows it in the logic's sequence.
.control
set noaskquit
echo "# step vdd" > preset_steps.txt
* v_lo from lock_low, count from 520n to 3080n
alterparam start = 0.38
alterparam before0 = 0
alterparam before1 = 0
alterparam after0 = 1
alterparam after1 = 0
reset
tran 2n 3100n
wrdata preset_step_1 v(vctrl) v(xlf.zc)
let vddv = v(vdd)[0]
echo "1 $&vddv" >> preset_steps.txt
* v_lo from v_mid, count from 520n to 3080n
alterparam start = 0.47
alterparam before0 = 0
alterparam before1 = 1
alterparam after0 = 1
alterparam after1 = 0
reset
tran 2n 3100n
wrdata preset_step_2 v(vctrl) v(xlf.zc)
let vddv = v(vdd)[0]
echo "2 $&vddv" >> preset_steps.txt
* v_lo from lock_high, count from 520n to 3080n
alterparam start = 0.56
alterparam before0 = 0
alterparam before1 = 0
alterparam after0 = 1
alterparam after1 = 0
reset
tran 2n 3100n
wrdata preset_step_3 v(vctrl) v(xlf.zc)
let vddv = v(vdd)[0]
echo "3 $&vddv" >> preset_steps.txt
* v_lo from v_hi, count from 520n to 3080n
alterparam start = 0.64
alterparam before0 = 1
alterparam before1 = 1
alterparam after0 = 1
alterparam after1 = 0
reset
tran 2n 3100n
wrdata preset_step_4 v(vctrl) v(xlf.zc)
let vddv = v(vdd)[0]
echo "4 $&vddv" >> preset_steps.txt
* v_mid from v_lo, count from 560n to 3120n
alterparam start = 0.3
alterparam before0 = 1
alterparam before1 = 0
alterparam after0 = 0
alterparam after1 = 1
reset
tran 2n 3140n
wrdata preset_step_5 v(vctrl) v(xlf.zc)
let vddv = v(vdd)[0]
echo "5 $&vddv" >> preset_steps.txt
* v_mid from lock_low, count from 560n to 3120n
alterparam start = 0.38
alterparam before0 = 0
alterparam before1 = 0
alterparam after0 = 0
alterparam after1 = 1
reset
tran 2n 3140n
wrdata preset_step_6 v(vctrl) v(xlf.zc)
let vddv = v(vdd)[0]
echo "6 $&vddv" >> preset_steps.txt
* v_mid from lock_high, count from 560n to 3120n
alterparam start = 0.56
alterparam before0 = 0
alterparam before1 = 0
alterparam after0 = 0
alterparam after1 = 1
reset
tran 2n 3140n
wrdata preset_step_7 v(vctrl) v(xlf.zc)
let vddv = v(vdd)[0]
echo "7 $&vddv" >> preset_steps.txt
* v_mid from v_hi, count from 560n to 3120n
alterparam start = 0.64
alterparam before0 = 1
alterparam before1 = 1
alterparam after0 = 0
alterparam after1 = 1
reset
tran 2n 3140n
wrdata preset_step_8 v(vctrl) v(xlf.zc)
let vddv = v(vdd)[0]
echo "8 $&vddv" >> preset_steps.txt
* v_hi from v_lo, count from 520n to 3080n
alterparam start = 0.3
alterparam before0 = 1
alterparam before1 = 0
alterparam after0 = 1
alterparam after1 = 1
reset
tran 2n 3100n
wrdata preset_step_9 v(vctrl) v(xlf.zc)
let vddv = v(vdd)[0]
echo "9 $&vddv" >> preset_steps.txt
* v_hi from lock_low, count from 520n to 3080n
alterparam start = 0.38
alterparam before0 = 0
alterparam before1 = 0
alterparam after0 = 1
alterparam after1 = 1
reset
tran 2n 3100n
wrdata preset_step_10 v(vctrl) v(xlf.zc)
let vddv = v(vdd)[0]
echo "10 $&vddv" >> preset_steps.txt
* v_hi from v_mid, count from 520n to 3080n
alterparam start = 0.47
alterparam before0 = 0
alterparam before1 = 1
alterparam after0 = 1
alterparam after1 = 1
reset
tran 2n 3100n
wrdata preset_step_11 v(vctrl) v(xlf.zc)
let vddv = v(vdd)[0]
echo "11 $&vddv" >> preset_steps.txt
* v_hi from lock_high, count from 520n to 3080n
alterparam start = 0.56
alterparam before0 = 0
alterparam before1 = 0
alterparam after0 = 1
alterparam after1 = 1
reset
tran 2n 3100n
wrdata preset_step_12 v(vctrl) v(xlf.zc)
let vddv = v(vdd)[0]
echo "12 $&vddv" >> preset_steps.txt
rusage all
.endc
.end
