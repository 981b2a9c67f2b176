Start-up study: vref, vdiv, good and ready while vdd rises slowly from 0.3 V to 1.0 V
* vdd ramps from 0 to 1.0 V in 2 ms (0.5 mV/us), so every node has settled at each printed point.
* good must stay low from 0.3 V up to the lowest falling threshold allowed, 0.95 V.



Vsup vdd 0 pwl(0 0 2000u 1.0)
Crail vdd 0 50p
Xdut vdd 0 rst_n supervisor
Cload rst_n 0 100f

.control
tran 1u 2000u 0 2u
if time[length(time) - 1] < 1999u
  echo "startup: the transient stopped at $&time[length(time) - 1] s"
  quit 1
end

* a meas that fails leaves its vector as it was, so each starts from -1000
let k = 0
echo "startup: vdd vref vdiv good ready"
while k < 15
  let level = 0.3 + 0.05 * k
  let t_at = level / 0.5e3
  let vr = -1000
  let vd = -1000
  let gd = -1000
  let rd = -1000
  meas tran vr find v(xdut.vref) at=$&t_at
  meas tran vd find v(xdut.vdiv) at=$&t_at
  meas tran gd find v(xdut.good) at=$&t_at
  meas tran rd find v(xdut.ready) at=$&t_at
  let missing = (vr lt -999) + (vd lt -999) + (gd lt -999) + (rd lt -999)
  if missing > 0
    echo "startup: a node is missing at vdd = $&level"
    quit 1
  end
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
