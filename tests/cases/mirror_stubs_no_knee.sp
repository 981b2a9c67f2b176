* As mirror_stubs.sp, but the cascode's outputs have no knee, so their current is linear down to 0 V

.subckt mirror_n_1to1 in out1 vss
Rin in vss {mirror_rin}
Bout out1 vss I = v(in, vss) / {mirror_rin} * (1 + (v(out1, vss) - v(in, vss)) / {plain_va}) * (1 - exp(-v(out1, vss) / {plain_knee}))
.ends mirror_n_1to1

.subckt mirror_p_1to4 in out1 vdd
Rin vdd in {mirror_rin}
Bout vdd out1 I = 4 * v(vdd, in) / {mirror_rin} * (1 + (v(vdd, out1) - v(vdd, in)) / {plain_va}) * (1 - exp(-v(vdd, out1) / {plain_knee}))
.ends mirror_p_1to4

.subckt mirror_n_1to1to2_cascode in out1 out2 vss
Rin in vss {mirror_rin}
Bout1 out1 vss I = v(in, vss) / {mirror_rin} * (1 + (v(out1, vss) - v(in, vss)) / {cascode_va})
Bout2 out2 vss I = 2 * v(in, vss) / {mirror_rin} * (1 + (v(out2, vss) - v(in, vss)) / {cascode_va})
.ends mirror_n_1to1to2_cascode
