Response: reset asserted after the rail steps from {vdd} to 0.9 V in 10 ns, and held for 100 us at 0.9 V
* t_flag (us) runs from the start of the step to rst_n falling through 0.3 vdd. It reads 1000 when the
* run does not start released (rst_n below 0.7 vdd at 0.5 us), when rst_n falls before the step or
* never falls, and when it rises through 0.3 vdd again before the end of the hold.
* The released point holds the latch set, the clear low, x, h and hf charged and vref at 0.6 V
* while the operating point is found, as in the ramp bench; all then go free.

* rail source behind 1 Ohm
Vrail supply 0 pwl(0 {vdd} 1u {vdd} 1.01u 0.9)
Rrail supply vdd 1
Crail vdd 0 50p
Xdut vdd 0 rst_n supervisor
Cload rst_n 0 100f
.ic v(xdut.rel)={vdd} v(xdut.relb)=0 v(xdut.vref)=0.6
.ic v(xdut.clr)=0 v(xdut.hold)=0 v(xdut.holdb)={vdd} v(xdut.x)={vdd}
.ic v(xdut.h)={vdd} v(xdut.hf)={vdd}

.control
* The step is held to 0.25 us only. The corners of the rail source are breakpoints, and ngspice
* restarts from a short step at each, so the step is small through the edge.
tran 1n 101.01u 0 0.25u
let n = length(time) - 1
if time[n] < 101u
  let tlast = time[n]
  echo "response: the transient stopped at $&tlast s"
  quit 1
end
let third = 0.3 * v(vdd)
meas tran start find v(rst_n) at=0.5u
let t_fall = 0
meas tran t_fall when v(rst_n)=third fall=1 td=0.5u

let t_flag = 1000
if t_fall >= 1u
  let t_rise = 0
  meas tran t_rise when v(rst_n)=third rise=1 td=$&t_fall
  if t_rise eq 0
    let t_flag = 1e6 * (t_fall - 1u)
  end
end
if start < 0.7 * v(vdd)[0]
  let t_flag = 1000
end
echo "t_flag = $&t_flag"
.endc

.end
