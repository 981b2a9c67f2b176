* Ideal stand-ins for the mos_row cells: a tanh pair, a resistive switch and a steep inverter, set by the test's parameters

.subckt mos_row_pair da db ga gb tail vss
Bda da tail I = 200n * (1 + tanh((v(ga, gb) - {pair_offset}) / 50m))
Bdb db tail I = 200n * (1 - tanh((v(ga, gb) - {pair_offset}) / 50m))
Rtail tail vss 1g
.ends mos_row_pair

.subckt mos_row_switch d g s vss
Roff d s {switch_roff}
.ends mos_row_switch

.subckt mos_row_inverter a y vdd vss
By y vss V = v(vdd, vss) * 0.5 * (1 - tanh((v(a, vss) - {inverter_vm}) / 2m))
.ends mos_row_inverter
