Leakage study: the release timer's logic, reference devices and the switches on x
* The flip-flops and the one-shot are set by .ic, and every figure is read at the end of a transient
* in which all sources but the supervisor's are constant. A plain op does not hold them: it falls
* back to gmin stepping, which drops the nodesets, and stage 8 and the latch land wherever it leaves
* them.
* Leakages are in nA, i_logic in uA, and the shares in percent of i_charge.

* logic as in the supervisor, released at count 129 with the oscillator stopped
Vlogic vl 0 {vdd}
Vgood good 0 {vdd}
Vxc xc 0 0
* the limited gates' bias units, at the supervisor's own bias voltages
Enb nb 0 xdut.nbl 0 1
Epb pb 0 xdut.pbl 0 1
Xclr good vl clr vl 0 sv_nand_logic
Xrun clr rel run vl 0 sv_nor
Xrunb run runb vl 0 sv_inverter_logic
Xtsense xc xd nb vl 0 sv_reader_timer
Xtsharp xd xe pb vl 0 sv_inverter_limp
Xkset xe k0 k0b pb vl 0 sv_nor_limp
Xkres kr k0b k0 vl 0 sv_nor
Xkd1 k0b kd1 pb vl 0 sv_inverter_limp
Xckd kd1 0 0 sv_cap_hold
Xkd2 kd1 kd2 pb vl 0 sv_inverter_limp
Xkd3 kd2 kr nb vl 0 sv_inverter_limn
Xclrb clr clrb vl 0 sv_inverter
Xt1 k0 clrb q1 qb1 vl 0 sv_toggle
Xt2 qb1 clrb q2 qb2 vl 0 sv_toggle
Xt3 qb2 clrb q3 qb3 vl 0 sv_toggle
Xt4 qb3 clrb q4 qb4 vl 0 sv_toggle
Xt5 qb4 clrb q5 qb5 vl 0 sv_toggle
Xt6 qb5 clrb q6 qb6 vl 0 sv_toggle
Xt7 qb6 clrb q7 qb7 vl 0 sv_toggle
Xt8 qb7 clrb q8 qb8 vl 0 sv_toggle
Xlfin qb8 qb1 fin vl 0 sv_nor
Xlset clr relb rel vl 0 sv_nor
Xlres fin rel relb vl 0 sv_nor
Xout clr relb rst vl 0 sv_output

* count 129, where the latch sets: stages 1 and 2 wait with their clocks low, 3 to 8 with them high
.ic v(q1)={vdd} v(qb1)=0 v(xt1.s1)=0 v(xt1.s2)={vdd} v(xt1.s3)={vdd} v(xt1.s4)={vdd}
.ic v(q2)=0 v(qb2)={vdd} v(xt2.s1)={vdd} v(xt2.s2)={vdd} v(xt2.s3)={vdd} v(xt2.s4)=0
.ic v(q3)=0 v(qb3)={vdd} v(xt3.s1)=0 v(xt3.s2)={vdd} v(xt3.s3)=0 v(xt3.s4)={vdd}
.ic v(q4)=0 v(qb4)={vdd} v(xt4.s1)=0 v(xt4.s2)={vdd} v(xt4.s3)=0 v(xt4.s4)={vdd}
.ic v(q5)=0 v(qb5)={vdd} v(xt5.s1)=0 v(xt5.s2)={vdd} v(xt5.s3)=0 v(xt5.s4)={vdd}
.ic v(q6)=0 v(qb6)={vdd} v(xt6.s1)=0 v(xt6.s2)={vdd} v(xt6.s3)=0 v(xt6.s4)={vdd}
.ic v(q7)=0 v(qb7)={vdd} v(xt7.s1)=0 v(xt7.s2)={vdd} v(xt7.s3)=0 v(xt7.s4)={vdd}
.ic v(q8)={vdd} v(qb8)=0 v(xt8.s1)={vdd} v(xt8.s2)=0 v(xt8.s3)={vdd} v(xt8.s4)={vdd}
.ic v(fin)={vdd} v(rel)={vdd} v(relb)=0

* one-shot at rest
.ic v(xd)={vdd} v(xe)=0 v(k0)=0 v(k0b)={vdd} v(kd1)=0 v(kd2)={vdd} v(kr)=0

* reference devices, off
Vn1 dn1 0 {vdd}
XMn1 dn1 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Vn2 dn2 0 {vdd}
XMn2a dn2 0 mn2 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XMn2b mn2 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Vn3 dn3 0 {vdd}
XMn3a dn3 0 mn3a 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XMn3b mn3a 0 mn3b 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XMn3c mn3b 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Vp1 sp1 0 {vdd}
XMp1 0 sp1 sp1 sp1 sg13_lv_pmos w=0.15u l=0.3u ng=1
Vp2 sp2 0 {vdd}
XMp2a mp2 sp2 sp2 sp2 sg13_lv_pmos w=0.15u l=0.3u ng=1
XMp2b 0 sp2 mp2 sp2 sg13_lv_pmos w=0.15u l=0.3u ng=1

* sv_output's own sizes
Vno dno 0 {vdd}
XMno dno 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
Vpo1 spo1 0 {vdd}
XMpo1 0 spo1 spo1 spo1 sg13_lv_pmos w=0.6u l=0.13u ng=1
Vpo2 spo2 0 {vdd}
XMpo2a mpo2 spo2 spo2 spo2 sg13_lv_pmos w=0.6u l=0.13u ng=1
XMpo2b 0 spo2 mpo2 spo2 sg13_lv_pmos w=0.6u l=0.13u ng=1

* full-size sv_inverter
Vnf dnf 0 {vdd}
XMnf dnf 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
Vpf spf 0 {vdd}
XMpf 0 spf spf spf sg13_lv_pmos w=1u l=0.13u ng=1

* sv_reader_timer's long pull-up
Vpl spl 0 {vdd}
XMpl 0 spl spl spl sg13_lv_pmos w=0.15u l=10u ng=1

* sv_inverter_starved
Vns dns 0 {vdd}
XMns dns 0 0 0 sg13_lv_nmos w=0.15u l=4u ng=1
Vps sps 0 {vdd}
XMps 0 sps sps sps sg13_lv_pmos w=0.15u l=4u ng=1

* switches on x, off: the one-shot's and the stopped timer's discharge switches, and the charge switch
Vxdis xdis 0 0.6
Xsdis xdis 0 0 0 sv_switch_discharge
Xshold xdis 0 0 0 sv_switch_discharge
Vcharge sch 0 {vdd}
Vxch xch 0 0.3
Xsch xch sch sch sch sv_switch_charge

* the supervisor, for the timer's charge current
Vsup vdd 0 pwl(0 0 1u {vdd})
Crail vdd 0 50p
Xdut vdd 0 rst_n supervisor
Cload rst_n 0 100f

.control
save all @n.xdut.xmtp.xm3a.nsg13_lv_pmos[ids]
tran 0.1u 60u 0 0.5u
if time[length(time) - 1] < 59.9u
  echo "leakage: the transient stopped at $&time[length(time) - 1] s"
  quit 1
end
let last = length(time) - 1

echo "state: name volts"
foreach node vl good xc xd xe k0 k0b kd1 kd2 kr clr clrb run runb fin rel relb rst q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5 q6 qb6 q7 qb7 q8 qb8 xt1.s1 xt1.s2 xt1.s3 xt1.s4 xt2.s1 xt2.s2 xt2.s3 xt2.s4 xt3.s1 xt3.s2 xt3.s3 xt3.s4 xt4.s1 xt4.s2 xt4.s3 xt4.s4 xt5.s1 xt5.s2 xt5.s3 xt5.s4 xt6.s1 xt6.s2 xt6.s3 xt6.s4 xt7.s1 xt7.s2 xt7.s3 xt7.s4 xt8.s1 xt8.s2 xt8.s3 xt8.s4
  let level = v($node)[last]
  echo "state: $node $&level"
end

let i_logic = -1e6 * i(vlogic)[last]
let i_nmos = -1e9 * i(vn1)[last]
let i_nmos_stack2 = -1e9 * i(vn2)[last]
let i_nmos_stack3 = -1e9 * i(vn3)[last]
let i_pmos = -1e9 * i(vp1)[last]
let i_pmos_stack2 = -1e9 * i(vp2)[last]
let i_output_nmos = -1e9 * i(vno)[last]
let i_output_pmos = -1e9 * i(vpo1)[last]
let i_output_pmos_stack2 = -1e9 * i(vpo2)[last]
let i_full_nmos = -1e9 * i(vnf)[last]
let i_full_pmos = -1e9 * i(vpf)[last]
let i_long_pmos = -1e9 * i(vpl)[last]
let i_starved_nmos = -1e9 * i(vns)[last]
let i_starved_pmos = -1e9 * i(vps)[last]
let i_switch_discharge = -1e9 * i(vxdis)[last]
let i_switch_charge = 1e9 * i(vxch)[last]

* The one diode unit of the timer's PMOS mirror sets chg, two units to one. The window holds one
* discharge, whose brief rise of the diode current moves the average by under 0.1%.
let diode = 2 * abs(@n.xdut.xmtp.xm3a.nsg13_lv_pmos[ids])
meas tran diode_average avg diode from=50u to=60u
let i_charge = 1e9 * diode_average
let share_switch_discharge = 100 * i_switch_discharge / i_charge
let share_switch_charge = 100 * i_switch_charge / i_charge

echo "i_logic = $&i_logic"
echo "i_nmos = $&i_nmos"
echo "i_nmos_stack2 = $&i_nmos_stack2"
echo "i_nmos_stack3 = $&i_nmos_stack3"
echo "i_pmos = $&i_pmos"
echo "i_pmos_stack2 = $&i_pmos_stack2"
echo "i_output_nmos = $&i_output_nmos"
echo "i_output_pmos = $&i_output_pmos"
echo "i_output_pmos_stack2 = $&i_output_pmos_stack2"
echo "i_full_nmos = $&i_full_nmos"
echo "i_full_pmos = $&i_full_pmos"
echo "i_long_pmos = $&i_long_pmos"
echo "i_starved_nmos = $&i_starved_nmos"
echo "i_starved_pmos = $&i_starved_pmos"
echo "i_switch_discharge = $&i_switch_discharge"
echo "i_switch_charge = $&i_switch_charge"
echo "i_charge = $&i_charge"
echo "share_switch_discharge = $&share_switch_discharge"
echo "share_switch_charge = $&share_switch_charge"
.endc

.end
