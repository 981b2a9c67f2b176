Delay: reset held after vdd reaches {vdd} on power-up in {tramp} and after dips, and the timed delay
* One transient for the power-up and one for each dip, joined by alterparam and reset:
*  0. vdd rises from 0 V in {tramp} and holds until release, or for tw; ramps of 1 ms and longer start
*     from the operating point at 0.88 V on the same slope, where the reference has started, good is
*     low and the part is quasi-static; the ramp bench judges the hold from 0 V;
*  k. from a released operating point at {vdd}, held 1 us, dip k with edges of e_k and a flat bottom
*     of w_k at l_k, then {vdd} until release, or for tw.
*  dips = 0: none, for the mismatch rows;
*  dips = 1: 0.9 V for 20 us and 0.7 V for 500 us with 1 us edges, then 1.1 V for 50 us with 0.1 us edges,
*     then 0.9 V for 2 us with 1 us edges, too short for the comparator, which the fast assertion path must catch;
*  dips = 2: 0.7 V for 20 us, 100 us and 300 us with 1 us edges.
* Each transient stops once rst_n is released after vdd is back at {vdd}.
* A release is rst_n rising through 0.3 vdd with vdd above 0.3 V, and an assertion rst_n falling through it.
* t_release (us) is the least of: release minus the instant vdd reaches {vdd} on power-up, and for each
* scored dip, release minus the instant vdd is back at {vdd}. A dip below 1.0 V is below every
* threshold and must assert reset within the dip; the 1.1 V dip is above every threshold and is
* scored only where it asserts. t_release reads -1000 when a release is missing after an assertion,
* or when a dip below 1.0 V does not assert.
* t_delay (ms) runs from good's first rise above 0.9 V of vdd on power-up to the power-up release, and
* vdd_good is vdd at that rise.
* The released point holds the latch set, the clear low, x, h and hf charged and vref at 0.6 V while
* the operating point is found, and the 0.88 V point the latch reset, the clear high, x empty, h and hf
* at 0.88 V and vref at 0.6 V; all then go free.

.param dips=1
.param mode=0
.param tw=6m
.param up={mode == 0 ? 1 : 0}
.param vs={tramp >= 1m ? 0.88 : 0}
.param tup={(vdd - vs) / vdd * tramp}
.param dip={mode > 0 ? 1 : 0}
.param rel0={dip}
.param lk={mode == 1 ? (dips == 2 ? 0.7 : 0.9) : (mode == 2 ? 0.7 : (mode == 3 ? (dips == 2 ? 0.7 : 1.1) : 0.9))}
.param wk={mode == 1 ? 20u : (mode == 2 ? (dips == 2 ? 100u : 500u) : (mode == 3 ? (dips == 2 ? 300u : 50u) : 2u))}
.param ek={mode == 3 ? (dips == 2 ? 1u : 0.1u) : 1u}
.param bk={1u + 2 * ek + wk}
.param tend={up ? tup + tw : bk + tw}
.csparam dips_s={dips}
.csparam tup_s={tup}
.csparam vs_s={vs}
.csparam tw_s={tw}
.csparam tend_s={tend}
.csparam bk_s={bk}
.csparam must_s={lk < 1.0}

* Two sources in series, each zero outside its own transient. The power-up is cut into 20 pieces,
* whose corners keep the step short there (a single piece has stalled the time step near 0.3 V at
* ss, -40 C).
Vup vdd n1 pwl(0 {up * vs}
+ {0.05 * tup} {up * (vs + 0.05 * (vdd - vs))} {0.10 * tup} {up * (vs + 0.10 * (vdd - vs))} {0.15 * tup} {up * (vs + 0.15 * (vdd - vs))} {0.20 * tup} {up * (vs + 0.20 * (vdd - vs))}
+ {0.25 * tup} {up * (vs + 0.25 * (vdd - vs))} {0.30 * tup} {up * (vs + 0.30 * (vdd - vs))} {0.35 * tup} {up * (vs + 0.35 * (vdd - vs))} {0.40 * tup} {up * (vs + 0.40 * (vdd - vs))}
+ {0.45 * tup} {up * (vs + 0.45 * (vdd - vs))} {0.50 * tup} {up * (vs + 0.50 * (vdd - vs))} {0.55 * tup} {up * (vs + 0.55 * (vdd - vs))} {0.60 * tup} {up * (vs + 0.60 * (vdd - vs))}
+ {0.65 * tup} {up * (vs + 0.65 * (vdd - vs))} {0.70 * tup} {up * (vs + 0.70 * (vdd - vs))} {0.75 * tup} {up * (vs + 0.75 * (vdd - vs))} {0.80 * tup} {up * (vs + 0.80 * (vdd - vs))}
+ {0.85 * tup} {up * (vs + 0.85 * (vdd - vs))} {0.90 * tup} {up * (vs + 0.90 * (vdd - vs))} {0.95 * tup} {up * (vs + 0.95 * (vdd - vs))} {1.00 * tup} {up * (vs + 1.00 * (vdd - vs))})
Vdip n1 0 pwl(0 {dip * vdd} 1u {dip * vdd} {1u + ek} {dip * lk} {1u + ek + wk} {dip * lk} {bk} {dip * vdd})
Crail vdd 0 50p
Xdut vdd 0 rst_n supervisor
Cload rst_n 0 100f
.ic v(xdut.rel)={rel0 * vdd} v(xdut.relb)={up * vs} v(xdut.vref)={rel0 * 0.6 + (vs > 0 ? up * 0.6 : 0)}
.ic v(xdut.clr)={up * vs} v(xdut.hold)={up * vs} v(xdut.holdb)={rel0 * vdd} v(xdut.x)={rel0 * vdd}
.ic v(xdut.h)={rel0 * vdd + up * vs} v(xdut.hf)={rel0 * vdd + up * vs}

* rst_n once vdd is back, where the transient stops. The gate is a source, since a B-source's time
* is left stale by reset after a stopped transient.
.param tback={up ? tup : bk}
Vgate gate 0 pwl(0 0 {tback} 0 {tback + 10n} 1)
Bback back 0 v = v(rst_n) * v(gate)

.control
* The step is held to 1.25 us. At 5 us four of the 111 runs of the lean netlist's CI run stalled where
* good rose or the part released, at the switching of a stack of PSP103 devices; at 2.5 us none of the
* 111 did, but one of the 27 runs of the delay_cap_open fault stalled at its release (ff, -40 C, 100 us
* ramp); at 1.25 us none of the 138 did. The edges of vdd are breakpoints.
let missing = 0

alterparam mode = 0
reset
stop when v(back) > 0.6
tran 10n $&tend_s 0 1.25u
delete all
let n = length(time) - 1
if time[n] < 0.9999 * tend_s
  if v(back)[n] < 0.6
    let tlast = time[n]
    echo "delay: the power-up stopped at $&tlast s"
    quit 1
  end
end
let third = 0.3 * v(vdd)
let half = 0.5 * v(vdd)

* below 0.3 V of vdd rst_n is not read
let t_low = 0
if vs_s < 0.3
  meas tran t_low when v(vdd)=0.3 rise=1
end
let r0 = -1
meas tran r0 when v(rst_n)=third rise=1 td=$&t_low
let t_up = -1
meas tran t_up when v(vdd)=0.9 rise=1
let g0 = -1
meas tran g0 when v(xdut.good)=half rise=1 td=$&t_up
if r0 < 0
  let missing = 1
end
let t_release = 1e6 * (r0 - tup_s)
let t_delay = -1000
let vdd_good = 0
if g0 > 0
  if r0 > g0
    let t_delay = 1e3 * (r0 - g0)
  end
  meas tran vdd_good find v(vdd) at=$&g0
end
set t_release_s = $&t_release
set t_delay_s = $&t_delay
set vdd_good_s = $&vdd_good
set missing_s = $&missing

* Compare with eq. ngspice prints PPerror for an if it cannot parse (==) and runs on without its
* body, and the run is not voided.
set dip_list = ( 1 2 3 )
if dips_s eq 1
  set dip_list = ( 1 2 3 4 )
end
if dips_s > 0
  foreach k_s $dip_list
    alterparam mode = $k_s
    reset
    stop when v(back) > 0.6
    tran 10n $&tend_s 0 1.25u
    delete all
    let n = length(time) - 1
    if time[n] < 0.9999 * tend_s
      if v(back)[n] < 0.6
        let tlast = time[n]
        echo "delay: dip $k_s stopped at $&tlast s"
        quit 1
      end
    end
    let third = 0.3 * v(vdd)
    let a = -1
    meas tran a when v(rst_n)=third fall=1 td=0.5u
    let r = -1
    meas tran r when v(rst_n)=third rise=1 td=0.5u
    let asserted = 0
    if a > 0
      let asserted = 1
    end
    let missing = $missing_s
    let t_release = $t_release_s
    let t_dip = 1000
    if asserted > 0
      let t_dip = 1e6 * (r - bk_s)
      if r < 0
        let missing = 1
      end
      if t_dip < t_release
        let t_release = t_dip
      end
    end
    if must_s > 0
      if asserted < 1
        let missing = 1
      end
      if a > bk_s
        let missing = 1
      end
    end
    set t_release_s = $&t_release
    set missing_s = $&missing
    echo "dip_asserted$k_s = $&asserted"
    echo "dip_release$k_s = $&t_dip"
  end
end

let t_release = $t_release_s
let missing = $missing_s
if missing > 0
  let t_release = -1000
end
echo "t_release = $&t_release"
echo "t_delay = $t_delay_s"
echo "vdd_good = $vdd_good_s"
.endc

.end
