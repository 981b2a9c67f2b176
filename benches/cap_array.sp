CapArray capacitance between top and bot
* Each top plate is driven by 1 V of AC on {vdd}, with bot and vss at ground. At 1 MHz the unit's
* 55 mOhm series resistance is negligible, so C = -Im(I) / (2 pi f).

Vt1 t1 0 dc {vdd} ac 1
X1 t1 0 0 cap_array_1x1

Vt2 t2 0 dc {vdd} ac 1
X2 t2 0 0 cap_array_2x2

Vt4 t4 0 dc {vdd} ac 1
X4 t4 0 0 cap_array_4x4

.control
ac lin 1 1meg 1meg
let w = 2 * pi * 1e6
let cap_1x1 = -imag(i(vt1)) / w * 1e15
let cap_2x2 = -imag(i(vt2)) / w * 1e15
let cap_4x4 = -imag(i(vt4)) / w * 1e15
echo "cap_1x1 = $&cap_1x1"
echo "cap_2x2 = $&cap_2x2"
echo "cap_4x4 = $&cap_4x4"
.endc

.end
