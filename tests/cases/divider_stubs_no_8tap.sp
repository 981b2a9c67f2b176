* Stand-ins with the 8-tap divider left out, which the bench must not survive

.subckt divider_2tap t0 t1 vss
Ra t0 t1 {r2_a}
.ends divider_2tap

.subckt divider_4tap t0 t1 t2 t3 vss
Ra t0 t1 {r4_a}
Rb t1 t2 {r4_b}
Rc t2 t3 {r4_c}
.ends divider_4tap
