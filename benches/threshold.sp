Threshold: falling and rising brown-out thresholds, read where good switches
* vdd rises to {vdd} in 1 us and holds 50 us, falls to 1.1 V, falls through the window to 0.9 V at
* 1.75 mV/us, falls fast to 0.3 V, rises fast to 0.9 V, rises through the window to 1.1 V at 1.75 mV/us
* and returns to {vdd}. The falling threshold is the first fall of good after the hold, while vdd is
* still falling; the rising one is its last rise after the dip, so a start-up glitch below the window
* cannot stand in for it. Where good does not switch, the bound of the sweep is printed (0.3 V falling,
* {vdd} rising). A part whose good is low at the end of the hold reads {vdd} as its falling threshold,
* and one whose good is low at the end of the run reads {vdd} as its rising one. Each fails the rows.



Vsup vdd 0 pwl(0 0 1.0u {vdd} 51.0u {vdd} 52.0u 1.1 166.3u 0.9 176.3u 0.3 186.3u 0.9 300.6u 1.1 301.6u {vdd} 306.6u {vdd})
Crail vdd 0 50p
Xdut vdd 0 rst_n supervisor
Cload rst_n 0 100f

.control
tran 0.1u 306.6u 0 0.5u
* a run that stopped early prints nothing, so that it cannot pass for a measurement
if time[length(time) - 1] < 306.5u
  echo "threshold: the transient stopped at $&time[length(time) - 1] s"
  quit 1
end
let half = 0.5 * v(vdd)
let top = v(vdd)[length(v(vdd)) - 1]
meas tran good_held find v(xdut.good) at=51.0u
meas tran good_end find v(xdut.good) at=306.5u

let vth_fall = top
if good_held > 0.5 * top
  let vth_fall = 0.3
  let t_fall = 1
  meas tran t_fall when v(xdut.good)=half fall=1 td=51.0u
  if t_fall < 176.3u
    meas tran vth_fall find v(vdd) at=$&t_fall
  end
end

let vth_rise = top
if good_end > 0.5 * top
  meas tran vth_rise find v(vdd) when v(xdut.good)=half rise=last td=176.3u
end

let hysteresis = 1000 * (vth_rise - vth_fall)
echo "vth_fall = $&vth_fall"
echo "hysteresis = $&hysteresis"
.endc

.end
