Operating point study: supply current at 1.2 V and node voltages at 0.9 V
* vdd holds 1.2 V for 100 us, then falls to 0.9 V in 10 us and holds 100 us.

Vsup vdd 0 pwl(0 0 1u 1.2 100u 1.2 110u 0.9 210u 0.9)
Crail vdd 0 50p
Xdut vdd 0 rst_n supervisor
Cload rst_n 0 100f

.control
* A first step of 0.1 us has stalled the time step about 0.3 us into the power-up at ss, -40 C.
tran 10n 210u 0 0.5u
if time[length(time) - 1] < 209.9u
  echo "node: the transient stopped at $&time[length(time) - 1] s"
  quit 1
end

* a meas that fails leaves its vector as it was, so each starts from -1000
echo "node: name volts_at_0.9V"
foreach node vb gp e2 b3 c3 g3 vref vdiv ct d1 o1 ra qa pd rt ready good
  let level = -1000
  meas tran level find v(xdut.$node) at=205u
  if level < -999
    echo "node: $node missing"
    quit 1
  end
  echo "node: $node $&level"
end

meas tran idd_uA avg i(vsup) from=90u to=100u
let idd = -1e6 * idd_uA
echo "idd = $&idd"
.endc

.end
