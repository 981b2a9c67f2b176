Ripple: reset falls under a 100 mV peak-to-peak triangle on {vdd} at {fripple}, for 20 periods
* false_trips counts rst_n falling through 0.3 vdd from 0.5 us to the end of the ripple. It reads 1000
* when the run does not start released (rst_n below 0.7 vdd at 0.5 us).
* The released point holds the latch set, the clear low, x, h and hf charged and vref at 0.6 V
* while the operating point is found, as in the ramp bench; all then go free.

* signoff looks for {fripple} itself on a line of the deck, so the period takes two steps
.param frequency={fripple}
.param period={1 / frequency}
.csparam period_s={period}

* Held 1 us, then up from {vdd} first. The first period repeats from 1 us, and every corner of the
* repeats is a breakpoint.
Vrail vdd 0 pwl(0 {vdd} 1u {vdd} {1u + period / 4} {vdd + 0.05} {1u + 3 * period / 4} {vdd - 0.05} {1u + period} {vdd}) r=1u
Crail vdd 0 50p
Xdut vdd 0 rst_n supervisor
Cload rst_n 0 100f
.ic v(xdut.rel)={vdd} v(xdut.relb)=0 v(xdut.vref)=0.6
.ic v(xdut.clr)=0 v(xdut.hold)=0 v(xdut.holdb)={vdd} v(xdut.x)={vdd}
.ic v(xdut.h)={vdd} v(xdut.hf)={vdd}

.control
let tmax = period_s / 50
let tstop = 1u + 20 * period_s
tran 1n $&tstop 0 $&tmax
let n = length(time) - 1
if time[n] < 0.9999 * tstop
  let tlast = time[n]
  echo "ripple: the transient stopped at $&tlast s"
  quit 1
end
meas tran start find v(rst_n) at=0.5u

* falls between neighbouring points
let released = v(rst_n) ge 0.3 * v(vdd)
let before = released[0, n - 1]
let after = released[1, n]
let counted = time[1, n] ge 0.5u
let false_trips = floor(mean(before * (1 - after) * counted) * n + 0.5)
if start < 0.7 * v(vdd)[0]
  let false_trips = 1000
end
echo "false_trips = $&false_trips"
.endc

.end
