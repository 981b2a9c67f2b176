* Stand-in supervisor with a 2 ms delay, for the ramp, delay and current benches

.subckt supervisor vdd vss rst_n

* 1 uA at 1.2 V
Rbias vdd vss 1.2meg

* The logic runs from a 1 V source on vss, so that only Rbias and the count draw from vdd.
Vlogic one vss 1

* ready follows vdd; good switches on above 1.05 V and off below 1.0 V
Eready ready vss vdd vss 1
Sgood one sense vdd vss threshold
Rsense sense vss 1g
Bgood good vss v = v(vdd) * (v(sense) > 0.5)
.model threshold sw vt=1.025 vh=0.025 ron=1 roff=1e12

* count on x, as the ramp: 1 uA from vdd into 2 nF while good and not released, so 1 V after 2 ms
Bcount vdd x i = (v(sense) > 0.5 && v(relb) > 0.5) ? 1u : 0
Ccount x vss 2n
Sclear x vss one sense clear
.model clear sw vt=0.5 ron=1 roff=1e12

* The count stops just past 1 V, so the set switch has hysteresis to stay on there without chatter.
Sset relb vss x vss done
.model done sw vt=0.9 vh=0.1 ron=1 roff=1e12

* latch, reset while vdd is below 1.05 V
* Each latch node carries 1 fF; without it the time step collapsed when the latch flipped.
Srel one rel one relb hold
Rrel rel vss 10meg
Crel rel vss 1f
Srelb one relb one rel hold
Rrelb relb vss 10meg
Crelb relb vss 1f
Sassert rel vss vss vdd assert
.model hold sw vt=0.5 ron=10k roff=1e12
.model assert sw vt=-1.05 ron=1 roff=1e12

* rst_n is driven from vss, so that its load draws nothing through vdd
Brst rst_n vss v = v(vdd) * (v(rel) > 0.5)

* vref and the ramp's nodes, which the decks hold while they find their operating points
Rvref1 vdd vref 1g
Rvref2 vref vss 1g
Rclr clr vss 1g
Rhold hold vss 1g
Rholdb holdb vss 1g
Rh h vss 1g
Rhf hf vss 1g
.ends supervisor
