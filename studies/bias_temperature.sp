* bias temperature sweep at one process and three supplies
* Run from the repository root with the .lib section set to tt, ss or ff:
*   sed 's/ tt$/ ss/' studies/bias_temperature.sp | ngspice -b
* Each row gives both outputs at -40, 25 and 125 C and the half-spread over
* the whole sweep, (max - min)/(max + min), in percent.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/bias.spice

.param vdd=1.8
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Xdut vdd 0 vdd ibp ibn bias

* consumer loads as in benches/bias.sp
Vmp ibp lp 0
XLN lp lp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vmn ln ibn 0
XLP ln ln vload vload sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set supplies = ( 1.71 1.8 1.89 )
foreach supply $supplies
  alterparam vdd = $supply
  reset
  dc temp -40 125 5
  let p = i(vmp)*1e6
  let n = i(vmn)*1e6
  let supply_current = -i(vdd)*1e6
  let p_cold = p[0]
  let p_room = p[13]
  let p_hot = p[33]
  let n_cold = n[0]
  let n_room = n[13]
  let n_hot = n[33]
  let p_spread = 100*(vecmax(p) - vecmin(p))/(vecmax(p) + vecmin(p))
  let n_spread = 100*(vecmax(n) - vecmin(n))/(vecmax(n) + vecmin(n))
  let idd_room = supply_current[13]
  echo "row $supply $&p_cold $&p_room $&p_hot $&p_spread $&n_cold $&n_room $&n_hot $&n_spread $&idd_room"
end
.endc
.end
