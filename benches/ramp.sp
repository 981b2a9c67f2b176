Ramp: reset held from 0.3 V up to this part's own falling threshold, on a power-up and a fall in {tramp}
* Three transients of one sample, joined by alterparam and reset:
*  1. from a released operating point at {vdd}, down to 1.1 V in 1 us, then to 0.9 V at 1.75 mV/us and
*     fast to 0.3 V, as in the threshold bench: vth is where good first falls;
*  2. power-up from 0 V to {vdd} in {tramp}, held 10 us;
*  3. from a released operating point at {vdd}, held 1 us, then down to 0 V in {tramp}.
* held_margin (mV) is the least of vdd - vth over every instant with vdd >= 0.3 V and rst_n not
* asserted (rst_n >= 0.3 vdd), with the first assertion of the fall taken where rst_n crosses.
* margin_up reads 1000 when reset is held through the whole power-up. held_margin reads -1000 when
* the power-up ends with rst_n released or with good or ready low, when the fall does not start
* released, or when the part has no falling threshold (good low at the start of the first transient,
* or never falling in it); vth then prints the bound of the sweep, {vdd} or 0.3 V.
* The released point holds the latch set, and vref at 0.6 V, while the operating point is found;
* both then go free. Without vref held the solver has landed the bias loops at ss, -40 C
* on a slow transient point (vref 0.93 V, ready low) that a transient leaves within about 50 us.

.param mode=1
.param rel0={mode == 1 ? 0 : 1}
.param tr=tramp
.param ta={mode == 0 ? 1u : mode == 1 ? tr : 1u}
.param tb={mode == 0 ? 2u : mode == 1 ? tr + 10u : 1u + tr}
.param vb={mode == 0 ? 1.1 : mode == 1 ? vdd : 0}
.param tc={mode == 0 ? 116.3u : tb + 1u}
.param vc={mode == 0 ? 0.9 : vb}
.param td={mode == 0 ? 126.3u : tc + 1u}
.param vd={mode == 0 ? 0.3 : vb}
.param v0={mode == 1 ? 0 : vdd}
.csparam tramp_s={tr}
.csparam vdd_s={vdd}

Vsup vdd 0 pwl(0 {v0} {ta} {vdd} {tb} {vb} {tc} {vc} {td} {vd})
Crail vdd 0 50p
Xdut vdd 0 rst_n supervisor
Cload rst_n 0 100f
.ic v(xdut.rel)={rel0 * v0} v(xdut.relb)={(1 - rel0) * v0} v(xdut.vref)={rel0 * 0.6}

* The counting decks bound the truncation error on charges down to 3 fC. The default 10 fC is about
* the whole swing of a logic node here, so the solver took long steps across slow edges and then
* stalled its time step where the next edge began.
.option chgtol=3e-15
.control
* every run leaves its own plot, so the numbers that cross runs are kept as strings
let top = vdd_s
let tmax = tramp_s / 100
* a step of 1 us has stalled the time step where the count starts on a 10 ms ramp
if tmax > 0.5u
  let tmax = 0.5u
end
if tmax < 10n
  let tmax = 10n
end
let tstop2 = tramp_s + 10u
let tstop3 = 1u + tramp_s
set top_s = $&top
set tmax_s = $&tmax
set tstop2_s = $&tstop2
set tstop3_s = $&tstop3

* 1. the sample's own falling threshold
alterparam mode = 0
reset
tran 0.1u 126.3u 0 0.5u
if time[length(time) - 1] < 126.2u
  let tlast = time[length(time) - 1]
  echo "ramp: the threshold transient stopped at $&tlast s"
  quit 1
end
let half = 0.5 * v(vdd)
meas tran good_start find v(xdut.good) at=0.9u
let vth = top
let found = 0
if good_start > 0.5 * top
  let vth = 0.3
  let t_fall = 1
  meas tran t_fall when v(xdut.good)=half fall=1 td=1u
  if t_fall < 126.3u
    meas tran vth find v(vdd) at=$&t_fall
    let found = 1
  end
end
set vth_s = $&vth
set found_s = $&found

* 2. power-up
alterparam mode = 1
reset
tran 1n $tstop2_s 0 $tmax_s
if time[length(time) - 1] < 0.999 * $tstop2_s
  let tlast = time[length(time) - 1]
  echo "ramp: the power-up stopped at $&tlast s"
  quit 1
end
let vth2 = $vth_s
let free = (v(rst_n) ge 0.3 * v(vdd)) * (v(vdd) ge 0.3)
let up = vecmin(free * (v(vdd) - vth2) + (1 - free) * 1)
let n = length(time) - 1
let ended = (v(rst_n)[n] lt 0.3 * v(vdd)[n]) * (v(xdut.good)[n] gt 0.5 * v(vdd)[n]) * (v(xdut.ready)[n] gt 0.5 * v(vdd)[n])
let margin_up = 1000 * up
set held_s = $&margin_up
let end_rst = v(rst_n)[n] / v(vdd)[n]
let end_good = v(xdut.good)[n] / v(vdd)[n]
let end_ready = v(xdut.ready)[n] / v(vdd)[n]
set end_rst_s = $&end_rst
set end_good_s = $&end_good
set end_ready_s = $&end_ready
if ended < 0.5
  let margin_up = -1000
end
set up_s = $&margin_up

* 3. fall from the released state
alterparam mode = 2
reset
tran 1n $tstop3_s 0 $tmax_s
if time[length(time) - 1] < 0.999 * $tstop3_s
  let tlast = time[length(time) - 1]
  echo "ramp: the fall stopped at $&tlast s"
  quit 1
end
let vth3 = $vth_s
let top = $top_s
meas tran start find v(rst_n) at=0.5u
let free = (v(rst_n) ge 0.3 * v(vdd)) * (v(vdd) ge 0.3)
let down = vecmin(free * (v(vdd) - vth3) + (1 - free) * 1000)
let third = 0.3 * v(vdd)
let t_assert = 0
meas tran t_assert when v(rst_n)=third fall=1 td=0.5u
if t_assert > 0.5u
  meas tran v_assert find v(vdd) at=$&t_assert
  if v_assert - vth3 < down
    let down = v_assert - vth3
  end
end
let margin_fall = 1000 * down
if start < 0.7 * top
  let margin_fall = -1000
end
let margin_up = $up_s
let found = $found_s
if found < 0.5
  let margin_up = -1000
  let margin_fall = -1000
end
let held_margin = margin_up
if margin_fall < held_margin
  let held_margin = margin_fall
end
echo "vth = $&vth3"
echo "up_held = $held_s"
echo "up_end_rst = $end_rst_s"
echo "up_end_good = $end_good_s"
echo "up_end_ready = $end_ready_s"
echo "margin_up = $&margin_up"
echo "margin_fall = $&margin_fall"
echo "held_margin = $&held_margin"
.endc

.end
