Operating point study: supply current at 1.2 V and node voltages at 0.9 V
* vdd holds 1.2 V for 100 us, then falls to 0.9 V in 10 us and holds 100 us.

Vsup vdd 0 pwl(0 0 1u 1.2 100u 1.2 110u 0.9 210u 0.9)
Crail vdd 0 50p
Xdut vdd 0 rst_n supervisor
Cload rst_n 0 100f

.control
tran 0.1u 210u 0 0.5u
meas tran idd_uA avg i(vsup) from=90u to=100u
let idd = -1e6 * idd_uA
echo "idd = $&idd"
echo "node: name volts_at_0.9V"
foreach node vb gp e2 b3 c3 g3 vref vdiv ct d1 o1 ra qa pd rt ready good
  meas tran level find v(xdut.$node) at=205u
  echo "node: $node $&level"
end
.endc

.end
