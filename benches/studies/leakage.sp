Leakage study: the ramp's charge path at the op, beside its devices alone
* The supervisor sits released at 1.2 V with x held by a source, first at 0.6 V (vref, where the
* delay ends) and then at 0.3 V. i_charge is the channel current of the copy's top unit and i_ramp
* what the source on x takes, the current that would charge the capacitor, both in nA. Leakages are
* in pA, and a positive one draws current from its node. Shares are in percent of i_charge.
* Only the op's figures are printed as name = value, since signoff's summary, which the study's
* runner checks, lists 30 at most. The node voltages and the devices alone carry a label in front.

Vsup vdd 0 {vdd}
Xdut vdd 0 rst_n supervisor
Vx xdut.x 0 0.6

* op voltages for the devices alone
Egp gp 0 xdut.gp 0 1
Eg3 g3 0 xdut.g3 0 1
Ex x 0 xdut.x 0 1
Eptail ptail 0 xdut.ptail 0 1
Evref vref 0 xdut.vref 0 1
Exc xc 0 xdut.xc 0 1
Eclr clr 0 xdut.clr 0 1

* The copy's inner nodes are forced from outside the cell, so that every unit has each terminal on
* a source while its sizes stay the library's.
Xstack gp g3 x vdd sv_copy
Em1 xstack.m1 0 xdut.xcopy.m1 0 1
Em2 xstack.m2 0 xdut.xcopy.m2 0 1
Em3 xstack.m3 0 xdut.xcopy.m3 0 1
Em4 xstack.m4 0 xdut.xcopy.m4 0 1

* The ramp switch is off with its gate at clr, whose 1 mV or so raises its leakage by about 3% over
* a gate at 0 V.
Xswitch x clr 0 0 sv_switch_ramp

* The comparator has its own copy of x, whose source current less a bare node's is unit P's gate
* current. The model's own gate current falls short of that by one more 1 TOhm shunt, 0.6 pA at
* 0.6 V, which the op sees on x.
Excomp xcomp 0 xdut.x 0 1
Xcomparator xcomp vref xc ptail vdd 0 sv_osc_comp

* The options put 1 TOhm on every node. A bare node at each inner node's voltage carries that
* shunt alone, and the timer capacitor on x carries it on x and on each unit's inner node.
Ebare1 bare1 0 xdut.xcopy.m1 0 1
Ebare2 bare2 0 xdut.xcopy.m2 0 1
Ebare3 bare3 0 xdut.xcopy.m3 0 1
Ebare4 bare4 0 xdut.xcopy.m4 0 1
Ebarex barex 0 xdut.x 0 1
Ecap cap 0 xdut.x 0 1
Xcap cap 0 0 sv_cap_timer

.control
foreach level 600 300
  let held = $level / 1000
  alter vx dc = $&held
  op

  * state
  let v_vdd = v(vdd)
  let v_clr = v(xdut.clr)
  let v_good = v(xdut.good)
  let v_gp = v(xdut.gp)
  let v_g3 = v(xdut.g3)
  let v_m1 = v(xdut.xcopy.m1)
  let v_m2 = v(xdut.xcopy.m2)
  let v_m3 = v(xdut.xcopy.m3)
  let v_m4 = v(xdut.xcopy.m4)
  let v_x = v(xdut.x)
  let v_ptail = v(xdut.ptail)
  let v_vref = v(xdut.vref)
  foreach node vdd clr good gp g3 m1 m2 m3 m4 x ptail vref
    let volts = v_$node
    echo "node: v_{$node}_$level = $&volts"
  end

  * channel currents down the stack, top unit first
  let top = @n.xdut.xcopy.xm2a.nsg13_lv_pmos[ids]
  let c2 = @n.xdut.xcopy.xm3b.nsg13_lv_pmos[ids]
  let c3 = @n.xdut.xcopy.xm4c.nsg13_lv_pmos[ids]
  let c4 = @n.xdut.xcopy.xm5e.nsg13_lv_pmos[ids]
  let bottom = @n.xdut.xcopy.xm6f.nsg13_lv_pmos[ids]

  * op
  let i_charge = 1e9 * top
  let i_ramp = 1e9 * i(vx)
  let leak_m1 = 1e12 * (top - c2)
  let leak_m2 = 1e12 * (c2 - c3)
  let leak_m3 = 1e12 * (c3 - c4)
  let leak_m4 = 1e12 * (c4 - bottom)
  let leak_x = 1e12 * (bottom - i(vx))
  echo "i_charge_$level = $&i_charge"
  echo "i_ramp_$level = $&i_ramp"
  foreach node m1 m2 m3 m4 x
    let leak = leak_$node
    let share = leak / (10 * i_charge)
    echo "leak_{$node}_$level = $&leak"
    echo "share_{$node}_$level = $&share"
  end

  * devices alone
  * The kit reports a PMOS's terminal currents as leaving the device, and an NMOS's as entering it.
  let ref_m1_drain = 1e12 * (@n.xstack.xm2a.nsg13_lv_pmos[ids] - @n.xstack.xm2a.nsg13_lv_pmos[ide])
  let ref_m1_source = -1e12 * (@n.xstack.xm3b.nsg13_lv_pmos[ise] + @n.xstack.xm3b.nsg13_lv_pmos[ids])
  let ref_m2_drain = 1e12 * (@n.xstack.xm3b.nsg13_lv_pmos[ids] - @n.xstack.xm3b.nsg13_lv_pmos[ide])
  let ref_m2_source = -1e12 * (@n.xstack.xm4c.nsg13_lv_pmos[ise] + @n.xstack.xm4c.nsg13_lv_pmos[ids])
  let ref_m3_drain = 1e12 * (@n.xstack.xm4c.nsg13_lv_pmos[ids] - @n.xstack.xm4c.nsg13_lv_pmos[ide])
  let ref_m3_source = -1e12 * (@n.xstack.xm5e.nsg13_lv_pmos[ise] + @n.xstack.xm5e.nsg13_lv_pmos[ids])
  let ref_m4_drain = 1e12 * (@n.xstack.xm5e.nsg13_lv_pmos[ids] - @n.xstack.xm5e.nsg13_lv_pmos[ide])
  let ref_m4_source = -1e12 * (@n.xstack.xm6f.nsg13_lv_pmos[ise] + @n.xstack.xm6f.nsg13_lv_pmos[ids])
  let ref_x_drain = 1e12 * (@n.xstack.xm6f.nsg13_lv_pmos[ids] - @n.xstack.xm6f.nsg13_lv_pmos[ide])
  let ref_m1_shunt = -1e12 * i(ebare1)
  let ref_m2_shunt = -1e12 * i(ebare2)
  let ref_m3_shunt = -1e12 * i(ebare3)
  let ref_m4_shunt = -1e12 * i(ebare4)
  let ref_x_switch = 1e12 * @n.xswitch.xm1t.nsg13_hv_nmos[ide]
  let ref_x_comparator = -1e12 * (i(excomp) - i(ebarex))
  let ref_x_shunt = -1e12 * i(ecap)
  foreach figure m1_drain m1_source m1_shunt m2_drain m2_source m2_shunt m3_drain m3_source m3_shunt m4_drain m4_source m4_shunt x_drain x_switch x_comparator x_shunt
    let value = ref_$figure
    echo "device: ref_{$figure}_$level = $&value"
  end
end
.endc

.end
