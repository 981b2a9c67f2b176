* Supervisor, analog core only: the delay counter and output stage are not built yet, so rst_n is good buffered.
* Schematic of record. Every instance is a library primitive from crisp_rail/supervisor/parts.py.

.subckt supervisor vdd vss rst_n

* PTAT core: Q1 (A) is diode-connected, Q2 (B, eight units) carries R1
Xqcore vb gp vb vss e2 vss sv_hbt_core
Xr1 e2 vss vss sv_r1
Xmptat gp vb ncs c3 vref ra vdd sv_mirror_ptat

* start-up: su is high while the core is off
Xmbias ncs su rt ct o2 vss sv_mirror_bias
Xpullup su vb vdd sv_pullup
Xstart gp su vss vss sv_switch_start

* CTAT loop: Q3 holds VBE across R2
Xqctat c3 c3 b3 vss vss vss sv_hbt_ctat
Xr2 b3 vss vss sv_r2
* a series R-C at b3 makes it the dominant pole and puts a zero near the pole of g3
Xrz b3 bz vss sv_rz
Xcloop bz vss vss sv_cap_loop
Xmloop c3 g3 vss sv_mirror_loop
Xmctat g3 b3 vref vdd sv_mirror_ctat

* reference
Xr3 vref vss vss sv_r3

* divider; the tap switch shorts the bottom segment while good is low
Xdiv vdd vdiv tap vss vss sv_divider
Xtap tap goodb vss vss sv_switch_tap

* comparator
Xpair d1 o1 vref vdiv ct vss sv_pair
Xload d1 o1 vdd sv_mirror_load
Xstage o1 o2 vdd sv_stage

* bias lockout: a replica of Q1's branch with 0.1 V more drop starves first
Xrx ra qa vss sv_rx
Xqrep qa pd qa vss vss vss sv_hbt_replica
Xmrep pd rt vdd sv_mirror_replica
Xclear rt su vss vss sv_switch_long
Xcready rt vss vss sv_cap_ready
Xsense rt rtb vdd vss sv_inverter_starved
Xready rtb ready vdd vss sv_inverter

* decision, gated by ready
Xinv1 o2 o3 vdd vss sv_inverter
Xinv2 o3 raw vdd vss sv_inverter
Xgate raw ready goodb vdd vss sv_nand
Xinv3 goodb good vdd vss sv_inverter

* stand-in output until the counter exists
Xinv4 good n4 vdd vss sv_inverter
Xinv5 n4 rst_n vdd vss sv_inverter

.ends supervisor
