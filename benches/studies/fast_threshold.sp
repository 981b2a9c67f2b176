Fast path threshold study: how far h sits below vdd at rest, and the drop below a held h that sets g
* 1. operating point at {vdd}: offset (mV) is vdd - h.
* 2. h held at {vdd} through 1 Ohm, vdd swept down by 200 mV in 0.5 mV steps: drop_g (mV) is {vdd} - vdd
*    where g rises through half of h. It reads -1000 where g does not rise, or where h at rest is not
*    within 200 mV of vdd, since the deck's own source would then have made the node.
* Both run at DC, so they give the slow detector's static threshold; on a fall h moves as well, and the
* ramp bench and the fall-time study judge that.

.param hold=0
.csparam vtop_s={vdd}
Vsup vdd 0 {vdd}
Vh hx 0 {vdd}
Rh hx xdut.h {hold > 0 ? 1 : 1e15}
Crail vdd 0 50p
Xdut vdd 0 rst_n supervisor
Cload rst_n 0 100f
.nodeset v(xdut.vref)=0.6 v(xdut.rel)={vdd} v(xdut.relb)=0 v(xdut.clr)=0 v(xdut.hold)=0 v(xdut.holdb)={vdd} v(xdut.x)={vdd}

.control
op
let offset = 1000 * (v(vdd) - v(xdut.h))
echo "fast: offset_mV $&offset"
set offset_s = $&offset

alterparam hold = 1
reset
let vlow = vtop_s - 0.2
dc vsup $&vtop_s $&vlow -0.5m
let half = 0.5 * v(xdut.h)
let v_g = 0
meas dc v_g find v(vdd) when v(xdut.g)=half rise=1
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
