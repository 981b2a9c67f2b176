Delay: reset held after vdd reaches {vdd} on power-up in {tramp} and after dips, and the timed delay
* vdd rises from 0 V in {tramp} and holds for tw, longer than the slowest delay. Each dip then has
* edges of te and a flat bottom of tw_k, and is followed by tw at {vdd}.
*  dips = 0: none, for the mismatch rows;
*  dips = 1: 0.9 V for 20 us and 0.7 V for 500 us with 1 us edges, then 1.1 V for 50 us with 0.1 us edges;
*  dips = 2: 0.7 V for 20 us, 100 us and 300 us with 1 us edges.
* A release is rst_n rising through 0.3 vdd with vdd above 0.3 V, and an assertion rst_n falling through it.
* t_release (us) is the least of: release minus the instant vdd reaches {vdd} on power-up, and for each
* scored dip, release minus the instant vdd is back at {vdd}. A dip below 1.0 V is below every
* threshold and must assert reset within the dip; the 1.1 V dip is above every threshold and is
* scored only where it asserts. t_release reads -1000 when a release is missing after an assertion,
* or comes after the next dip starts, or when a dip below 1.0 V does not assert.
* t_delay (ms) runs from good's first rise above 0.9 V of vdd on power-up to the power-up release, and
* vdd_good is vdd at that rise.

.param dips=1
.param tw=6m
.param t1={tramp + tw}
.param l1={dips == 2 ? 0.7 : 0.9}
.param w1=20u
.param e1=1u
.param b1={t1 + 2 * e1 + w1}
.param t2={b1 + tw}
.param l2=0.7
.param w2={dips == 2 ? 100u : 500u}
.param e2=1u
.param b2={t2 + 2 * e2 + w2}
.param t3={b2 + tw}
.param l3={dips == 2 ? 0.7 : 1.1}
.param w3={dips == 2 ? 300u : 50u}
.param e3={dips == 2 ? 1u : 0.1u}
.param b3={t3 + 2 * e3 + w3}
.param tend={dips > 0 ? b3 + tw : t1}
.csparam dips_s={dips}
.csparam tramp_s={tramp}
.csparam tend_s={tend}
.csparam t1_s={t1}
.csparam b1_s={b1}
.csparam t2_s={t2}
.csparam b2_s={b2}
.csparam t3_s={t3}
.csparam b3_s={b3}
.csparam must1_s={l1 < 1.0}
.csparam must2_s={l2 < 1.0}
.csparam must3_s={l3 < 1.0}

* the power-up is cut into 20 pieces, whose corners keep the step short there (a single piece has
* stalled the time step near 0.3 V at ss, -40 C)
Vsup vdd 0 pwl(0 0
+ {0.05 * tramp} {0.05 * vdd} {0.10 * tramp} {0.10 * vdd} {0.15 * tramp} {0.15 * vdd} {0.20 * tramp} {0.20 * vdd} {0.25 * tramp} {0.25 * vdd}
+ {0.30 * tramp} {0.30 * vdd} {0.35 * tramp} {0.35 * vdd} {0.40 * tramp} {0.40 * vdd} {0.45 * tramp} {0.45 * vdd} {0.50 * tramp} {0.50 * vdd}
+ {0.55 * tramp} {0.55 * vdd} {0.60 * tramp} {0.60 * vdd} {0.65 * tramp} {0.65 * vdd} {0.70 * tramp} {0.70 * vdd} {0.75 * tramp} {0.75 * vdd}
+ {0.80 * tramp} {0.80 * vdd} {0.85 * tramp} {0.85 * vdd} {0.90 * tramp} {0.90 * vdd} {0.95 * tramp} {0.95 * vdd}
+ {tramp} {vdd} {t1} {vdd} {t1 + e1} {l1} {b1 - e1} {l1} {b1} {vdd}
+ {t2} {vdd} {t2 + e2} {l2} {b2 - e2} {l2} {b2} {vdd}
+ {t3} {vdd} {t3 + e3} {l3} {b3 - e3} {l3} {b3} {vdd} {b3 + tw} {vdd})
Crail vdd 0 50p
Xdut vdd 0 rst_n supervisor
Cload rst_n 0 100f

.control
* The step is held to 5 us, as in the ramp deck: at 20 us the time step stalled at Q1 where the core
* starts on a 10 ms ramp (0.71 V at ff, -40 C) in 25 of 111 runs. The edges of vdd are breakpoints.
tran 10n $&tend_s 0 5u
if time[length(time) - 1] < 0.9999 * tend_s
  let tlast = time[length(time) - 1]
  echo "delay: the transient stopped at $&tlast s"
  quit 1
end
let third = 0.3 * v(vdd)
let half = 0.5 * v(vdd)
let missing = 0

* power-up; below 0.3 V of vdd rst_n is not read
let t_low = 0
meas tran t_low when v(vdd)=0.3 rise=1
let r0 = -1
meas tran r0 when v(rst_n)=third rise=1 td=$&t_low
let t_up = -1
meas tran t_up when v(vdd)=0.9 rise=1
let g0 = -1
meas tran g0 when v(xdut.good)=half rise=1 td=$&t_up
if r0 < 0
  let missing = 1
end
if r0 > t1_s
  let missing = 1
end
let t_release = 1e6 * (r0 - tramp_s)
let t_delay = -1000
let vdd_good = 0
if g0 > 0
  if r0 > g0
    let t_delay = 1e3 * (r0 - g0)
  end
  meas tran vdd_good find v(vdd) at=$&g0
end

if dips_s > 0
  * dip k from t_k, back at b_k, the next from t_(k+1)
  let starts = vector(3)
  let backs = vector(3)
  let musts = vector(3)
  let starts[0] = t1_s
  let starts[1] = t2_s
  let starts[2] = t3_s
  let backs[0] = b1_s
  let backs[1] = b2_s
  let backs[2] = b3_s
  let musts[0] = must1_s
  let musts[1] = must2_s
  let musts[2] = must3_s
  let k = 0
  while k < 3
    let ts = starts[k]
    let tb = backs[k]
    let tnext = tend_s
    if k < 2
      let tnext = starts[k + 1]
    end
    let a = -1
    meas tran a when v(rst_n)=third fall=1 td=$&ts
    let r = -1
    meas tran r when v(rst_n)=third rise=1 td=$&ts
    let asserted = 0
    if a > 0
      if a < tnext
        let asserted = 1
      end
    end
    let t_dip = 1000
    if asserted > 0
      let t_dip = 1e6 * (r - tb)
      if r < 0
        let missing = 1
      end
      if r > tnext
        let missing = 1
      end
      if t_dip < t_release
        let t_release = t_dip
      end
    end
    if musts[k] > 0
      if asserted < 1
        let missing = 1
      end
      if a > tb
        let missing = 1
      end
    end
    let n = k + 1
    set n_s = $&n
    echo "dip_asserted$n_s = $&asserted"
    echo "dip_release$n_s = $&t_dip"
    let k = k + 1
  end
end

if missing > 0
  let t_release = -1000
end
echo "t_release = $&t_release"
echo "t_delay = $&t_delay"
echo "vdd_good = $&vdd_good"
.endc

.end
