Headroom study: every branch current and vref from 0.8 V to 1.2 V
* vdd starts the block at 0.8 V and then rises at 1 mV/us to 1.2 V. Each branch current is one unit
* device's drain current times the branch's unit count. The figure headroom_worst is the largest
* deviation, in percent, of any of them from its value at 1.2 V while vdd is at 0.9 V or above.
* A branch under 10 nA at 1.2 V, a quarter of the smallest one designed, is dead and reads 1000.



Vsup vdd 0 pwl(0 0 20u 0.8 120u 0.8 520u 1.2)
Crail vdd 0 50p
Xdut vdd 0 rst_n supervisor
Cload rst_n 0 100f

* charges down to 3 fC; with the default the time step stalled here under the counted timer
.option chgtol=3e-15
.control
save all @n.xdut.xmptat.xm2a.nsg13_lv_pmos[ids] @n.xdut.xmptat.xm3b.nsg13_lv_pmos[ids] @n.xdut.xmptat.xm6c.nsg13_lv_pmos[ids] @n.xdut.xmptat.xm4e.nsg13_lv_pmos[ids] @n.xdut.xmptat.xm5f.nsg13_lv_pmos[ids] @n.xdut.xmptat.xm7g.nsg13_lv_pmos[ids] @n.xdut.xmctat.xm6a.nsg13_lv_pmos[ids] @n.xdut.xmctat.xm2b.nsg13_lv_pmos[ids] @n.xdut.xmctat.xm3c.nsg13_lv_pmos[ids] @n.xdut.xmbias.xm4e.nsg13_lv_nmos[ids]
tran 1u 520u 0 0.5u
if time[length(time) - 1] < 519u
  echo "headroom: the transient stopped at $&time[length(time) - 1] s"
  quit 1
end
let i_q2 = 4 * @n.xdut.xmptat.xm2a.nsg13_lv_pmos[ids]
let i_q1 = 4 * @n.xdut.xmptat.xm3b.nsg13_lv_pmos[ids]
let i_sense = 2 * @n.xdut.xmptat.xm6c.nsg13_lv_pmos[ids]
let i_q3 = 5 * @n.xdut.xmptat.xm4e.nsg13_lv_pmos[ids]
let i_ref_ptat = 4 * @n.xdut.xmptat.xm5f.nsg13_lv_pmos[ids]
let i_replica = 2 * @n.xdut.xmptat.xm7g.nsg13_lv_pmos[ids]
let i_loop = 2 * @n.xdut.xmctat.xm6a.nsg13_lv_pmos[ids]
let i_r2 = 8 * @n.xdut.xmctat.xm2b.nsg13_lv_pmos[ids]
let i_ref_ctat = 8 * @n.xdut.xmctat.xm3c.nsg13_lv_pmos[ids]
let i_tail = 4 * @n.xdut.xmbias.xm4e.nsg13_lv_nmos[ids]
let vref = v(xdut.vref)
let worst = 0
echo "headroom: branch value_at_1.2V worst_deviation_percent_at_0.9V_or_above"
foreach name i_q2 i_q1 i_sense i_q3 i_ref_ptat i_replica i_loop i_r2 i_ref_ctat i_tail vref
  let series = abs($name)
  let final = series[length(series) - 1]
  let dev = 1000
  if final >= 10n
    let above = v(vdd) >= 0.9
    let deviation = 100 * abs(series / final - 1) * above
    let dev = vecmax(deviation)
  end
  echo "headroom: $name $&final $&dev"
  if dev > worst
    let worst = dev
  end
end
echo "headroom_worst = $&worst"
.endc

.end
