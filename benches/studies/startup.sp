Start-up study: vref, vdiv, good and ready while vdd rises slowly from 0.3 V to 1.0 V
* vdd ramps from 0 to 1.0 V in 2 ms (0.5 mV/us), so every node has settled at each printed point.
* good must stay low from 0.3 V up to the lowest falling threshold allowed, 0.95 V.



Vsup vdd 0 pwl(0 0 2000u 1.0)
Crail vdd 0 50p
Xdut vdd 0 rst_n supervisor
Cload rst_n 0 100f

.control
tran 1u 2000u 0 2u
let worst_good_below = 0
let k = 0
echo "startup: vdd vref vdiv good ready"
while k < 15
  let level = 0.3 + 0.05 * k
  let t_at = level / 0.5e3
  meas tran vr find v(xdut.vref) at=$&t_at
  meas tran vd find v(xdut.vdiv) at=$&t_at
  meas tran gd find v(xdut.good) at=$&t_at
  meas tran rd find v(xdut.ready) at=$&t_at
  echo "startup: $&level $&vr $&vd $&gd $&rd"
  let k = k + 1
end
let high = v(xdut.good) gt 0.5 * v(vdd)
let below = (v(vdd) lt 0.95) * (v(vdd) ge 0.3)
let bad = high * below
let good_below_threshold = vecmax(bad)
echo "good_below_threshold = $&good_below_threshold"
.endc

.end
