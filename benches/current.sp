Current: supply current at {vdd}, worst 1 us average from 10 us after vdd reaches {vdd} through the count to 50 us after release
* vdd rises from 0 V in 1 us and holds. The block's current is read in a 0 V source between the rail
* and its vdd pin, so the rail capacitor is not in it. The charge is integrated on the simulator's own
* points and the 1 us averages are taken on a 50 ns grid, the first ending at 12 us. idd (uA) reads
* 1000 when rst_n is not released (rst_n through 0.3 vdd) between 11 us and tw - 50 us.

.param tw=8m
.csparam tw_s={tw}

Vsup vdd 0 pwl(0 0 1u {vdd})
Vblock vdd vblock 0
Crail vdd 0 50p
Xdut vblock 0 rst_n supervisor
Cload rst_n 0 100f

.control
tran 50n $&tw_s 0 1u
if time[length(time) - 1] < 0.9999 * tw_s
  let tlast = time[length(time) - 1]
  echo "current: the transient stopped at $&tlast s"
  quit 1
end
let third = 0.3 * v(vdd)
let r0 = -1
meas tran r0 when v(rst_n)=third rise=1
echo "release = $&r0"
let tlast = r0 + 50u
if r0 < 11u
  echo "idd = 1000"
  quit
end
if tlast > tw_s
  echo "idd = 1000"
  quit
end
let k1 = floor(11u / 50n) + 20
let k2 = floor(tlast / 50n)
let k1a = k1 - 20
let k2a = k2 - 20
set k1_s = $&k1
set k2_s = $&k2
set k1a_s = $&k1a
set k2a_s = $&k2a
let q = integ(i(vblock))
linearize q
let qa = q[$k1a_s, $k2a_s]
let qb = q[$k1_s, $k2_s]
let idd = 1e6 * vecmax(qb - qa) / 1u
echo "idd = $&idd"
.endc

.end
