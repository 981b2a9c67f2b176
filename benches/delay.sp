Delay: reset held after vdd reaches {vdd} on power-up in {tramp} and after two dips, and the counted delay
* vdd rises from 0 V in {tramp} and holds for tw. It then dips to 0.9 V for 20 us and, tw later, to
* 0.7 V for 500 us, each with 1 us edges, and holds tw after each. tw is longer than the slowest count.
* A release is rst_n rising through 0.3 vdd, and an assertion rst_n below 0.3 vdd.
* t_release (us) is the least of: release minus the instant vdd reaches {vdd} on power-up, and for
* each dip, release minus the instant vdd is back at {vdd}. It reads -1000 when any of the three
* releases is missing, when a release comes before its dip ends, or when a dip does not assert reset.
* t_count (ms) runs from good's first rise above 0.9 V of vdd on power-up to the power-up release.
* With dips = 0 the run ends tw after the power-up and t_release is the power-up's alone; the
* mismatch rows use it, since each dip costs a second full count.

.param dips=1
.param tw=8m
.param t1={tramp + tw}
.param t2={t1 + 22u + tw}
.param tend={dips > 0 ? t2 + 502u + tw : t1}
.csparam dips_s={dips}
.csparam tramp_s={tramp}
.csparam t1_s={t1}
.csparam t2_s={t2}
.csparam tend_s={tend}

* the power-up is cut into 20 pieces, whose corners keep the step short there (a single piece has
* stalled the time step near 0.3 V at ss, -40 C)
Vsup vdd 0 pwl(0 0
+ {0.05 * tramp} {0.05 * vdd} {0.10 * tramp} {0.10 * vdd} {0.15 * tramp} {0.15 * vdd} {0.20 * tramp} {0.20 * vdd} {0.25 * tramp} {0.25 * vdd}
+ {0.30 * tramp} {0.30 * vdd} {0.35 * tramp} {0.35 * vdd} {0.40 * tramp} {0.40 * vdd} {0.45 * tramp} {0.45 * vdd} {0.50 * tramp} {0.50 * vdd}
+ {0.55 * tramp} {0.55 * vdd} {0.60 * tramp} {0.60 * vdd} {0.65 * tramp} {0.65 * vdd} {0.70 * tramp} {0.70 * vdd} {0.75 * tramp} {0.75 * vdd}
+ {0.80 * tramp} {0.80 * vdd} {0.85 * tramp} {0.85 * vdd} {0.90 * tramp} {0.90 * vdd} {0.95 * tramp} {0.95 * vdd}
+ {tramp} {vdd} {t1} {vdd} {t1 + 1u} 0.9 {t1 + 21u} 0.9 {t1 + 22u} {vdd}
+ {t2} {vdd} {t2 + 1u} 0.7 {t2 + 501u} 0.7 {t2 + 502u} {vdd} {tend} {vdd})
Crail vdd 0 50p
Xdut vdd 0 rst_n supervisor
Cload rst_n 0 100f

* The counting decks bound the truncation error on charges down to 3 fC. The default 10 fC is about
* the whole swing of a logic node here, so the solver took long steps across slow edges and then
* stalled its time step where the next edge began.
.option chgtol=3e-15
.control
* The ramp's corners are breakpoints, so the step need not follow tramp. A step above about 2 us
* has stalled the time step where good rises on a 10 ms ramp.
tran 10n $&tend_s 0 1u
if time[length(time) - 1] < 0.9999 * tend_s
  let tlast = time[length(time) - 1]
  echo "delay: the transient stopped at $&tlast s"
  quit 1
end
let third = 0.3 * v(vdd)
let half = 0.5 * v(vdd)
let t_back1 = t1_s + 22u
let t_back2 = t2_s + 502u
let missing = 0

* power-up
let r0 = -1
meas tran r0 when v(rst_n)=third rise=1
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
let t_count = 1e3 * (r0 - g0)
if dips_s > 0
  * dip to 0.9 V: asserted during it, released after it
  let a1 = -1
  meas tran a1 when v(rst_n)=third fall=1 td=$&t1_s
  let r1 = -1
  meas tran r1 when v(rst_n)=third rise=1 td=$&t1_s
  if a1 < 0
    let missing = 1
  end
  if a1 > t_back1
    let missing = 1
  end
  if r1 < t_back1
    let missing = 1
  end
  if r1 > t2_s
    let missing = 1
  end

  * dip to 0.7 V
  let a2 = -1
  meas tran a2 when v(rst_n)=third fall=1 td=$&t2_s
  let r2 = -1
  meas tran r2 when v(rst_n)=third rise=1 td=$&t2_s
  if a2 < 0
    let missing = 1
  end
  if a2 > t_back2
    let missing = 1
  end
  if r2 < t_back2
    let missing = 1
  end

  if 1e6 * (r1 - t_back1) < t_release
    let t_release = 1e6 * (r1 - t_back1)
  end
  if 1e6 * (r2 - t_back2) < t_release
    let t_release = 1e6 * (r2 - t_back2)
  end
  echo "release_dip1 = $&r1"
  echo "release_dip2 = $&r2"
end

if missing > 0
  let t_release = -1000
end
if g0 < 0
  let t_count = -1000
end
if r0 < 0
  let t_count = -1000
end
echo "release_up = $&r0"
echo "t_release = $&t_release"
echo "t_count = $&t_count"
.endc

.end
