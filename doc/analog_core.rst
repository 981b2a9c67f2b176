Supervisor analog core
======================

The analog core decides whether the rail is good. A current-mode reference makes ``vref`` from a
PTAT current and a CTAT current summed into one resistor, an rppd divider scales ``vdd`` to ``vdiv``,
and a two-stage comparator sets ``good`` while ``vdiv`` is above ``vref``. A bias lockout, ``ready``,
holds ``good`` low until the reference can be trusted. The schematic of record is
``netlists/supervisor.spice``, and every instance in it is a library primitive listed in
``crisp_rail/supervisor/parts.py``. The release timer and the output stage that make ``rst_n`` from
``good`` and ``ready`` are described in the timer note.

Topology
--------

**PTAT core.** ``sv_hbt_core`` holds Q1 (8 units, diode-connected) and Q2 (64 units) in one
common-centroid array, with R1 in Q2's emitter. The PMOS mirror ``sv_mirror_ptat`` has its diode on
Q2's collector, so no PMOS diode sits on a VBE, and its first output feeds Q1. The loop settles at
``I = n VT ln(8) / R1``, 100 nA at 27 C. The other outputs of the same mirror are the start-up
sense, Q3's collector bias, the PTAT share of ``vref`` and the lockout replica.

**Start-up.** ``su`` is pulled up by a long PMOS whose gate is Q1's base, so the pull-up is strong
only while the core is off, and pulled down by an NMOS copy of the core current. While ``su`` is
high, ``sv_switch_start`` (four long NMOS devices in series) pulls the mirror's gate low. Once the
core runs, ``su`` sits within 13 mV of ground, but the switch still leaks into the mirror's gate
node, where the leakage adds to Q2's current and skews the core. The start-up-leg study
(``make study-startup-leg``) reads that leakage against Q1's branch at 1.2 V. The same deck read
1.49% at ff, 125 C with the two-device switch that the core was first built with, and moved
``vref`` by 4 mV there, so the switch is now four devices long.

**CTAT loop.** Q3 (``sv_hbt_ctat``, two units) has its base on ``b3`` with R2 to ground. Its
collector is fed by a PTAT copy (1.25 I) and drives the diode of the NMOS mirror ``sv_mirror_loop``,
whose output sinks the diode of the PMOS mirror ``sv_mirror_ctat``. That mirror feeds ``b3`` and
copies the same current into ``vref``. All nodes of the loop but ``b3`` are diode nodes, so ``b3``
is the one high-impedance node. A series R-C at ``b3`` (``sv_rz``, 1.5 MOhm, and ``sv_cap_loop``,
2 pF) makes it the dominant pole and puts a zero near the pole of the mirror's large gates.

**Reference.** ``vref = R3 (I_ptat + I_ctat)``. Only resistor ratios, the log of the emitter ratio
and VBE enter it, so the sheet resistance of rppd does not move the threshold.

**Divider and hysteresis.** ``sv_divider`` holds 8, 11 and 1 bent units of 144 kOhm (three legs
each), interleaved in one row, 2.9 MOhm in all. ``vdiv`` is 0.600 ``vdd`` while ``good`` is high.
While ``good`` is low, ``sv_switch_tap`` shorts the bottom unit and ``vdiv`` falls to 0.579 ``vdd``,
which puts the rising threshold about 3.6% above the falling one. The switch follows ``good``, not
``rst_n``. The first build had 29, 39 and 4 straight units (0.597 and 0.574 ``vdd``), so R3 is now 1.0%
longer: 0.47% keeps ``vref / 0.600`` at the old threshold, and the rest centres the falling threshold
between its limits over the mismatch samples.

**Comparator.** An NMOS pair (``sv_pair``, 4/4 um a side) with a PMOS mirror load, then a PMOS
common-source stage (``sv_stage``) whose NMOS load is a copy of the core current. ``raw`` is its
output through a starved inverter (0.15/4 um) and a minimum inverter. The stage output slews at tens
of nanoamps, and a full-size inverter on it drew up to 50 uA while ``good`` switched. Each node of the
decision, ``o1`` (to ``vdd``), ``o2``, ``o3``, ``raw`` and ``goodb``, carries 14 fF of cap_cmim
(``sv_cap_decide``). With only device capacitance the decision ran through these nodes in
nanoseconds, which stalled the simulator's time step on the 10 ms ramps (see the timer note).

**Bias lockout.** A replica of Q1's branch (``sv_rx``, 2 MOhm, over the diode of
``sv_hbt_replica``) carries a half-size PTAT copy with 0.1 V more drop than Q1, so it starves before
the core does as ``vdd`` falls. A matched BJT copies the replica's current into the PMOS mirror
``sv_mirror_replica``, which charges ``rt`` (0.12 pF) against a quarter-size core copy. ``rt`` creeps
up at a few nanoamps, so its two readers each pull down through one unit of the limited gates' bias
(``sv_reader_lock``, then ``sv_inverter_limn``): however long ``rt`` and ``rtb`` sit at mid-rail, a
reader draws no more than that unit. A full-size reader drew up to 150 uA as ``ready`` rose, and
starved inverters (0.15/4 um) about 0.4 pC at each power-up. At power-up ``rt`` starts at zero, so no
current or too little current means not ready, and the capacitor delays ``ready`` a few microseconds
while the reference settles. Without the bias, ``rtb`` follows ``vdd`` up and ``ready`` stays at the
zero of its capacitor. ``good = raw AND ready``.

Emitter-ratio fault
-------------------

The ``emitter_ratio_1to1`` patch gives Q1 and Q2 equal emitter areas. With equal currents the loop
then balances only at zero current, because VBE1 = VBE2 + I R1 holds only for I = 0, and the design
review expected ``vref`` to drop to about 0.33 V and the falling threshold to about 0.55 V. The
emitter-ratio study instead recorded 1.2 V at tt, 27 C and 1.021 V at ss, -40 C, inside the row
(its record at commit 35efb6d). We traced why.

The core is not at zero current. The start-up leg holds it at a forced point, because ``su`` never
falls while the core is starved. The start-up-leg study runs its deck on a patched copy as well
(``make study-startup-leg``), and at 1.2 V it reads:

=============================  ======================  ======================
At 1.2 V                       tt, 27 C                ss, -40 C
=============================  ======================  ======================
Q1's branch, working core      104 nA                  73 nA
Q1's branch, 1:1 pair          22.7 nA                 5.7 nA
``su``, 1:1 pair               0.26 V                  0.28 V
``vref``, 1:1 pair             0.34 V                  0.10 V
``ready`` rises on the fall    at 1.00 V               at 1.08 V
=============================  ======================  ======================

``vdiv`` is then far above ``vref`` at every vdd, so the comparator's own output is high and
``ready`` alone decides ``good``. At 1.2 V the high ``su`` also turns on the lockout's clear switch
and holds ``rt`` low, so ``ready`` and ``good`` are low and the part never finds the rail good. As
vdd falls, ``su`` falls with the pull-up's gate drive, the clear switch lets go, and ``rt``, set by
two starved currents, rises past the sensing inverter's trip. ``ready`` and ``good`` therefore rise
on the fall. When vdd comes back up, ``su`` rises and clears ``rt`` again, so ``good`` falls while
vdd is rising.

The threshold bench took the falling threshold as the first fall of ``good`` after the hold,
wherever it came. A trace of ``good`` along the bench's stimulus on the patched copy showed that at
ss, -40 C this first fall was the one on the rising half, at 1.021 V. The bench now reads the fall
only while vdd is still falling. A part whose ``good`` is low at the end of the hold reads vdd as
its falling threshold, and one whose ``good`` is low at the end of the run reads vdd as its rising
one. With that, the emitter-ratio study reads 1.2 V at both corners
(``make study-emitter-ratio``). The bench is tested on a stand-in whose ``good`` has this shape
(``tests/test_threshold_bench.py``).

In the working core the leg does not inject at ss, -40 C. ``su`` sits at 1.1 mV there, and the
start-up switch passes 0.12 pA, which is 0.0002% of Q1's branch. At ff, 125 C it passed 1.49%
with two devices, which is why the switch is now four devices long (see Start-up above).

Note that the lockout is fooled by a starved core. With Q1's branch at 8% of its working value,
``ready`` rises at 1.08 V on a slow fall at ss, -40 C. The working core is not expected to sit
there, since its loop has a stable point at the designed current and the start-up leg keeps
pulling until the core's own current takes ``su`` low. Still, the lockout detects a starved core
less surely than the plan assumes. The ``ramp`` and ``delay`` benches of build step 4 check reset
with the lockout in the loop.

Device sizes
------------

=========================  ==========================================  ==========================
Part                       Devices                                     Role
=========================  ==========================================  ==========================
``sv_hbt_core``            npn13G2, 8 : 64 units, 9x8 grid             Q1, Q2
``sv_hbt_ctat``            npn13G2, 2 units in parallel                Q3
``sv_hbt_replica``         npn13G2, 2 : 2 units                        lockout replica and copy
``sv_mirror_ptat``         sg13_lv_pmos 4/10 um units, 4:4:2:5:4:2     PTAT mirror
``sv_mirror_ctat``         sg13_lv_pmos 4/10 um units, 2:8:8           CTAT mirror
``sv_mirror_replica``      sg13_lv_pmos 4/10 um units, 2:2             lockout mirror
``sv_mirror_bias``         sg13_lv_nmos 0.5/4 um units, 4:8:1:4:2      sense, lockout, tail, stage
``sv_mirror_loop``         sg13_lv_nmos 0.5/10 um, 1:1                 CTAT loop
``sv_mirror_load``         sg13_lv_pmos 2/4 um, 1:1                    comparator load
``sv_pair``                sg13_lv_nmos 2 x 2/4 um a side              comparator input
``sv_stage``               sg13_lv_pmos 1/1 um                         second stage
``sv_pullup``              sg13_lv_pmos 4 x 0.15/10 um in series       start-up pull-up
``sv_switch_start``        sg13_lv_nmos 4 x 0.15/10 um in series       start-up
``sv_switch_long``         sg13_lv_nmos 2 x 0.15/10 um in series       lockout clear
``sv_switch_tap``          sg13_lv_nmos 1/0.13 um                      hysteresis tap
``sv_r1``                  1 x rppd 0.5 um, 13 legs of 79.6 um         R1, 0.53 MOhm
``sv_r2``                  3 x rppd 0.5 um, 29 legs of 79.6 um         R2, 3.5 MOhm
``sv_r3``                  3 x rppd 0.5 um, 19 legs of 76.4 um         R3, 2.2 MOhm
``sv_rx``, ``sv_rz``       2 x rppd 0.5 um, 25 and 19 legs of 76 um    replica drop, loop zero
``sv_divider``             20 x rppd 0.5 um, 3 legs of 93.8 um         divider 8:11:1 and tap
``sv_cap_loop``            4x4 cap_cmim units of 9 um                  loop zero, 2 pF
``sv_cap_ready``           1 cap_cmim unit of 9 um                     lockout delay, 0.12 pF
``sv_cap_decide``          1 cap_cmim unit of 3 um                     each decision node, 14 fF
=========================  ==========================================  ==========================

Headroom at 0.9 V, ss, -40 C
----------------------------

Node voltages from the operating-point study (``make study-operating-point``).

=============================  ==============================  =========================
Branch                         Stack                           Room left at 0.9 V
=============================  ==============================  =========================
Q1, PTAT output                VBE 0.667 V + PMOS source       0.23 V
Q2, PTAT diode                 PMOS VSG 0.41 V + Q2 VCE        Q2 VCE 0.45 V
CTAT loop, b3                  VBE 0.687 V + PMOS source       0.21 V
Q3 collector                   NMOS diode VGS 0.325 V          Q3 VCE 0.32 V
Comparator input               vref 0.604 V, tail 0.324 V      pair VDS 0.155 V
Lockout replica                VBE 0.681 V + 0.08 V + PMOS     0.14 V, starves first
=============================  ==============================  =========================

No branch stacks a diode-connected PMOS or an NMOS VGS on a VBE. The headroom study
(``make study-headroom``) sweeps 0.8 V to 1.2 V at this corner: ``vref`` moves 0.38% above
0.9 V, but the branch currents move up to 1.6% and the comparator tail 4.8%, against the 0.5%
that the design review asked of every branch. That is a listed miss.

Current
-------

Static supply current at 1.2 V, from the same study: 1.52 uA at tt, 27 C, 1.28 uA at ss, -40 C and
2.06 uA at ff, 125 C. The divider takes 0.4 uA of it. The counter and oscillator still have to fit
in the rest of the 3 uA row.

Threshold error
---------------

The kit's HBT mismatch model varies each unit's area by 10% (one sigma), whatever its size, so a
1:8 pair of single units has a delta-VBE sigma of VT x 0.1 x sqrt(1 + 1/8), 2.7 mV or 5% of
delta-VBE, which alone would spend the whole budget. The core averages 8 and 64 units, which brings
that to 1.8%, and the PMOS units are 4/10 um. Q3's collector must also keep a good share of its
bias, because VBE3 follows every mismatch between the bias and the current that the CTAT loop takes
back. The loop's diode takes a quarter of the CTAT mirror's output, and at ss, -40 C the headroom
study shows 92 nA of bias (``i_q3``) against 45 nA taken back (``i_loop``).

Results of ``signoff run signoff/supervisor.toml`` on the schematic, from the CI run of 97eb095
(169 runs, none stalled, each from the released operating point with a 0.5 us step):

=====================  ========================  ========================  ===================
Corner                 Falling threshold (V)     Sigma over the samples    Hysteresis (mV)
=====================  ========================  ========================  ===================
tt, ss, ff x 3 temps   0.989 to 1.009            no mismatch               48.4 to 55.0
ss, -40 C, 40 samples  0.986 to 1.027            0.94%                     54.2 to 55.9
ss, 125 C, 40 samples  0.977 to 1.027            1.20%                     52.2 to 53.8
ff, -40 C, 40 samples  0.984 to 1.024            0.92%                     49.7 to 51.0
ff, 125 C, 40 samples  0.974 to 1.024            1.20%                     47.6 to 49.3
=====================  ========================  ========================  ===================

The plan budgeted 5% at 3 sigma. The runs show 2.8% to 3.6% at 3 sigma. The lowest value, 0.974 V at
ff, 125 C, and the highest, 1.027 V at ss, are samples 34 and 27, 23.6 mV and 23.4 mV inside the
limits. The netlist of the ramp, with 72 straight divider units and each resistor in 80 um units,
gave 0.970 V to 1.029 V (19.7 mV inside) and 1.01% to 1.35%; the divider of 20 bent units and the
re-centred R3 give the figures above. At six of the nominal points the hysteresis read 46.5 mV to
50.6 mV with the new tap ratio before the decision capacitors were added (single ``signoff sim``
runs), against 53.1 mV to 59.0 mV with the old ratio, and 48.4 mV to 55.0 mV as built, since the
capacitors delay the comparator's rise more than its fall. Every hysteresis figure in this note is
read on ``good`` on 1.75 mV/us ramps in both directions, so it includes the comparator's lag on each
edge, and the static hysteresis is lower, about the divider's 3.6% step.
