Threshold: falling and rising brown-out thresholds, read where good switches
* Two transients of one sample, joined by alterparam and reset:
*  1. from a released operating point at 1.1 V down through the window to 0.9 V at 1.75 mV/us,
*     stopped once good has fallen: vth_fall is vdd where good first falls through half
*     of vdd, or 0.3 V where it does not fall;
*  2. from the operating point at 0.9 V, where good is low, up through the window to 1.1 V at
*     1.75 mV/us and to {vdd} in 1 us, held 5 us, stopped once good has risen: vth_rise is vdd where
*     good rises through half of vdd, or 1.1 V where it does not rise.
* A part whose good is low at the released point reads 1.1 V as its falling threshold, and one whose
* good is high at 0.9 V reads 0.9 V as its rising one. Each fails the rows.
* The operating points hold the latch, the clear, x and the fast path's h and hf while they are
* found, and start the solver at vref = 0.6 V; all then go free. Without a start for vref the solver
* has landed the bias loops at ss, -40 C on a slow transient point (vref 0.93 V, ready low), and without
* h and hf held it landed one sample at ff, -40 C there at 1.1 V, with h near 0 V. vref is not held,
* since a core that cannot sit there (the emitter_ratio_1to1 fault, at 0.07 V) then stalled the first
* time step when it was let go.

.param mode=0
.param fall={mode == 0 ? 1 : 0}
.param rise={mode == 1 ? 1 : 0}
.param v0={mode == 0 ? 1.1 : 0.9}

* Two sources in series, each zero outside its own transient. The fall starts at 1.1 V, since a
* step from {vdd} would fire the fast assertion path and cost the run its clear and the ramp's discharge.
Vfall vdd n1 pwl(0 {fall * 1.1} 1u {fall * 1.1} 115.3u {fall * 0.9})
Vrise n1 0 pwl(0 {rise * 0.9} 1u {rise * 0.9} 115.3u {rise * 1.1} 116.3u {rise * vdd} 121.3u {rise * vdd})
* the stops watch good only after the first microsecond, so that a part whose good starts on the
* wrong side still runs its sweep
Vgate gate 0 pwl(0 0 1u 0 1.01u 1)
Bfell fell 0 v = v(gate) * (1.2 - v(xdut.good))
Brose rose 0 v = v(gate) * v(xdut.good)
Crail vdd 0 50p
Xdut vdd 0 rst_n supervisor
Cload rst_n 0 100f
.ic v(xdut.rel)={fall * v0} v(xdut.relb)={rise * v0}
.ic v(xdut.clr)={rise * v0} v(xdut.hold)={rise * v0} v(xdut.holdb)={fall * v0} v(xdut.x)={fall * v0}
.ic v(xdut.h)={v0} v(xdut.hf)={v0}
.nodeset v(xdut.vref)=0.6

.control
* every transient leaves its own plot, so the falling threshold crosses to the second as a string
alterparam mode = 0
reset
stop when v(fell) > 1.0
tran 10n 115.3u 0 0.5u
delete all
let n = length(time) - 1
if time[n] < 115.2u
  if v(fell)[n] < 1.0
    let tlast = time[n]
    echo "threshold: the falling transient stopped at $&tlast s"
    quit 1
  end
end
let top = v(vdd)[0]
let vth_fall = top
meas tran good_held find v(xdut.good) at=0.9u
if good_held > 0.5 * top
  let vth_fall = 0.3
  let t_fall = 1
  let half = 0.5 * v(vdd)
  meas tran t_fall when v(xdut.good)=half fall=1 td=1u
  if t_fall < 115.3u
    meas tran vth_fall find v(vdd) at=$&t_fall
  end
end
set vth_fall_s = $&vth_fall
set top_s = $&top

alterparam mode = 1
reset
stop when v(rose) > 0.9
tran 10n 121.3u 0 0.5u
delete all
let n = length(time) - 1
if time[n] < 121.2u
  if v(rose)[n] < 0.9
    let tlast = time[n]
    echo "threshold: the rising transient stopped at $&tlast s"
    quit 1
  end
end
let vth_rise = $top_s
meas tran good_low find v(xdut.good) at=0.9u
if good_low > 0.45
  let vth_rise = 0.9
else
  let half = 0.5 * v(vdd)
  let t_rise = -1
  meas tran t_rise when v(xdut.good)=half rise=1 td=1u
  if t_rise > 0
    meas tran vth_rise find v(vdd) at=$&t_rise
  end
end

let vth_fall = $vth_fall_s
let hysteresis = 1000 * (vth_rise - vth_fall)
echo "vth_fall = $&vth_fall"
echo "vth_rise = $&vth_rise"
echo "hysteresis = $&hysteresis"
.endc

.end
