* Supervisor: analog core, release timer and output stage.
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
Xinv1 o2 o3 vdd vss sv_inverter_starved
Xinv2 o3 raw vdd vss sv_inverter_logic
Xgate raw ready goodb vdd vss sv_nand_logic
Xinv3 goodb good vdd vss sv_inverter_logic

Xcgood good vss vss sv_cap_hold

* clear: high while good is low; it rises with vdd at power-up. The second input is the fast
* path's, tied high until that path exists. A full-size NAND drives the coupling capacitor.
Xclr good vdd clr vdd vss sv_nand_logic
Xcclr clr vdd vss sv_cap_clear

* timer: a half copy of vref/(4 R3) charges x, a comparator against vref trips, and x is discharged.
* The core's copy is mirrored twice so that x and the tail do not swing the core's gates. Every
* reader of a slow node below has one side limited by a bias unit (nbl or pbl), so its crowbar
* current stays within that unit.
Xmtn tref tn pbl vss sv_mirror_timer_n
Xmtp tn chg ptail nbl vdd sv_mirror_timer_p
* the limited gates' bias, one unit each way, held by its own capacitor
Xdpbl pbl vdd sv_diode_p
Xcpbl pbl vdd vss sv_cap_bias
Xdnbl nbl vss sv_diode_n
Xcnbl nbl vss vss sv_cap_bias
Xrun clr rel run vdd vss sv_nor
Xrunb run runb vdd vss sv_inverter_logic
Xsch x runb chg vdd sv_switch_charge
Xctim x vss vss sv_cap_timer
Xcomp x vref xc ptail vdd vss sv_osc_comp
Xtsense xc xd nbl vdd vss sv_reader_timer
Xtsharp xd xe pbl vdd vss sv_inverter_limp

* one-shot: a trip sets the latch, whose k0 clocks stage 1 and discharges x; a chain with limited
* rising edges and 38 fF on kd1 resets it 0.3 us to 1.6 us later, after x is at ground and the
* comparator has turned back, so one trip cannot set it twice. k0 rises and falls at full strength.
* The limited edges land only where the gate that reads them cannot draw through both sides: the
* set side of the latch, and kr falling while k0b is high.
Xkset xe k0 k0b pbl vdd vss sv_nor_limp
Xkres kr k0b k0 vdd vss sv_nor
Xkd1 k0b kd1 pbl vdd vss sv_inverter_limp
Xckd kd1 vss vss sv_cap_hold
Xkd2 kd1 kd2 pbl vdd vss sv_inverter_limp
Xkd3 kd2 kr nbl vdd vss sv_inverter_limn
Xsdis x k0 vss vss sv_switch_discharge
* x held at zero while the timer is stopped
Xshold x runb vss vss sv_switch_discharge

* 8-stage ripple counter; stage k toggles when stage k-1 falls
* clrb drives 24 gates, so it is a full-size inverter for a sharp edge
Xclrb clr clrb vdd vss sv_inverter
Xt1 k0 clrb q1 qb1 vdd vss sv_toggle
Xt2 qb1 clrb q2 qb2 vdd vss sv_toggle
Xt3 qb2 clrb q3 qb3 vdd vss sv_toggle
Xt4 qb3 clrb q4 qb4 vdd vss sv_toggle
Xt5 qb4 clrb q5 qb5 vdd vss sv_toggle
Xt6 qb5 clrb q6 qb6 vdd vss sv_toggle
Xt7 qb6 clrb q7 qb7 vdd vss sv_toggle
Xt8 qb7 clrb q8 qb8 vdd vss sv_toggle

* release latch, set at count 129 (q8 and q1), one trip after the ripple through every stage, so
* that the ripple and the release fall in different microseconds; cleared by clr, which also holds it
* clear at power-up
Xlfin qb8 qb1 fin vdd vss sv_nor
Xlset clr relb rel vdd vss sv_nor
Xlres fin rel relb vdd vss sv_nor

* output: low while clr is high or the latch is clear
Xout clr relb rst_n vdd vss sv_output

.ends supervisor
