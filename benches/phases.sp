* phases bench: the PLL level at its own lock point for 775 MHz, spacing of the eight phases
.include circuits/bias.spice
.include circuits/pfd.spice
.include circuits/chargepump.spice
.include circuits/loopfilter.spice
.include circuits/vtoi.spice
.include circuits/ring.spice
.include circuits/phasebuf.spice
.include circuits/halfstep.spice
.include circuits/div23.spice
.include circuits/strobe.spice
.include circuits/divider.spice
.include circuits/divclk.spice
.include circuits/pll.spice

.csparam vdd={vdd}

* logic outputs: pump off, filter closed onto vctrl, divider at N = 15.5
Vdd vdd 0 {vdd}
Vbias_en bias_en 0 {vdd}
Vring_en ring_en 0 pwl(0 0 0.2n 0 0.3n {vdd})
Vdiv_run div_run 0 pwl(0 0 0.2n 0 0.3n {vdd})
Vcp_en cp_en 0 0
Vpreset0 preset0 0 0
Vpreset1 preset1 0 0
Viso iso 0 0
Vhalf half 0 {vdd}
Vp0 p0 0 {vdd}
Vp1 p1 0 {vdd}
Vp2 p2 0 {vdd}

* reference held low through an on-chip buffer's 500 Ohm
Vref refsrc 0 0
Rref refsrc ref 500

* band and control voltage, set by the search below; code 3 at v_mid is its first count
Vb0 band0 0 {vdd}
Vb1 band1 0 {vdd}
Vb2 band2 0 0
Vc vctrl 0 {0.47*vdd}

Xpll vdd 0 ref bias_en ring_en band0 band1 band2 half p0 p1 p2 preset0 preset1 iso
+ cp_en div_run ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 div vctrl pll

* 50 fF on every phase
C0 ph0 0 50f
C1 ph1 0 50f
C2 ph2 0 50f
C3 ph3 0 50f
C4 ph4 0 50f
C5 ph5 0 50f
C6 ph6 0 50f
C7 ph7 0 50f

* No bypass: with it the ring at ff started at a fraction of its speed and gave no count.
.option method=trap
* only the phases are kept, about 5 % less CPU at tt (scratch runs on the circuits of 1416c59)
.save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)

.control
* search rules for N = 15.5 at 50 MHz: 128 reference cycles a count, too fast above 141
let target = 775e6
let ratio = 15.5
let reference = 50e6
let cycles = 128
let fast_above = 141
let threshold = (fast_above + 1) * ratio * reference / cycles
let supply = vdd
let v_lo = 0.30 * supply
let v_mid = 0.47 * supply
let v_hi = 0.64 * supply
let swing_mid = supply / 2

* counts
* A search count times one ph0 period from half a period after a band change. A count within
* 1 % of the threshold is timed again over two periods 3 ns later, because a bank that has
* just opened leaves the ring up to 0.6 % slow for some 10 ns (0.15 % by then), and the
* divider moves single periods by about 0.15 %. The logic's own count resolves 0.7 %, so a
* band within 0.15 % of the threshold can go either way in the IP too. A vctrl count waits
* 1.5 periods and 15 ns for every volt of the step, and times four periods, the window that
* the post script measures once a count is close enough.
let counted = 1
let recounted = 2
let window = 4
let band_settle = 0.5
let vctrl_settle = 1.5
let step_settle = 15n
let startup = 6.5n
let near = 0.01
let near_settle = 3n

* Each step takes the ring's gain as 0.78 of its frequency a volt, which this bench found
* within 5 % in the bands of 775 MHz at tt, ss and ff and within 30 % at the crossings. A
* secant through the first count would rest on a count taken soon after a band change.
let gain_share = 0.78
let close_enough = 3e-3
let max_steps = 2

let low = 0
let high = 7
let code = 3
let vc = v_mid
let fmid = vector(8) * 0
let stage = 0
let next = 0
let recount = 0
let first_step = 0
let steps = 0
let settle = startup
let period = 1.8n
let now = 0
let from = 0
let f = 0
let fa = 0
let va = 0
let failed = 0
let runs = 0

* Stage 0 counts at v_mid for the band search, stage 1 counts the band found at v_mid when the
* search never counted it, and stage 2 counts each vctrl step in that band.
while stage < 3
  * run on until the periods are in, a third of a period further each try
  let periods = counted
  if recount = 1
    let periods = recounted
  end
  if stage = 2
    let periods = window
  end
  let nrise = periods + 1
  let from = now + settle
  let until = from + (periods + 0.5) * period
  let edge_first = -1
  let edge_last = -1
  let tries = 0
  while edge_last < 0 & tries < 8
    delete all
    stop when time > $&until
    if runs = 0
      tran 20p 80n 0 20p
    else
      resume
    end
    let runs = runs + 1
    let now = time[length(time) - 1]
    if now < until
      let tries = 8
    else
      meas tran edge_first when v(ph0)=$&swing_mid rise=1 from=$&from
      meas tran edge_last when v(ph0)=$&swing_mid rise=$&nrise from=$&from
      let until = until + period / 3
      let tries = tries + 1
    end
  end
  if edge_last < 0
    echo "phases: no count at code $&code, vctrl $&vc V, from $&from s"
    let failed = 1
    break
  end
  let f = periods / (edge_last - edge_first)
  let period = 1 / f
  echo "phases count: code $&code, vctrl $&vc V, $&f Hz from $&from s"

  * band search, with a close count taken again
  let close_call = 0
  let first_step = 0
  if stage = 0 & recount = 0 & abs(f / threshold - 1) < near
    let close_call = 1
    let settle = near_settle
  end
  let recount = close_call
  if stage = 0 & close_call = 0
    let fmid[code] = f
    let count = floor(f / ratio / reference * cycles + 1e-9)
    if count > fast_above
      let low = code + 1
    else
      let high = code
    end
    if low < high
      let code = floor((low + high) / 2)
      let settle = band_settle * period
    else
      let code = low
      if fmid[code] > 0
        let fa = fmid[code]
        let first_step = 1
      else
        let settle = band_settle * period
        let next = 1
      end
    end
  end
  if stage = 1
    let fa = f
    let first_step = 1
  end

  * vctrl steps in the band found
  if first_step = 1
    let va = v_mid
    let vc = va + (target - fa) / (gain_share * fa)
    let settle = vctrl_settle * period + step_settle * abs(vc - va)
    let next = 2
  end
  if stage = 2
    let next = 3
    if abs(f / target - 1) > close_enough & steps < max_steps
      let va = vc
      let vc = vc + (target - f) / (gain_share * f)
      let settle = vctrl_settle * period + step_settle * abs(vc - va)
      let steps = steps + 1
      let next = 2
    end
  end

  * a point outside the control window leaves the ring off 775 MHz, which the post script fails
  if vc < v_lo
    let vc = v_lo
  end
  if vc > v_hi
    let vc = v_hi
  end
  let b0 = supply * (code - 2 * floor(code / 2))
  let b1 = supply * (floor(code / 2) - 2 * floor(code / 4))
  let b2 = supply * floor(code / 4)
  alter vb0 dc = $&b0
  alter vb1 dc = $&b1
  alter vb2 dc = $&b2
  alter vc dc = $&vc
  let stage = next
end

if failed = 0
  wrdata phases_wave.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
  echo "$&from" > phases_window.txt
  echo "band = $&code"
  echo "vctrl_v = $&vc"
end
rusage all
.endc
.end
