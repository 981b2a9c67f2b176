Mirror ratio error, output resistance and headroom
* The ratio error is taken with each output at its input's voltage. rout is the slope over
* vdd/2 +- 50 mV. The headroom is the output voltage below which the output conductance is more
* than twice its value at vdd/2.
* A broken mirror prints values that fail its rows rather than nothing. An output current that does
* not rise over that span gives rout = 0, and a conductance that never falls to the knee's edge
* gives the whole sweep, vdd in mV, as headroom.

.param iunit = 100n

Vdd vdd 0 {vdd}

X1 in1 o1 0 mirror_n_1to1
I1 vdd in1 {iunit}
Vo1 o1 0 {vdd/2}

X2 in2 o2 vdd mirror_p_1to4
I2 in2 0 {iunit}
Vo2 o2 0 {vdd/2}

X3 in3 o31 o32 0 mirror_n_1to1to2_cascode
I3 vdd in3 {iunit}
Vo31 o31 0 {vdd/2}
Vo32 o32 0 {vdd/2}

.control
op
let vsup = v(vdd)
let half = vsup / 2
set vsup = "$&vsup"
set half = "$&half"
let low = half - 0.05
let high = half + 0.05
set low = "$&low"
set high = "$&high"
alter vo1 dc = v(in1)
alter vo2 dc = v(in2)
alter vo31 dc = v(in3)
alter vo32 dc = v(in3)
op
let err_n11 = 100 * (-i(vo1) / 100n - 1)
let err_p14 = 100 * (i(vo2) / 400n - 1)
let err_casc1 = 100 * (-i(vo31) / 100n - 1)
let err_casc2 = 100 * (-i(vo32) / 200n - 1)
echo "err_n11 = $&err_n11"
echo "err_p14 = $&err_p14"
echo "err_casc1 = $&err_casc1"
echo "err_casc2 = $&err_casc2"

dc vo1 0 $vsup 1m
let io = -i(vo1)
meas dc i_half find io at=$half
meas dc i_low find io at=$low
meas dc i_high find io at=$high
let slope = i_high - i_low
let rout = 0
let v_knee = $vsup
if slope gt 0
  let rout = 0.1 / slope
  let conductance = deriv(io)
  let edge = 2 / rout
  meas dc v_knee when conductance=$&edge fall=1
end
let rout_n11 = rout / 1e6
let headroom_n11 = 1000 * v_knee
echo "rout_n11 = $&rout_n11"
echo "headroom_n11 = $&headroom_n11"

dc vo31 0 $vsup 1m
let io = -i(vo31)
meas dc i_half find io at=$half
meas dc i_low find io at=$low
meas dc i_high find io at=$high
let slope = i_high - i_low
let rout = 0
let v_knee = $vsup
if slope gt 0
  let rout = 0.1 / slope
  let conductance = deriv(io)
  let edge = 2 / rout
  meas dc v_knee when conductance=$&edge fall=1
end
let rout_casc1 = rout / 1e6
let headroom_casc1 = 1000 * v_knee
echo "rout_casc1 = $&rout_casc1"
echo "headroom_casc1 = $&headroom_casc1"
.endc

.end
