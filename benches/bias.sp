* bias bench: start-up after a supply ramp and after en, with consumer loads
.include circuits/bias.spice

* 100 ns supply ramp with en following it, then en low from 24 to 26 us.
* A fast ramp leaves the whole start-up after the ramp ends. Slower ramps
* finish their start-up before the supply does.
Vdd vdd 0 PWL(0 0 0.1u {vdd})
Vload vload 0 PWL(0 0 0.1u {vdd})
Ven en 0 PWL(0 0 0.1u {vdd} 24u {vdd} 24.1u 0 26u 0 26.1u {vdd})
Xdut vdd 0 en ibp ibn bias

* pump-side NMOS diode on ibp, ring-side PMOS diode on ibn
Vmp ibp lp 0
XLN lp lp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vmn ln ibn 0
XLP ln ln vload vload sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* xmu below 0.5 damps the trapezoidal ringing that an abrupt edge leaves in
* the currents of the 0 V sources, which would otherwise sit outside 2 %.
.option method=trap xmu=0.45
.control
tran 5n 40u 0 20n

* final values from the 2 us before en falls and the last 2 us of the run
meas tran m_ibp_end avg i(vmp) from=20u to=22u
meas tran m_ibn_end avg i(vmn) from=20u to=22u
meas tran m_idd_end avg i(vdd) from=20u to=22u
meas tran m_vdd_end avg v(vdd) from=20u to=22u
meas tran m_ibp_en avg i(vmp) from=38u to=39.9u
meas tran m_ibn_en avg i(vmn) from=38u to=39.9u

* Settling is the last sample outside the 2 % band, taken as the largest
* time whose sample is flagged. Every figure stays failing unless its final
* currents are plausible.
let settle = 1000
let en_settle = 1000
let ibp_val = 0
let ibn_val = 0
let power_val = 0
let t = time
let ramp_window = t lt 22e-6
let en_window = (t gt 25e-6) and (t lt 40e-6)

let ok = 0
if m_ibp_end > 5e-6 and m_ibp_end < 20e-6 and m_ibn_end > 5e-6 and m_ibn_end < 20e-6
  let ok = 1
end
if ok = 1
  let out_p = abs(i(vmp)/m_ibp_end - 1) gt 0.02
  let out_n = abs(i(vmn)/m_ibn_end - 1) gt 0.02
  let last = vecmax(((out_p or out_n) and ramp_window)*t)
  let settle = (last - 0.1e-6)*1e6
  let ibp_val = m_ibp_end*1e6
  let ibn_val = m_ibn_end*1e6
  let power_val = -m_idd_end*m_vdd_end*1e6
end

* restart after en, timed from the start of its edge at 26 us
let ok = 0
if m_ibp_en > 5e-6 and m_ibp_en < 20e-6 and m_ibn_en > 5e-6 and m_ibn_en < 20e-6
  let ok = 1
end
if ok = 1
  let out_p = abs(i(vmp)/m_ibp_en - 1) gt 0.02
  let out_n = abs(i(vmn)/m_ibn_en - 1) gt 0.02
  let last = vecmax(((out_p or out_n) and en_window)*t)
  let en_settle = (last - 26e-6)*1e6
end

echo "settle_us = $&settle"
echo "en_settle_us = $&en_settle"
echo "ibp_ua = $&ibp_val"
echo "ibn_ua = $&ibn_val"
echo "power_uw = $&power_val"
.endc
.end
