Release then fall: reset held on a power-up in {tramp}, the rail held until the count releases, then a fall in {tramp}
* The full sequence that the ramp bench shortens with a released operating point. vth is taken as in
* the ramp bench, from a released operating point (latch set, vref held at 0.6 V) at 1.75 mV/us.
* The second run rises from 0 V in {tramp}, holds tw and falls to 0 V in {tramp}. held_margin (mV) is the least of vdd - vth over every
* instant with vdd >= 0.3 V and rst_n not asserted; -1000 when rst_n is not released before the fall,
* or when the part has no falling threshold (good low at the start of the first run, or never falling
* in it); vth then prints the bound of the sweep, {vdd} or 0.3 V.

.param mode=0
.param rel0={mode == 0 ? 1 : 0}
.param v0={mode == 0 ? vdd : 0}
.param tw=8m
.param tf={tramp + tw}
.csparam tramp_s={tramp}
.csparam tf_s={tf}
.csparam vdd_s={vdd}

Vsup vdd 0 pwl(0 {mode == 0 ? vdd : 0} {mode == 0 ? 1u : tramp} {vdd} {mode == 0 ? 2u : tf} {mode == 0 ? 1.1 : vdd}
+ {mode == 0 ? 116.3u : tf + tramp} {mode == 0 ? 0.9 : 0} {mode == 0 ? 126.3u : tf + tramp + 1u} {mode == 0 ? 0.3 : 0})
Crail vdd 0 50p
Xdut vdd 0 rst_n supervisor
Cload rst_n 0 100f
.ic v(xdut.rel)={rel0 * v0} v(xdut.relb)={(1 - rel0) * v0} v(xdut.vref)={rel0 * 0.6}
.ic v(xdut.clr)={(1 - rel0) * v0} v(xdut.hold)={(1 - rel0) * v0} v(xdut.holdb)={rel0 * v0} v(xdut.x)={rel0 * v0}
.ic v(xdut.h)={v0} v(xdut.hf)={v0}

.control
let tend = tf_s + tramp_s
let tmax = tramp_s / 100
* a longer step than 1 us has stalled the time step where good rises on a 10 ms ramp
if tmax > 1u
  let tmax = 1u
end
set tend_s = $&tend
set tmax_s = $&tmax
set tf_str = $&tf_s
set top_s = $&vdd_s

tran 0.1u 126.3u 0 0.5u
if time[length(time) - 1] < 126.2u
  let tlast = time[length(time) - 1]
  echo "release_fall: the threshold transient stopped at $&tlast s"
  quit 1
end
let half = 0.5 * v(vdd)
meas tran good_start find v(xdut.good) at=0.9u
let vth = vdd_s
let found = 0
if good_start > 0.5 * vdd_s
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

alterparam mode = 1
reset
tran 10n $tend_s 0 $tmax_s
if time[length(time) - 1] < 0.9999 * $tend_s
  let tlast = time[length(time) - 1]
  echo "release_fall: the transient stopped at $&tlast s"
  quit 1
end
let vth2 = $vth_s
let third = 0.3 * v(vdd)
let r0 = -1
meas tran r0 when v(rst_n)=third rise=1
let free = (v(rst_n) ge third) * (v(vdd) ge 0.3)
let held_margin = 1000 * vecmin(free * (v(vdd) - vth2) + (1 - free) * 1000)
if r0 < 0
  let held_margin = -1000
end
if r0 > $tf_str
  let held_margin = -1000
end
if $found_s < 0.5
  let held_margin = -1000
end
echo "vth = $&vth2"
echo "release = $&r0"
echo "held_margin = $&held_margin"
.endc

.end
