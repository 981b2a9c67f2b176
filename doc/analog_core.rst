Supervisor analog core
======================

The analog core decides whether the rail is good. A current-mode reference makes ``vref`` from a
PTAT current and a CTAT current summed into one resistor, an rppd divider scales ``vdd`` to ``vdiv``,
and a two-stage comparator sets ``good`` while ``vdiv`` is above ``vref``. A bias lockout, ``ready``,
holds ``good`` low until the reference can be trusted. The schematic of record is
``netlists/supervisor.spice``, and every instance in it is a library primitive listed in
``crisp_rail/supervisor/parts.py``. The delay counter and the output stage are not built yet, so
``rst_n`` is ``good`` through two inverters.

Topology
--------

**PTAT core.** ``sv_hbt_core`` holds Q1 (8 units, diode-connected) and Q2 (64 units) in one
common-centroid array, with R1 in Q2's emitter. The PMOS mirror ``sv_mirror_ptat`` has its diode on
Q2's collector, so no PMOS diode sits on a VBE, and its first output feeds Q1. The loop settles at
``I = n VT ln(8) / R1``, 100 nA at 27 C. The other outputs of the same mirror are the start-up
sense, Q3's collector bias, the PTAT share of ``vref`` and the lockout replica.

**Start-up.** ``su`` is pulled up by a long PMOS whose gate is Q1's base, so the pull-up is strong
only while the core is off, and pulled down by an NMOS copy of the core current. While ``su`` is
high, a stacked pair of long NMOS switches pulls the mirror's gate low. The switches are long and
stacked because a single short one leaked 10 nA to 20 nA at ff, 125 C and skewed the core.

**CTAT loop.** Q3 (``sv_hbt_ctat``, two units) has its base on ``b3`` with R2 to ground. Its
collector is fed by a PTAT copy (1.25 I) and drives the diode of the NMOS mirror ``sv_mirror_loop``,
whose output sinks the diode of the PMOS mirror ``sv_mirror_ctat``. That mirror feeds ``b3`` and
copies the same current into ``vref``. All nodes of the loop but ``b3`` are diode nodes, so ``b3``
is the one high-impedance node. A series R-C at ``b3`` (``sv_rz``, 1.5 MOhm, and ``sv_cap_loop``,
2 pF) makes it the dominant pole and puts a zero near the pole of the mirror's large gates. Without
it the loop rang for tens of microseconds after power-up.

**Reference.** ``vref = R3 (I_ptat + I_ctat)``. Only resistor ratios, the log of the emitter ratio
and VBE enter it, so the sheet resistance of rppd does not move the threshold.

**Divider and hysteresis.** ``sv_divider`` holds 29, 39 and 4 units of 41.7 kOhm, interleaved in one
row, 3.0 MOhm in all. ``vdiv`` is 0.597 ``vdd`` while ``good`` is high. While ``good`` is low,
``sv_switch_tap`` shorts the bottom four units and ``vdiv`` falls to 0.574 ``vdd``, which puts the
rising threshold about 4% above the falling one. The switch follows ``good``, not ``rst_n``.

**Comparator.** An NMOS pair (``sv_pair``, 4/4 um a side) with a PMOS mirror load, then a PMOS
common-source stage (``sv_stage``) whose NMOS load is a copy of the core current. ``raw`` is its
output through two inverters.

**Bias lockout.** A replica of Q1's branch (``sv_rx``, 2 MOhm, over the diode of
``sv_hbt_replica``) carries a half-size PTAT copy with 0.1 V more drop than Q1, so it starves before
the core does as ``vdd`` falls. A matched BJT copies the replica's current into the PMOS mirror
``sv_mirror_replica``, which charges ``rt`` (0.49 pF) against a quarter-size core copy. ``ready`` is
``rt`` read by a current-starved inverter. At power-up ``rt`` starts at zero, so no current or too
little current means not ready, and the capacitor delays ``ready`` by several microseconds while the
reference settles. ``good = raw AND ready``.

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
``sv_switch_long``         sg13_lv_nmos 2 x 0.15/10 um in series       start-up and lockout clear
``sv_switch_tap``          sg13_lv_nmos 1/0.13 um                      hysteresis tap
``sv_r1``                  13 x rppd 0.5/80 um                         R1, 0.54 MOhm
``sv_r2``                  87 x rppd 0.5/80 um                         R2, 3.6 MOhm
``sv_r3``                  108 x rppd 0.5/40 um                        R3, 2.2 MOhm
``sv_rx``, ``sv_rz``       48 and 36 x rppd 0.5/80 um                  replica drop, loop zero
``sv_divider``             72 x rppd 0.5/80 um, 29 : 39 : 4            divider and tap
``sv_cap_loop``            4x4 cap_cmim units of 9 um                  loop zero, 2 pF
``sv_cap_ready``           2x2 cap_cmim units of 9 um                  lockout delay, 0.49 pF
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
2.07 uA at ff, 125 C. The divider takes 0.4 uA of it. The counter and oscillator still have to fit
in the rest of the 3 uA row.

Threshold error
---------------

The kit's HBT mismatch model varies each unit's area by 10% (one sigma), whatever its size, so a
1:8 pair of single units has a delta-VBE sigma of VT x 0.1 x sqrt(1 + 1/8), 2.7 mV or 5% of
delta-VBE, which alone would spend the whole budget. The core averages 8 and 64 units, which brings
that to 1.8%, and the PMOS units are 4/10 um. Q3's collector bias also ran
nearly dry at -40 C while the CTAT loop fed back half of the mirror's output current (1.25 x 78 nA
of bias against 93 nA taken back), which made VBE3 follow every mismatch of the two currents. It
now feeds back a quarter.

Results of ``signoff run signoff/supervisor.toml`` on the schematic (threshold bench, 169 runs):

=====================  ========================  ========================  ===================
Corner                 Falling threshold (V)     Sigma over 40 samples     Hysteresis (mV)
=====================  ========================  ========================  ===================
tt, ss, ff x 3 temps   0.986 to 1.006            no mismatch               50.3 to 54.5
ss, -40 C, 40 samples  0.983 to 1.022            0.94%                     53.9 to 55.1
ss, 125 C, 40 samples  0.976 to 1.025            1.22%                     52.7 to 54.4
ff, -40 C, 40 samples  0.981 to 1.019            0.92%                     50.6 to 52.0
ff, 125 C, 40 samples  0.979 to 1.026            1.22%                     49.7 to 51.6
=====================  ========================  ========================  ===================

The plan budgeted 5% at 3 sigma. The runs show 2.8% to 3.7% at 3 sigma about a mean that lies
between 0.986 V and 1.006 V over the corners, and the worst sample lies 24 mV inside each limit.
