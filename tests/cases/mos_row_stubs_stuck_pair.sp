* As mos_row_stubs.sp, but the pair's currents do not follow its gates

.subckt mos_row_pair da db ga gb tail vss
Bda da tail I = 200n
Bdb db tail I = 200n
Rtail tail vss 1g
.ends mos_row_pair

.subckt mos_row_switch d g s vss
Roff d s {switch_roff}
.ends mos_row_switch

.subckt mos_row_inverter a y vdd vss
By y vss V = v(vdd, vss) * 0.5 * (1 - tanh((v(a, vss) - {inverter_vm}) / 2m))
.ends mos_row_inverter
