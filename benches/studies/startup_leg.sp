Start-up leg study: what the start-up switch passes into the running core, and how good behaves on a slow fall
* vdd rises to 1.2 V in 1 us and holds until 100 us, where the start-up node su, the start-up switch's
* current, Q1's branch current and vref are read. vdd then falls at 1.75 mV/us to 0.9 V, and the levels
* where ready and good rise on that fall are printed (none where they do not). start_share is the
* switch's current in percent of Q1's branch, and i_core the branch in nA.

Vsup vdd 0 pwl(0 0 1u 1.2 100u 1.2 271.4u 0.9)
Crail vdd 0 50p
Xdut vdd 0 rst_n supervisor
Cload rst_n 0 100f

.control
save all @n.xdut.xstart.xm2t.nsg13_lv_nmos[ids] @n.xdut.xmptat.xm3b.nsg13_lv_pmos[ids]
* A first step of 0.1 us has stalled the time step about 0.3 us into the power-up at ss, -40 C.
tran 10n 271.4u 0 0.5u
if time[length(time) - 1] < 271.3u
  echo "leg: the transient stopped at $&time[length(time) - 1] s"
  quit 1
end

* Q1's branch is four units of the PTAT mirror
let i_switch = abs(@n.xdut.xstart.xm2t.nsg13_lv_nmos[ids])
let i_branch = 4 * abs(@n.xdut.xmptat.xm3b.nsg13_lv_pmos[ids])
meas tran su find v(xdut.su) at=100u
meas tran vref find v(xdut.vref) at=100u
meas tran ready find v(xdut.ready) at=100u
meas tran good find v(xdut.good) at=100u
meas tran i_start find i_switch at=100u
meas tran i_q1 find i_branch at=100u
echo "leg: at_1.2V su=$&su vref=$&vref ready=$&ready good=$&good i_start=$&i_start i_q1=$&i_q1"

let half = 0.5 * v(vdd)
let t_ready = 1
let t_good = 1
meas tran t_ready when v(xdut.ready)=half rise=1 td=100u
meas tran t_good when v(xdut.good)=half rise=1 td=100u
let ready_rises_at = 0
let good_rises_at = 0
if t_ready < 271.4u
  meas tran ready_rises_at find v(vdd) at=$&t_ready
end
if t_good < 271.4u
  meas tran good_rises_at find v(vdd) at=$&t_good
end
echo "leg: on_fall ready_rises_at=$&ready_rises_at good_rises_at=$&good_rises_at (0 for none)"

let start_share = 100 * i_start / i_q1
let i_core = 1e9 * i_q1
echo "start_share = $&start_share"
echo "i_core = $&i_core"
.endc

.end
