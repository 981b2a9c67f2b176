* Stand-in supervisor: every node and branch that a deck probes, with currents and voltages known by hand

.subckt supervisor vdd vss rst_n

* ladder of 20 x 60 kOhm, 1 uA at 1.2 V; tap k sits at k/20 of vdd
Rl1 vss e2 60k
Rl2 e2 c3 60k
Rl3 c3 o2 60k
Rl4 o2 ct 60k
Rl5 ct pd 60k
Rl6 pd qa 60k
Rl7 qa su 60k
Rl8 su b3 60k
Rl9 b3 g3 60k
Rl10 g3 vref 60k
Rl11 vref vb 60k
Rl12 vb vdiv 60k
Rl13 vdiv d1 60k
Rl14 d1 gp 60k
Rl15 gp ra 60k
Rl16 ra n16 60k
Rl17 n16 rt 60k
Rl18 rt n18 60k
Rl19 n18 ready 60k
Rl20 ready vdd 60k

* o1 follows vdd; good and rst_n switch to vdd above 1.05 V and back off below 1.0 V
Ro1 vdd o1 1k
Ro1b o1 vss 1g
Sgood vdd good vdd vss threshold
Rgood good vss 10meg
Srst vdd rst_n vdd vss threshold
Rrst rst_n vss 10meg
.model threshold sw vt=1.025 vh=0.025 ron=1k roff=1e12

* the latch, clear and ramp nodes that the decks' operating points hold
Rrel rel vss 1g
Rrelb relb vss 1g
Rclr clr vss 1g
Rhold hold vss 1g
Rholdb holdb vss 1g
Rx x vss 1g

* the fast path's held node, 12 mV below vdd, and g, set once h is 50 mV above vdd
Rhf vdd h 10meg
Rhl h vss 990meg
Bg g vss v = v(h) * (v(h) - v(vdd) > 0.05)
Rfast hf vss 1g

* branches, each a switch on 1.2 MOhm; the one into off sits 0.3 V above vss
Xmptat vdd vss off standin_ptat
Xmctat vdd vss standin_ctat
Xmbias vdd vss standin_bias
Voff off vss 0.3

* start-up switch, a switch on 12 MOhm
Xstart vdd vss standin_start

.ends supervisor

.subckt standin_ptat vdd vss off
XM2a a vss vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1
Ra a vss 1.2meg
XM3b b vss vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1
Rb b vss 1.2meg
XM6c c vss vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1
Rc c off 1.2meg
XM4e e vss vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1
Re e vss 1.2meg
XM5f f vss vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1
Rf f vss 1.2meg
XM7g g vss vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1
Rg g vss 1.2meg
.ends standin_ptat

.subckt standin_ctat vdd vss
XM6a a vss vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1
Ra a vss 1.2meg
XM2b b vss vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1
Rb b vss 1.2meg
XM3c c vss vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1
Rc c vss 1.2meg
.ends standin_ctat

.subckt standin_bias vdd vss
Re vdd e 1.2meg
XM4e e vdd vss vss sg13_lv_nmos w=10u l=0.13u ng=1
.ends standin_bias

.subckt standin_start vdd vss
Rs vdd s 12meg
XM2t s vdd vss vss sg13_lv_nmos w=10u l=0.13u ng=1
.ends standin_start
