HBT pair delta-VBE at equal collector currents
* Device A is diode-connected and fed; device B shares its base and has its emitter current sunk,
* so v(eb) is VBE_A - VBE_B. Currents are 100 nA per unit of the smaller device.

.param iunit = 100n

Vdd vdd 0 {vdd}

X1 a1 vdd a1 0 e1 0 hbt_pair_1x8
I1a vdd a1 {iunit}
I1b e1 0 {iunit}

X2 a2 vdd a2 0 e2 0 hbt_pair_1x8_dummy
I2a vdd a2 {iunit}
I2b e2 0 {iunit}

X3 a3 vdd a3 0 e3 0 hbt_pair_2x16
I3a vdd a3 {2*iunit}
I3b e3 0 {2*iunit}

.control
op
let dvbe_1x8 = 1000 * v(e1)
let dvbe_1x8_dummy = 1000 * v(e2)
let dvbe_2x16 = 1000 * v(e3)
echo "dvbe_1x8 = $&dvbe_1x8"
echo "dvbe_1x8_dummy = $&dvbe_1x8_dummy"
echo "dvbe_2x16 = $&dvbe_2x16"
.endc

.end
