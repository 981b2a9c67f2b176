* Mirror stand-ins whose outputs carry no current

.subckt mirror_n_1to1 in out1 vss
Rin in vss {mirror_rin}
Bout out1 vss I = 0
.ends mirror_n_1to1

.subckt mirror_p_1to4 in out1 vdd
Rin vdd in {mirror_rin}
Bout vdd out1 I = 0
.ends mirror_p_1to4

.subckt mirror_n_1to1to2_cascode in out1 out2 vss
Rin in vss {mirror_rin}
Bout1 out1 vss I = 0
Bout2 out2 vss I = 0
.ends mirror_n_1to1to2_cascode
