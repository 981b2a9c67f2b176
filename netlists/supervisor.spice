* Supervisor: analog core, release ramp and output stage.
* Schematic of record. Every instance is a library primitive from crisp_rail/supervisor/parts.py.

.subckt supervisor vdd vss rst_n

* PTAT core: Q1 (A) is diode-connected, Q2 (B, eight units) carries R1
Xqcore vb gp vb vss e2 vss sv_hbt_core
Xr1 e2 vss vss sv_r1
Xmptat gp vb ncs c3 vref ra tref vdd sv_mirror_ptat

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
Xmctat g3 b3 vref tref vdd sv_mirror_ctat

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
* rt creeps up at a few nA, so both readers have a bias-limited pull-down that bounds their crowbar
* current; without bias rtb follows vdd up and ready stays at its capacitor's zero
Xsense rt rtb nbl vdd vss sv_reader_lock
Xready rtb ready nbl vdd vss sv_inverter_limn
Xcready2 ready vss vss sv_cap_hold

* decision, gated by ready
* o2 and ready slew slowly, so their readers are starved or minimum gates, to keep the crowbar
* current small
* Every node of the decision from o1 to goodb carries drawn capacitance, so that a decision slews at
* the bias currents instead of cascading through a few fF in nanoseconds, which stalled the time
* step on slow ramps. goodb's is tied to vdd, the rail of its not-good state, as is o1's: with every
* such cap on vss, rst_n rose at 0.42 V to 0.44 V on the 10 ms power-up of two samples at ss, 125 C.
Xco1 o1 vdd vss sv_cap_decide
Xco2 o2 vss vss sv_cap_decide
Xinv1 o2 o3 vdd vss sv_inverter_starved
Xco3 o3 vss vss sv_cap_decide
Xinv2 o3 raw vdd vss sv_inverter_logic
Xcraw raw vss vss sv_cap_decide
Xgate raw ready goodb vdd vss sv_nand_logic
Xcgoodb goodb vdd vss sv_cap_decide
Xinv3 goodb good vdd vss sv_inverter_logic

Xcgood good vss vss sv_cap_hold

* guard: hold rises at once when good falls and falls at one nbl unit when good rises, so the clear
* lasts 20 us to 55 us on the restored rail, long enough for the ramp switch to empty x. hold is coupled
* to vdd and holdb held at vss, so a rising supply starts in the clear state.
Xgin goodb f g gin vdd vss sv_nor3
Xguard gin hold nbl vdd vss sv_inverter_limn
Xchold hold vdd vss sv_cap_guard
Xgsense hold holdb nbl vdd vss sv_reader_lock
Xcholdb holdb vss vss sv_cap_hold
Xclr holdb clr nbl vdd vss sv_inverter_limn
Xfclear holdb rst_n f g vss sv_fast_clear
Xcclr clr vdd vss sv_cap_clear

* fast assertion path: g rises when vdd falls about 50 mV below h, its slow average, and f when a
* fast fall leaves hf behind; each clears through the guard, and f also pulls rst_n low at once
Xfsource tn gp hm f2 vdd sv_fast_source
Xfheld hm hb gp f1 f2 g h sv_fast_held
Xfsink hb f g nbl vss sv_fast_sink
Xfmirror f1 f2 vss sv_fast_mirror
Xch h vss vss sv_cap_timer
Xfsense vdd gp f hf sv_fast_sense
Xchf hf vss vss sv_cap_guard
* g rises slowly on a slow fall, so it carries drawn capacitance, as the decision nodes do
Xcg g vss vss sv_cap_decide

* ramp bias: vref/(4 R3) copied away from the core's gates
Xmtn tref tn vss sv_mirror_timer_n
Xmtp tn ptail nbl vdd sv_mirror_timer_p
* the limited gates' bias, held by its own capacitor
Xdnbl nbl vss sv_diode_n
Xcnbl nbl vss vss sv_cap_bias

* ramp: x charges from a copy of the core's currents and is emptied while clr is high
Xcopy gp g3 x vdd sv_copy
Xctim x vss vss sv_cap_timer
Xsx x clr vss vss sv_switch_ramp
Xcomp x vref xc ptail vdd vss sv_osc_comp
Xtsense xc xd nbl tn vdd vss sv_reader_ramp

* release latch, set once x is above vref, with the set input blocked while clr is high
Xset clr xd set tn vdd vss sv_nor_limp
Xlset clr relb rel vdd vss sv_nor
Xlres set rel relb vdd vss sv_nor

* the release decision carries drawn capacitance, as the comparator's does, with xd's and relb's on
* vdd, the rail of their unreleased state. set has none: it rises on one bias unit, and with 14 fF
* the latch's NOR drew crowbar current long enough to lift the worst 1 us average at ff, 125 C from
* 2.48 uA to 3.23 uA.
Xcxc xc vss vss sv_cap_decide
* xd falls on two bias units, so 14 fF let it cross in under one 1.25 us step of the delay bench,
* which stalled four of its 111 runs at the release in the CI run of 4409909, with the fast path in;
* with 38 fF three still stall there (CI run of 607ee6c)
Xcxd xd vdd vss sv_cap_hold
Xcrel rel vss vss sv_cap_decide
Xcrelb relb vdd vss sv_cap_decide

* output: low while clr is high or the latch is clear
Xout clr relb rst_n vdd vss sv_output

.ends supervisor
