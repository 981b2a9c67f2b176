Fast assertion path
===================

The comparator needs 3 us to 5 us to see a step of the rail, and on a fall of 1 us it never sees the
rail go below its threshold in time. The fast assertion path asserts reset on such falls. It has two
detectors, and each compares ``vdd`` with a held copy of itself. The slow one holds ``h``, a slow
average of ``vdd``, and sets ``g`` when ``vdd`` drops a few tens of millivolts below it. The fast
one holds ``hf``, which follows ``vdd`` down quickly and up slowly, and sets ``f`` when a fall is too
fast for ``hf`` to follow. Both draw their pull-up from the held node, so they still work while the
rail itself is low. Every device is a library primitive from ``crisp_rail/supervisor/parts.py``,
and the schematic of record is ``netlists/supervisor.spice``.

.. list-table::
   :header-rows: 1

   * - Net
     - Meaning
   * - ``h``
     - The slow detector's held node, on 11.8 pF (``sv_cap_timer``). It sits 19 mV to 35 mV below
       ``vdd`` at rest.
   * - ``hm``, ``hb``
     - The tracker's middle node, and the gate of its reverse device, one diode drop below ``h``.
   * - ``f1``, ``f2``
     - The slow detector's mirror diode, and its decision, high at rest and low once ``vdd`` is
       below ``h`` by more than the threshold.
   * - ``g``
     - The slow detector's output, pulled up from ``h`` while ``f2`` is low. It carries 14 fF.
   * - ``hf``
     - The fast detector's held node, on 1.97 pF (``sv_cap_guard``).
   * - ``f``
     - The fast detector's output, pulled up from ``hf``.
   * - ``gin``
     - ``NOR(goodb, f, g)``, the guard's input in place of ``good``.

Operation
---------

While either detector fires, ``holdb`` is pulled low at once, so ``clr`` rises within nanoseconds.
It asserts ``rst_n``, clears the release latch and empties ``x``, as a fall of ``good`` does. The
same output also takes ``gin`` low, which raises ``hold``, so when the detector lets go the clear
still lasts the guard of 20 us to 55 us on the restored rail. An assertion in which the detector
trips fully is therefore followed by the full release delay, which covers design review items C1 and
D1. A partial trip gives a short reset with no delay. With the parts' extracted parasitics, a dip
from 1.2 V to 1.10 V falling in 1 us, at tt and ss, 125 C, raises ``f`` only part way, below the
reader of the three-input NOR, so ``hold`` never rises, ``clr`` stops short of the rail and ``x`` is
not emptied. The latch sets again when ``clr`` falls, and reset is released while the rail is still
low, which fails ``release_delay``. A 1 MHz ripple at ff, 125 C does the same. ``f`` also pulls
``rst_n`` low directly, which saves the two gate delays of the clear on a 1 us fall.

**Slow detector.** ``h`` is joined to ``vdd`` by two PMOS devices in series. Towards ``h`` the
current is limited by one 1/4 um unit on ``tn`` (``sv_fast_source``). Away from ``h`` it is
limited by a 2/10 um device whose gate ``hb`` is held one diode drop below ``h`` by a 1/10 um diode
and a four-high stack of 0.5/10 um NMOS units on ``nbl`` (``sv_fast_held``, ``sv_fast_sink``). On a
fall ``h`` can therefore follow ``vdd`` only at a few nA into 11.8 pF, about 1 mV/us at ss, -40 C
(sample 3 of the threshold bench). A four-high stack of 1/10 um PMOS units on ``gp`` runs from
``h`` into the diode ``f1``, so it carries a quarter of a unit's current while ``h`` equals
``vdd``, and its current grows by e for each ``n VT`` that ``vdd`` falls below ``h``. A 1:1
thick-oxide NMOS mirror (1/1 um, ``sv_fast_mirror``) pulls ``f2`` down against one 1/10 um unit on
``gp`` from ``vdd``. The static threshold is therefore ``n VT ln 4`` above ``h``, about 45 mV at
27 C by hand, so a dip from the rail at rest must reach about 70 mV there. The fast-threshold study
(``make study-fast-threshold``) reads 70 mV to 112 mV over five corners, and 86.7 mV at tt, 27 C.
The PMOS ``F`` lets ``h`` drive ``g`` once ``f2`` is low, against a 0.15/10 um keeper. Every PMOS
whose source is ``h`` has its NWell on ``h``, so no junction to the falling rail drains it.

The mirror is thick-oxide because a thin-oxide pair at these currents sits below 0.1 V of VGS at
ff, 125 C, and the minimum-size pair that was tried first left one sample at ff, -40 C close to
firing at rest through its mismatch. The keeper is weak on purpose. With a keeper of one
0.5/4 um unit, ``g`` stalled at 0.1 V at ff, 125 C on a 300 us fall, and ``F`` drained ``h`` at
about 50 nA into the keeper, so ``h`` followed the fall and the detector never fired.

On the threshold bench's fall of 1.75 mV/us, ``h`` lags at the slow corner, cold, and in some
samples the slow detector fires well above the comparator. In sample 16 at ss, -40 C ``g`` was
rising through 0.4 V with ``vdd`` at 1.065 V, 22 mV below ``h``, and in sample 24 it had started the
clear at 1.035 V, when each run stalled. Such a part asserts reset above the 1.05 V top of the
threshold window on a slow sag. No row catches it, since the threshold rows read ``good`` and the
``reset_held`` rows allow an early assertion, and it is listed in the design review as F5.

**Fast detector.** ``sv_fast_sense`` holds two PMOS devices on ``gp`` with their NWell on ``hf``.
The wide one (4/2 um) joins ``vdd`` and ``hf``. While ``vdd`` is above ``hf`` it passes at most its
saturated current, so ``hf`` rises at a few mV/us. When ``vdd`` falls below ``hf``, ``hf`` becomes
its source, and its current grows by e for each ``n VT`` of drop. ``hf`` therefore follows the
troughs of a ripple, and a fall slower than about 0.1 V/us drags it down with only a small drop.
On a fall of 1 us the drop outgrows that, and the narrow device (0.4/2 um) pulls ``f`` up against
one 0.5/4 um unit of ``nbl``.

Why two detectors
-----------------

One detector cannot serve both ends. To set ``f`` within about 100 ns on a 1 us fall, the
detector's device must already carry tens of nanoamps from its held node near the threshold. On a
fall of 4 mV/us that current drains the held node as fast as the rail falls, so the held node
follows and nothing fires. A detector whose held node can follow at 2 mV/us, with currents of a
few nA, fires 60 ns to 100 ns late on a 1 us fall. Probe decks of the single detectors, run
outside the configuration while the path was designed and not kept, showed both cases.

Results
-------

The figures below are from the CI run of 607ee6c, ``signoff run signoff/supervisor.toml`` on the
schematic, and the fall-time study from ``make study-fall-time`` on the same netlist.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst value
     - Limit
     - Runs with a value
   * - ``threshold_fall``, ``threshold_fall_mc``
     - 0.973 V (ff, 125 C, sample 34) and 1.031 V (ss, -40 C, sample 13)
     - 0.95 V to 1.05 V
     - 9 of 9, 158 of 160
   * - ``hysteresis``, ``hysteresis_mc``
     - 46.7 mV (ss, 125 C, sample 16), read on 1.75 mV/us ramps with the comparator's lag on each
       edge; the static hysteresis is lower, about the divider's 3.6% step
     - 20 mV to 80 mV
     - 9 of 9, 158 of 160
   * - ``supply_current``
     - 2.46 uA at ff, 125 C
     - at most 3 uA
     - 9 of 9
   * - ``reset_held``, 1 us falls
     - 55.6 mV at ss, 125 C on the schematic; with the parts' extracted parasitics reset is
       asserted below the falling threshold at ss, 125 C, so the row fails there
     - at least 0 mV
     - 9 of 9
   * - ``reset_held``, 100 us falls
     - 95.9 mV at ss, 125 C
     - at least 0 mV
     - 9 of 9
   * - ``reset_held``, 10 ms falls
     - 6.01 mV at ff, 125 C
     - at least 0 mV
     - 9 of 9
   * - ``reset_held_mc``, 1 us falls
     - 30.8 mV (ss, 125 C, sample 12) on the schematic; with the parts' extracted parasitics most
       samples at ss, 125 C and some at ss, -40 C assert below their falling threshold, so the row
       fails
     - at least 0 mV
     - 159 of 160
   * - ``reset_held_mc``, 10 ms falls
     - 0.25 mV (ss, -40 C, sample 30)
     - at least 0 mV
     - 158 of 160
   * - ``reset_held_band``, 150 us and 300 us falls
     - 44.8 mV at ff, 125 C on 300 us
     - at least 0 mV
     - 18 of 18
   * - ``reset_held_band_mc``
     - 83.5 mV (300 us, sample 39)
     - at least 0 mV
     - 79 of 80
   * - ``response_time``
     - 0.018 us at ss, 125 C
     - at most 2 us
     - 9 of 9
   * - ``release_delay``
     - ``t_release`` 1376 us at ff, 27 C on the 10 ms ramp
     - at least 10 us
     - 25 of 27
   * - ``release_delay_mc``, ``release_delay_timed_mc``
     - 1393 us and 2.85 ms at ff, 125 C
     - at least 10 us and 2.0 ms
     - 79 of 80
   * - ``release_delay_dips``
     - 3721 us at tt, 27 C
     - at least 10 us
     - 4 of 4

Every power-up half of the ``ramp`` bench holds reset throughout. Every dip of the ``delay``
bench that ran asserted reset, the 1.1 V dip included, and each released at least 2731 us after
the rail returned. The fall-time study is met on every fall, and its least margin is 2.10 mV on the
1 ms fall at tt, 27 C (2.64 mV there at ss, -40 C). At 1 ms neither detector fires and the
comparator alone holds reset.

Nine runs stalled ngspice's time step and gave no value: three releases of the ``delay`` bench
(the 1 us and 100 us points at ss, -40 C and sample 29 at ff, -40 C), four ramp samples (10 ms:
sample 19 at ff, -40 C and sample 3 at ss, -40 C; 1 us: sample 28 at ff, -40 C; 150 us: sample 24
at ss, -40 C) and two threshold samples (16 and 24 at ss, -40 C). Each stalls where the kit's VBIC or
a PSP103 stack is named, as in the timer note, and the rows stay in ``signoff/pending`` with them.
The two threshold samples stall on the fall at 1.75 mV/us while ``g`` creeps up (above). Two of
the ramp samples, sample 3 at ss, -40 C on 10 ms and sample 24 on 150 us, stall 52 us and 38 us
into their own threshold transient, where probes of the same samples' threshold runs show ``g``
rising. The three releases stall where ``xd`` falls and the
latch sets, with the fast path idle. Four changes each let the first of them finish: the fast path
removed, 14 fF on ``set``, 14 fF on ``xd`` in place of 38 fF, and 120 fF from the bias line ``tn``
to ``vdd``. The last of these, and the set NOR redrawn with its bias unit at the rail, were run over
the row's points and stalled 2 and 5 of them before the runs were stopped, so no change was kept. With the release stalled,
``release_delay`` has no value at those points, and the ``delay_cap_open`` fault, whose own
copy stalled in 6 of its 27 runs, cannot be judged.

Ripple
------

The ``ripple`` bench puts a 100 mV peak-to-peak triangle on 1.2 V for 20 periods, starting
released. The stretch row asks for no false trip.

.. list-table::
   :header-rows: 1

   * - Ripple
     - False trips
   * - 100 kHz
     - 0 at every corner and temperature
   * - 1 MHz
     - 1 at ff, -40 C, 27 C and 125 C and at tt, 125 C; 0 elsewhere
   * - 10 MHz
     - 0 at every corner and temperature

At 100 kHz the troughs lie 50 mV below the average, which ``h`` holds, and 50 mV below the peaks,
which ``hf`` has followed down. The slow detector needs a dip from the rail at rest of 70 mV to
112 mV to fire (``make study-fast-threshold``, DC, 24 mV of it the offset of ``h``), and ``hf``
follows a fall of 20 mV/us, so neither fires. At 1 MHz each edge falls 100 mV at 0.2 V/us, faster
than ``hf`` can follow, and the fast detector fires on the first falling edge (1.67 us into the run
at ff, 27 C, ``f`` reaching 0.58 V, in a rerun of that folder). At 10 MHz an edge lasts 50 ns, too
short to carry ``f`` over its reader.

The figures come from the fast detector with the 4/2 um held-node device and the 0.4/2 um
sense device on ``hf`` (1.97 pF), and the slow detector's average on ``h`` (11.8 pF). The binding
rows leave little room at 1 MHz. A fast detector that ignored a 100 mV edge at 0.2 V/us would fire
later on every fast fall, and that trade has not been simulated. The 1 us falls hold reset with
30.8 mV to spare over the samples on the schematic, but not with the parts' extracted parasitics at
ss, 125 C, where reset is asserted below the falling threshold.

Cost
----

The path adds 28 nonlinear devices, 332 in all (``python3 -m crisp_rail.supervisor.budget``), and
every run uses the configuration's shunt of 1 fF.

Each bench's cost per run is the wall time of its runs in the CI run of 607ee6c, with eight runs
sharing eight cores, so one core-second per second of run. The ``.ci/run`` of that commit, on a
clean clone with nothing else running, took 2388 s of wall time and 15,899 s of user time, of which
``signoff run signoff/supervisor.toml`` took 2246 s (spec 1871 s, faults 374 s). That is twice the
20 minutes that the plan allows on 8 cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Median per run
     - Core-seconds in all
   * - ``threshold``
     - 169
     - 6.6 s
     - 1,140
   * - ``ramp``, 1 us, 100 us, 150 us, 300 us
     - 276
     - 12 s to 19 s
     - 3,740
   * - ``ramp``, 10 ms
     - 169
     - 34 s
     - 6,050
   * - ``delay``, with its dips
     - 31
     - 70 s to 90 s
     - 2,370
   * - ``delay``, 10 ms, no dips
     - 80
     - 14.5 s
     - 1,190
   * - ``current``
     - 9
     - 18.8 s
     - 160
   * - ``response``
     - 9
     - 4.3 s
     - 39
   * - ``ripple``
     - 27
     - 6.0 s
     - 177
