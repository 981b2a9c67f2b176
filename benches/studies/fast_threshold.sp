Fast path threshold study: how far h sits below vdd at rest, and the drop of vdd that sets g
* 1. from the released point with h and hf at {vdd}, 2 ms at {vdd}: offset (mV) is vdd - h at the end.
* 2. h held at that value through 1 Ohm, vdd down by 200 mV at 0.5 mV/us: drop_g (mV) is {vdd} - vdd
*    where g rises through half of h. It reads -1000 where g does not rise, or where h at rest is not
*    within 200 mV of vdd, since the deck's own source would then have made the node.
* Both are slow for the slow detector, so they give its static threshold for a dip from the rail at
* rest; on a fall h moves as well, and the ramp bench and the fall-time study judge that. An operating
* point and a DC sweep read within 4 mV of these at ss, 125 C and ff, -40 C, but the solver left h
* near 0 V at tt, 27 C and 165 mV below vdd at ff, 125 C, and failed at points of the sweep at ff.

.param hold=0
.param hrest={vdd}
.csparam vtop_s={vdd}
Vsup vdd 0 pwl(0 {vdd} 10u {vdd} 410u {vdd - 0.2 * hold})
Vh hx 0 {hrest}
Rh hx xdut.h {hold > 0 ? 1 : 1e15}
Crail vdd 0 50p
Xdut vdd 0 rst_n supervisor
Cload rst_n 0 100f
.ic v(xdut.rel)={vdd} v(xdut.relb)=0 v(xdut.vref)=0.6
.ic v(xdut.clr)=0 v(xdut.hold)=0 v(xdut.holdb)={vdd} v(xdut.x)={vdd}
.ic v(xdut.h)={hrest} v(xdut.hf)={vdd}

.control
tran 10n 2m 0 2u
let n = length(time) - 1
if time[n] < 1.999m
  echo "fast: the settling transient stopped early"
  quit 1
end
let offset = 1000 * (v(vdd)[n] - v(xdut.h)[n])
let hrest = v(xdut.h)[n]
echo "fast: offset_mV $&offset"
set offset_s = $&offset
set hrest_s = $&hrest
delete all

alterparam hold = 1
alterparam hrest = $hrest_s
reset
stop when v(xdut.g) > 0.6
tran 10n 410u 0 0.5u
let half = 0.5 * v(xdut.h)
let v_g = 0
meas tran v_g find v(vdd) when v(xdut.g)=half rise=1
let drop_g = -1000
if v_g > 0
  let drop_g = 1000 * (vtop_s - v_g)
end
let offset = $offset_s
if abs(offset) > 200
  let drop_g = -1000
end
echo "fast: drop_g_mV $&drop_g"
echo "offset = $offset_s"
echo "drop_g = $&drop_g"
.endc

.end
