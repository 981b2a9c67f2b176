Threshold: falling and rising brown-out thresholds, read where good switches
* vdd rises to {vdd} in 1 us and holds 50 us, falls to 1.1 V, falls through the window to 0.9 V at
* 1.75 mV/us, falls fast to 0.3 V, rises fast to 0.9 V, rises through the window to 1.1 V at 1.75 mV/us
* and returns to {vdd}. The falling threshold is the first fall of good after the hold, while vdd is
* still falling; the rising one is its last rise after the dip, so a start-up glitch below the window
* cannot stand in for it. Where good does not switch, the bound of the sweep is printed (0.3 V falling,
* {vdd} rising). A part whose good is low at the end of the hold reads {vdd} as its falling threshold,
* and one whose good is low at the end of the run reads {vdd} as its rising one. Each fails the rows.



* the power-up is cut into 50 ns pieces, whose corners keep the time step short there: with one
* piece the step grew to 0.1 us and stalled near 0.3 V at ss, -40 C on some mismatch samples
Vsup vdd 0 pwl(0 0
+ 50n {0.05 * vdd} 100n {0.10 * vdd} 150n {0.15 * vdd} 200n {0.20 * vdd} 250n {0.25 * vdd}
+ 300n {0.30 * vdd} 350n {0.35 * vdd} 400n {0.40 * vdd} 450n {0.45 * vdd} 500n {0.50 * vdd}
+ 550n {0.55 * vdd} 600n {0.60 * vdd} 650n {0.65 * vdd} 700n {0.70 * vdd} 750n {0.75 * vdd}
+ 800n {0.80 * vdd} 850n {0.85 * vdd} 900n {0.90 * vdd} 950n {0.95 * vdd}
+ 1.0u {vdd} 51.0u {vdd} 52.0u 1.1 166.3u 0.9 176.3u 0.3 186.3u 0.9 300.6u 1.1 301.6u {vdd} 306.6u {vdd})
Crail vdd 0 50p
Xdut vdd 0 rst_n supervisor
Cload rst_n 0 100f

.control
tran 10n 306.6u 0 0.5u
* a run that stopped early prints nothing, so that it cannot pass for a measurement
if time[length(time) - 1] < 306.5u
  let tlast = time[length(time) - 1]
  echo "threshold: the transient stopped at $&tlast s"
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
