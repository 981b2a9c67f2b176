* As mos_row_stubs.sp, but the inverter's output is tied to vss

.subckt mos_row_pair da db ga gb tail vss
Bda da tail I = 200n * (1 + tanh((v(ga, gb) - {pair_offset}) / 50m))
Bdb db tail I = 200n * (1 - tanh((v(ga, gb) - {pair_offset}) / 50m))
Rtail tail vss 1g
.ends mos_row_pair

.subckt mos_row_switch d g s vss
Roff d s {switch_roff}
.ends mos_row_switch

.subckt mos_row_inverter a y vdd vss
Ry y vss 1
.ends mos_row_inverter
