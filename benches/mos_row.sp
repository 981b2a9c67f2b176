Differential pair offset, stacked switch leakage and inverter threshold
* The pair's offset is the gate difference that balances its drain currents, found from two
* operating points. The switch is off with its drain at vdd/2. The inverter's threshold is
* where its output crosses its input.
* A broken cell prints a value that fails its row rather than nothing. An output that never falls
* through its input gives the end of the sweep on its side (vdd if it starts above the input, else 0),
* and a pair whose currents do not follow its gates gives vdd in mV as its offset.

Vdd vdd 0 {vdd}

X1 da db ga gb tail 0 mos_row_pair
Vga ga 0 {vdd/2}
Vgb gb 0 {vdd/2}
Vda vdd da 0
Vdb vdd db 0
Itail tail 0 400n

X2 sd 0 0 0 mos_row_switch
Vsd sd 0 {vdd/2}

X3 a y vdd 0 mos_row_inverter
Va a 0 {vdd/2}

.control
op
let vsup = v(vdd)
let half = vsup / 2
set vsup = "$&vsup"
let split0 = i(vda) - i(vdb)
set split0 = "$&split0"
let leak_switch = -i(vsd) * 1e9
echo "leak_switch = $&leak_switch"
let ga1 = half + 1m
alter vga dc = $&ga1
op
let split1 = i(vda) - i(vdb)
let gain = split1 - $split0
let offset_pair = 1000 * $vsup
if gain ne 0
  let offset_pair = -1000 * 1m * $split0 / gain
end
echo "offset_pair = $&offset_pair"

dc va 0 $vsup 1m
let gap = v(y) - v(a)
let vm = $vsup * (gap[0] gt 0)
meas dc vm when gap=0 fall=1
let vm_inverter = vm
echo "vm_inverter = $&vm_inverter"
.endc

.end
