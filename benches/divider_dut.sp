* divider bench, shared part: divider, codes, run and loads
* benches/divider.py puts the models and cells ahead of this and a clock deck after it, which
* drives ckp and ckn and sets trun and tfirst.
.option method=trap
* fclk is the input clock; the pulse-driven runs alter it
.param fclk=400e6 tck={1/fclk} tcode=100p

* code k holds from five input periods after the (k-1)th output edge to five after the kth,
* so each output period is counted at one code (N = 8 + k/2, codes in order). A change 3.5
* to 7.5 periods after an output edge leaves that period at the old code and the next at the
* new one, so the expected edges may be off by a period.
.func tchg(k) {tfirst + (8*(k-1) + (k-1)*(k-2)/4 + 5)*tck}

* supplies, the divider on its own so that its current can be read
Vdd vdd 0 {vdd}
Vdut vdut 0 {vdd}

* clock wires
Cwp ckp 0 3f
Cwn ckn 0 3f

* codes 0 to 15 in turn, n_code = {p2, p1, p0, half}
Vhalf half 0 pwl(0 0 {tchg(1)} 0 {tchg(1)+tcode} {vdd} {tchg(2)} {vdd} {tchg(2)+tcode} 0
+ {tchg(3)} 0 {tchg(3)+tcode} {vdd} {tchg(4)} {vdd} {tchg(4)+tcode} 0
+ {tchg(5)} 0 {tchg(5)+tcode} {vdd} {tchg(6)} {vdd} {tchg(6)+tcode} 0
+ {tchg(7)} 0 {tchg(7)+tcode} {vdd} {tchg(8)} {vdd} {tchg(8)+tcode} 0
+ {tchg(9)} 0 {tchg(9)+tcode} {vdd} {tchg(10)} {vdd} {tchg(10)+tcode} 0
+ {tchg(11)} 0 {tchg(11)+tcode} {vdd} {tchg(12)} {vdd} {tchg(12)+tcode} 0
+ {tchg(13)} 0 {tchg(13)+tcode} {vdd} {tchg(14)} {vdd} {tchg(14)+tcode} 0
+ {tchg(15)} 0 {tchg(15)+tcode} {vdd})
Vp0 p0 0 pwl(0 0 {tchg(2)} 0 {tchg(2)+tcode} {vdd} {tchg(4)} {vdd} {tchg(4)+tcode} 0
+ {tchg(6)} 0 {tchg(6)+tcode} {vdd} {tchg(8)} {vdd} {tchg(8)+tcode} 0
+ {tchg(10)} 0 {tchg(10)+tcode} {vdd} {tchg(12)} {vdd} {tchg(12)+tcode} 0
+ {tchg(14)} 0 {tchg(14)+tcode} {vdd})
Vp1 p1 0 pwl(0 0 {tchg(4)} 0 {tchg(4)+tcode} {vdd} {tchg(8)} {vdd} {tchg(8)+tcode} 0
+ {tchg(12)} 0 {tchg(12)+tcode} {vdd})
Vp2 p2 0 pwl(0 0 {tchg(8)} 0 {tchg(8)+tcode} {vdd})
Vrun run 0 pwl(0 0 {trun} 0 {trun+tcode} {vdd})

Xdut vdut 0 ckp ckn half p0 p1 p2 run div divider

* next stages: one PFD input and its wire, and the logic's div_clk input with its route
Cpfd div 0 5f
Cwdiv div 0 2f
Xdivclk vdd 0 div divclk
