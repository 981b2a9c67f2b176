Ramp: reset held from 0.3 V up to this part's own falling threshold, on a power-up and a fall in {tramp}
* Three transients of one sample, joined by alterparam and reset:
*  1. from a released operating point at 1.1 V, down to 0.9 V at 1.75 mV/us and fast to 0.3 V, as
*     in the threshold bench, stopped once good has fallen: vth is where good first falls;
*  2. power-up from 0 V, after 1 us, to {vdd} in {tramp}, held 50 us, since the reference settles 15 us to 25 us
*     after a 1 us power-up;
*  3. from a released operating point at {vdd}, held 1 us, then down towards 0 V in {tramp}, stopped
*     at 0.24 V, below which nothing is judged; ramps of 1 ms and longer start at 1.08 V on the same
*     slope, 30 mV above the specification's highest threshold, since the part is quasi-static there.
* held_margin (mV) is the least of vdd - vth over every instant with vdd >= 0.3 V and rst_n not
* asserted (rst_n >= 0.3 vdd), with the first assertion of the fall taken where rst_n crosses.
* margin_up reads 1000 when reset is held through the whole power-up. held_margin reads -1000 when
* the power-up ends with rst_n released or with good or ready low, when the fall does not start
* released, or when the part has no falling threshold (good low at the start of the first transient,
* or never falling in it); vth then prints {vdd} or 0.3 V.
* The released point holds the latch set, the clear low, x, h and hf charged and vref at 0.6 V
* while the operating point is found; all then go free. Without vref held the solver has landed the
* bias loops at ss, -40 C on a slow transient point (vref 0.93 V, ready low) that a transient leaves
* within about 50 us.

.param mode=1
.param rel0={mode == 1 ? 0 : 1}
.param vf={tramp >= 1m ? 1.08 : vdd}
.param vtop={mode == 2 ? vf : vdd}
.param tr={mode == 2 ? tramp * vf / vdd : tramp}
.param v0={mode == 1 ? 0 : (mode == 0 ? 1.1 : vtop)}
.param on={mode > 0 ? 1 : 0}
.param up={mode == 1 ? 1 : 0}
.param thr={mode == 0 ? 1 : 0}
.csparam tramp_s={tr}
.csparam vdd_s={vdd}
.csparam tfall_s={1u + (vf - 0.24) / vdd * tramp}

* Two sources in series, each zero outside its own transient: the ramp of the power-up or the fall,
* held 1 us at its start and cut into 20 pieces whose corners keep the step short on it, and the
* threshold stimulus.
Vramp vdd n1 pwl(0 {on * v0} 1u {on * v0}
+ {1u + 0.05 * tr} {on * vtop * (up ? 0.05 : 0.95)} {1u + 0.1 * tr} {on * vtop * (up ? 0.1 : 0.9)} {1u + 0.15 * tr} {on * vtop * (up ? 0.15 : 0.85)} {1u + 0.2 * tr} {on * vtop * (up ? 0.2 : 0.8)}
+ {1u + 0.25 * tr} {on * vtop * (up ? 0.25 : 0.75)} {1u + 0.3 * tr} {on * vtop * (up ? 0.3 : 0.7)} {1u + 0.35 * tr} {on * vtop * (up ? 0.35 : 0.65)} {1u + 0.4 * tr} {on * vtop * (up ? 0.4 : 0.6)}
+ {1u + 0.45 * tr} {on * vtop * (up ? 0.45 : 0.55)} {1u + 0.5 * tr} {on * vtop * (up ? 0.5 : 0.5)} {1u + 0.55 * tr} {on * vtop * (up ? 0.55 : 0.45)} {1u + 0.6 * tr} {on * vtop * (up ? 0.6 : 0.4)}
+ {1u + 0.65 * tr} {on * vtop * (up ? 0.65 : 0.35)} {1u + 0.7 * tr} {on * vtop * (up ? 0.7 : 0.3)} {1u + 0.75 * tr} {on * vtop * (up ? 0.75 : 0.25)} {1u + 0.8 * tr} {on * vtop * (up ? 0.8 : 0.2)}
+ {1u + 0.85 * tr} {on * vtop * (up ? 0.85 : 0.15)} {1u + 0.9 * tr} {on * vtop * (up ? 0.9 : 0.1)} {1u + 0.95 * tr} {on * vtop * (up ? 0.95 : 0.05)} {1u + 1 * tr} {on * vtop * (up ? 1 : 0)})
Vthr n1 0 pwl(0 {thr * 1.1} 1u {thr * 1.1} 115.3u {thr * 0.9} 125.3u {thr * 0.3})
* the threshold transient's stop watches good only after the first microsecond, so that a part whose
* good starts low still runs its sweep
Vgate gate 0 pwl(0 0 1u 0 1.01u 1)
Bfell fell 0 v = v(gate) * (1.2 - v(xdut.good))
Crail vdd 0 50p
Xdut vdd 0 rst_n supervisor
Cload rst_n 0 100f
.ic v(xdut.rel)={rel0 * v0} v(xdut.relb)={(1 - rel0) * v0} v(xdut.vref)={rel0 * 0.6}
.ic v(xdut.clr)={(1 - rel0) * v0} v(xdut.hold)={(1 - rel0) * v0} v(xdut.holdb)={rel0 * v0} v(xdut.x)={rel0 * v0}
.ic v(xdut.h)={v0} v(xdut.hf)={v0}

.control
* every run leaves its own plot, so the numbers that cross runs are kept as strings
let top = vdd_s
* steps of tramp/2000 and at least 1 us stalled 7 of 347 runs of 6c3f342's CI where a stack of
* PSP103 devices switches; half the step, and a quarter of its floor, ran those seven, and two
* others stall at these steps (timer note)
let tmax = tramp_s / 4000
if tmax < 0.25u
  let tmax = 0.25u
end
let tstop2 = 1u + tramp_s + 50u
let tstop3 = tfall_s
set top_s = $&top
set tmax_s = $&tmax
set tstop2_s = $&tstop2
set tstop3_s = $&tstop3

* 1. the sample's own falling threshold
alterparam mode = 0
reset
stop when v(fell) > 1.0
tran 0.1u 125.3u 0 1u
delete all
let n = length(time) - 1
if time[n] < 125.2u
  if v(fell)[n] < 1.0
    let tlast = time[n]
    echo "ramp: the threshold transient stopped at $&tlast s"
    quit 1
  end
end
let half = 0.5 * v(vdd)
meas tran good_start find v(xdut.good) at=0.9u
let vth = top
let found = 0
if good_start > 0.5 * top
  let vth = 0.3
  let t_fall = 1
  meas tran t_fall when v(xdut.good)=half fall=1 td=1u
  if t_fall < 125.3u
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
let n = length(time) - 1
if time[n] < 0.999 * $tstop3_s
  let tlast = time[n]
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
