Release ramp and output stage
=============================

Reset is released a timed delay after ``good`` rises, and asserted again at once when ``good`` falls.
The delay is one slow ramp: a current of about 2 nA charges ``x`` on 11.8 pF of cap_cmim, and a
comparator against ``vref`` sets the release latch when ``x`` crosses it. ``rst_n`` comes from the
latch through a NOR whose other input is the clear. Every device is a library primitive from
``crisp_rail/supervisor/parts.py``, and the schematic of record is ``netlists/supervisor.spice``.

.. list-table::
   :header-rows: 1

   * - Net
     - Meaning
   * - ``hold``
     - The guard node on ``sv_cap_guard`` (1.97 pF to ``vdd``). It rises at once when ``good`` falls and
       falls at one unit of ``nbl`` when ``good`` rises.
   * - ``clr``
     - The clear, high while ``hold`` is above its reader's threshold. It drives the ramp switch, clears
       the latch, blocks its set input and pulls ``rst_n`` low. ``good`` is already gated by ``ready``,
       so a low ``ready`` also clears.
   * - ``x``
     - The ramp on ``sv_cap_timer`` (10 units of 28 um, 11.8 pF).
   * - ``xc``, ``xd``
     - The ramp comparator's output, high while ``x`` is above ``vref``, and its reader's, low then.
   * - ``set``
     - ``NOR(clr, xd)``: high once ``x`` is above ``vref`` and the clear has ended.
   * - ``rel``
     - The release latch, set by ``set`` and cleared by ``clr``.
   * - ``rst_n``
     - ``NOR(clr, relb)``: low while ``clr`` is high or the latch is clear.
   * - ``nbl``, ``tn``
     - The bias of the limited gates: an NMOS diode with 0.12 pF carrying one unit of the core's
       current, and the PMOS diode of ``sv_mirror_timer_p``.

The ramp
--------

The charge current is a copy of the core's own currents. ``sv_copy`` is a five-high stack of
sg13_lv_pmos 1.0/7 um units, three with their gates on the PTAT mirror's ``gp`` and two on the CTAT
mirror's ``g3``. In weak inversion a series stack carries the harmonic sum of the currents its units
would carry alone, so the stack carries about a fortieth of ``tref`` (``vref / (4 R3)``) with a mix of
the two currents that is nearly flat over temperature. Each unit sees a gate that the core's loops set,
so no diode of ours, and no diode's drain voltage, enters the copy. A first version copied ``tref``
through an NMOS diode and a PMOS diode; at ff, 125 C the NMOS diode sat at a VGS of 61 mV, below four
thermal voltages, and its outputs carried 1.7 times its unit current against 1.34 at tt, which put the
ff, 125 C delay at 0.58 of tt. Units as wide as the core's (4 um) leaked 0.4 nA onto ``x`` from the
bottom unit's drain junction at 125 C, so the stack uses 1 um units.

The delay is the time ``x`` takes to reach ``vref``, ``C vref / I``, with ``I`` a fixed fraction of
``vref / R3``, so it follows ``R3 C`` and not ``vref``. At tt, 27 C a probe of the netlist (a power-up
deck outside the configuration) reads a slope of 0.163 mV/us on ``x``, or 1.93 nA into 11.8 pF, and
``x`` crosses ``vref`` 3.64 ms after the clear ends, against 3.63 ms from ``C vref / I``.

``x`` is emptied by ``sv_switch_ramp``, one sg13_hv_nmos 0.3/0.45 um. A thick-oxide switch leaks 34 pA
at ff, 125 C with 0.3 V across it (a probe of the device alone). After release
``x`` charges on to the rail and the copy stops carrying current, so the ramp costs nothing once
released. The leakage of the 2 nA path at ff, 125 C is in ``doc/studies/leakage.txt``
(``make study-leakage``).

The ramp comparator ``sv_osc_comp`` is a PMOS pair, ``x`` against ``vref``, with an NMOS mirror load
and a tail of one unit. Its output stops near ``vref`` plus a PMOS VGS (0.65 V at ff, 125 C) and moves
slowly, since ``x`` crosses ``vref`` at about 0.2 mV/us. Its reader ``sv_reader_ramp`` has a
current-source side each way, two units of ``nbl`` down against one of ``tn`` up, so it switches near
an NMOS VGS and never draws more than its pull-up. ``set`` comes from ``sv_nor_limp``, whose pull-up is
one unit from ``tn``, so the NOR draws no crowbar current while ``xd`` falls. A reader with a long PMOS
pull-up stopped at 0.47 V at ff, 125 C, and the gates behind it drew up to 7.6 uA over 1 us at release.
``xc``, ``xd``, ``rel`` and ``relb`` each carry 14 fF of cap_cmim (``sv_cap_decide``), as the main
comparator's decision nodes do, so that the release slews at the bias currents (see Stalls below).
``set`` carries none. It rises on one bias unit, and with 14 fF on it the latch's NOR drew crowbar
current long enough to lift the worst 1 us average of ``supply_current`` at ff, 125 C from 2.48 uA
to 3.23 uA.

The guard
---------

A dip deep enough to starve the bias can leave ``x`` charged: at ss, -40 C a 0.7 V gate drive leaves
the thick-oxide switch too weak to empty 11.8 pF in 100 us. The clear therefore holds until ``good``
and ``ready`` have been high for a guard of at least 10 us on the restored rail, where the switch
has its full gate drive, and the latch's set input is blocked while the clear is high.
``sv_inverter_limn`` drives ``hold``, ``sv_reader_lock`` reads it, and a second limited inverter makes
``clr``, so no gate on the slow edge draws more than its bias unit. The same probe reads the guard,
from ``good`` rising to ``clr`` falling, as:

.. list-table::
   :header-rows: 1

   * - Corner
     - Guard (us)
     - Delay from ``good`` rising (ms)
   * - ss, -40 C
     - 54.4
     - 5.22
   * - ss, 125 C
     - 48.0
     - 4.63
   * - tt, 27 C
     - 38.0
     - 3.71
   * - ff, -40 C
     - 25.8
     - 2.96
   * - ff, 125 C
     - 20.5
     - 2.91

Power-up and brown-out
----------------------

Reset is the state that a rising supply produces by itself. ``hold`` is coupled to ``vdd`` by
``sv_cap_guard`` and ``clr`` by ``sv_cap_clear`` (0.12 pF), so both rise with the supply however
``good`` starts, and ``holdb`` carries 38 fF to ``vss``. ``good`` and ``ready`` each carry 38 fF to
``vss``, and ``clr`` holds the latch clear until the guard ends. A fall of ``good`` raises ``hold`` at
full strength, and ``clr`` follows through the hold's reader. It asserts ``rst_n``, clears the latch
and empties ``x``, so each brown-out restarts the full delay.

The reference takes 15 us to 25 us after a 1 us power-up to settle, so the ``ramp`` bench's power-up
runs to 50 us after vdd reaches 1.2 V and then asks for ``good`` and ``ready`` high and ``rst_n`` low.

Results
-------

Every figure below is from the CI run of 97eb095 (``signoff run signoff/supervisor.toml`` on the
schematic), read from the logs of its runs, before the fast assertion path existed. The fast path
note gives the figures with it.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst value
     - Limit
     - Notes
   * - ``supply_current``
     - 2.48 uA at ff, 125 C
     - at most 3 uA
     - 2.00 uA at ss, 125 C; all nine points valued
   * - ``reset_held``, 10 ms
     - 5.31 mV at ff, 125 C
     - at least 0 mV
     - 8.38 mV at ss, -40 C; all nine points valued
   * - ``reset_held_mc``, 10 ms
     - 5.15 mV at ff, 125 C, sample 39
     - at least 0 mV
     - 159 of 160 samples valued; sample 2 at ss, -40 C stalled (below)
   * - ``reset_held``, 1 us and 100 us falls
     - -727 mV (ss, 125 C, sample 27) and -65.8 mV (ss, -40 C)
     - at least 0 mV
     - missed until the fast assertion path exists; every power-up half holds reset; sample 20 of the 1 us ramps at ff, -40 C stalled (below)
   * - ``release_delay``
     - ``t_release`` 1375 us at ff, 27 C on the 10 ms ramp
     - at least 10 us
     - all 27 points valued; the 1.1 V dip asserts nowhere and is not scored
   * - ``release_delay_mc``
     - 1383 us at ff, 125 C, sample 25
     - at least 10 us
     - all 80 samples valued
   * - ``release_delay_timed_mc``
     - ``t_delay`` 2.81 ms at ff, 125 C, sample 4
     - at least 2.0 ms
     - 3.09 ms at most; ``vdd_good`` 1.017 V to 1.070 V over the samples
   * - ``release_delay_dips``
     - 3718 us at tt, 27 C
     - at least 10 us
     - each dip to 0.7 V of 20 us, 100 us and 300 us released a full delay after the rail returns

``t_delay`` on the 1 us power-up is 3.72 ms at tt, 27 C, 2.76 ms at ff, 27 C, 2.96 ms at ff, -40 C,
2.91 ms at ff, 125 C and 5.24 ms at ss, -40 C, so the fast corner runs at 0.74 to 0.80 of tt.

The ``delay`` bench's 10 ms power-up starts from the operating point at 0.88 V. At tt, 27 C it gave
``t_release`` 2344.5 us and ``t_delay`` 3.718 ms, against 2339.4 us and 3.713 ms from 0 V in the CI
run of 6c3f342 at 5 us steps; the ``ramp`` bench's 10 ms fall from 1.08 V gave 6.820 mV against
6.821 mV from 1.2 V in that run.

Stalls
------

signoff puts 1 fF and 1 TOhm on every node (``cshunt`` and ``rshunt``), less than the wiring of any
routed node. The first CI runs of the ramp had 10 fF there. At 1 fF the netlist without drawn
decision capacitors stalled ngspice's time step in 8 of 40 mismatch runs of the 10 ms ramp at ss,
-40 C, and the first build's netlist with its segmented resistors in 12 of 40, so the shunt and not
the resistors decided it. Every message named a VBIC of the core (Q2's first unit, once Q3 or the
replica) or the core's nodes ``gp`` and ``e2``, but each run stopped where a comparator decided: on
the fall as ``o2`` slewed through the starved inverter's threshold, on the power-up as ``good`` rose,
on the fall near 0.63 V where ``vref`` sank below ``vdiv`` and ``o1`` flipped, and in the ``delay``
bench at the release. The traces were reruns of the stalled runs' own decks, one change at a time:

.. list-table::
   :header-rows: 1

   * - Change to a stalled run
     - Result
   * - trtol of 7 or 20, trap, reltol of 1e-3, maxord of 2, KLU, gmin of 1e-15, pivrel of 1e-2
     - still stalled
   * - abstol of 1e-13, chgtol of 1e-16, or maxord of 1
     - ran, at 1.3 to 2.1 times the cost; not taken, since a tolerance hides the cause
   * - 10 fF on the core's ``e2``, ``b3`` or ``gp``, or on the 78 thermal nodes of the npn13G2 units
     - ran some and stalled others; in a survey 12 of 40 stalled with 10 fF on ``e2``
   * - 10 fF on the block's named nets
     - ran both stalled runs tried
   * - 10 fF on ``o1``, ``o2``, ``d1``, ``o3``, ``raw``, ``goodb`` and ``good`` alone
     - ran all four stalled runs tried
   * - 15 fF on ``o2`` and ``o3`` alone
     - ran the six; a survey of 40 stalled once, at the 0.63 V flip of ``o1``

The decision nodes carry a few fF of device capacitance, so a decision sweeps through five high-gain
nodes in nanoseconds while the step is 5 us. Each now carries 14 fF of cap_cmim (``sv_cap_decide``),
as do the release's ``xc``, ``xd``, ``rel`` and ``relb``, and the decision slews at the bias
currents. ``o1``, ``goodb``, ``xd`` and ``relb`` tie theirs to ``vdd``, the rail of the not-good
and unreleased states: with every such capacitor on ``vss``, ``rst_n`` rose at 0.42 V to 0.44 V on
the 10 ms power-up of two samples at ss, 125 C. Surveys of 40 samples each, outside CI:

.. list-table::
   :header-rows: 1

   * - Netlist
     - Runs that stalled
   * - no decision capacitors, 10 ms ramp, ss, -40 C
     - 8 of 40
   * - ``o1``, ``o2``, ``o3``, 10 ms ramp at ss and ff, -40 C and 125 C
     - 3 of 160
   * - the comparator's five, ``delay`` rows (27 points, 80 samples, 4 dip runs)
     - 15 of 111, every one at the release
   * - with the release's five, ``set`` among them, ``delay`` rows
     - 2 of 111
   * - as built, 10 ms ramp at ss, -40 C and ss, 125 C
     - 1 of 40 and 0 of 40

A step limit of 10 us on the 10 ms ramps stalled 18 of the first 49 runs. With ``tramp / 2000``
(5 us) the CI run of 6c3f342 stalled 11 of 636 runs: the ``ramp`` bench's 10 ms falls at 1.44 ms
to 6.8 ms (five), its 10 ms power-up at tt, -40 C at 0.78 V and one 1 us power-up at ss, -40 C,
and the ``delay`` bench's 10 ms power-ups at ff, -40 C (three samples) and at ss, -40 C.

Every message named the core's Q2 or ``gp``, but that is the first device or node that ngspice
checks, not the cause: in the stalled tt, -40 C power-up, moving ``Xqcore`` below ``Xqrep`` in the
netlist moved the name to the bench's node ``fell`` at the same instant, 6.481 ms. With ``set
ngdebug`` the step that failed there holds NaN in its solution, and each retry after the step is
cut starts from that iterate. A step of ``tramp / 500`` made the stalls common enough to trace: 10
of 10 mismatch runs of the 10 ms ramp at ff, -40 C stalled, at the core's start-up near 0.71 V or
at the comparator's decision on the fall. Each change below was made to copies of those ten runs:

.. list-table::
   :header-rows: 1

   * - Change at ``tramp / 500``
     - Runs that stalled
   * - none (the kit's models)
     - 10 of 10
   * - BSIM3 (level 8) stand-ins for every MOS device
     - 0 of 10
   * - the stand-ins in the 11 cells with series stacks only (start switch, pull-up, clear switch, ramp copy, readers, limited inverters, NAND, NORs, output)
     - 0 of 10
   * - the stand-ins in every other cell
     - 9 of 10
   * - the stand-ins in one third of the stacked cells (three ways of splitting them)
     - 10, 5 and 6 of 10
   * - linear resistors for rppd, Gummel-Poon stand-ins for npn13G2, or both
     - 8, 9 and 10 of 10
   * - 14 fF of cap_cmim on every inner node of a stack
     - 8 of 10
   * - 10 fF shunts on every node
     - 5 of 7
   * - PSP103 with ``swign``, ``swgidl``, ``swjuncap``, ``swigate``, ``swimpact`` or ``rint`` at 0
     - 10 of 10 each
   * - reltol 1e-5, vntol 1e-8, trtol 1, trtol 0.3, maxord 1
     - 10, 8, 6 and 8 of 10, and 6 of 9

The stalls follow the inner nodes between PSP103 devices in series: with BSIM3 stand-ins in the
stacked cells alone, none stalled. The kit's PSP103 Verilog-A calls no ``$limit``, so ngspice bounds
no Newton step of it, as it does for its own BSIM3 and VBIC models. An unbounded iterate on an inner
node, which only a few fF hold, fits every run above, and a single PSP103 device swept to 1e8 V in a
transient returns NaN; the iterates themselves were not read. No stack can go: the kit's devices
are at most 10 um long, so every long device is a stack, and the logic's NAND and NORs are stacks by
nature.

So the decks hold the step where stacks switch. Smaller steps make a stall rarer but do not rule it
out, and which run stalls changes with the step:

.. list-table::
   :header-rows: 1

   * - Step
     - Runs that stalled
   * - ``ramp``: ``tramp / 2000``, at least 1 us (6c3f342's CI run)
     - 7 of 347
   * - ``ramp``: ``tramp / 4000``, at least 0.25 us (08d77cf's CI run)
     - 2 of 347: the 10 ms fall of sample 2 at ss, -40 C at 0.666 V, where ``rt`` crossed the lockout reader's threshold, and the 1 us power-up of sample 20 at ff, -40 C at 11.5 us, at the start-up
   * - ``delay``: 5 us (6c3f342's CI run)
     - 4 of 111
   * - ``delay``: 2.5 us (08d77cf's CI run, and the fault's own runs)
     - 0 of 111; 1 of the 27 runs of ``delay_cap_open`` (ff, -40 C, 100 us ramp, at its release)
   * - ``delay``: 1.25 us (reruns of those folders)
     - 0 of 111 and 0 of 27

The ``ramp`` deck takes ``tramp / 4000`` and at least 0.25 us, and the ``delay`` and ``current``
decks 1.25 us. The two ramp runs that still stall are listed in ``signoff/pending``; rerun at half
the step outside CI, sample 2 held reset with a margin of 7.95 mV and sample 20 held it through
the power-up (its 1 us fall misses by 698 mV, as every 1 us fall did before the fast path).

The stalls of the earlier CI runs are gone with their netlists. The 13 mismatch threshold runs of the
counted timer's CI stalled at the divider's inner node ``b_35``, which no longer exists; the
threshold bench now starts from an operating point. The four power-ups that stalled without shunts
at ``gp``, ``vref`` and Q1 were the counted timer's netlist; here the 1 us and 100 us power-ups
of the ``ramp`` bench ran 178 times in each of the last two CI runs, at every corner, and one
stalled in each: sample 37 at ss, -40 C at 1 us steps, and sample 20 at ff, -40 C at 0.25 us.

With the fast assertion path the same steps stall more often. In the CI run of 607ee6c, 3 of the 111
``delay`` runs stalled at a release, 4 of the 445 ``ramp`` runs and 2 of the 169 ``threshold`` runs
stalled, and 6 of the 27 runs of ``delay_cap_open``. The fast path note lists them.

Simulation cost
---------------

Each deck runs on one thread. The figures are the wall time of each run in the CI run of 97eb095,
with eight runs sharing eight cores, so they are core-seconds under load.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - Core-seconds a run, median at tt / ss / ff
   * - ``threshold``
     - 169, and 18 for the faults
     - 6.7 / 6.9 / 6.7; 6.8 / 7.0 for the samples at ss / ff
   * - ``ramp``, 1 us
     - 169
     - 11.7 / 13.3 / 12.3; 14.8 / 15.3 for the samples
   * - ``ramp``, 100 us
     - 9
     - 18.2 / 18.1 / 19.0
   * - ``ramp``, 10 ms
     - 169
     - 43.2 / 44.0 / 45.8; 57.1 / 56.1 for the samples
   * - ``delay`` with the locked dips, 1 us / 100 us / 10 ms
     - 27, and 27 for ``delay_cap_open``
     - 88 / 90 / 85 at tt, up to 103 at ss
   * - ``delay``, 10 ms power-up from 0.88 V (``release_delay_mc``)
     - 80
     - 24.3 at ff
   * - ``delay`` with the three 0.7 V dips
     - 4
     - 89 / 97 at tt / ss
   * - ``current``
     - 9
     - 21.6 / 24.5 / 19.1

The spec check took 2352 s on eight cores, 18,360 core-seconds by the runs' own times, against 1833 s
and 14,460 in the CI run of 6c3f342 at the longer steps; the faults took 439 s, and the whole
``.ci/run`` 48 min 19 s, with 19,553 s of user time. The 10 ms ramps take 9,600 of the core-seconds
and the ``delay`` rows 4,640. The CI budget of 9,600 core-seconds is missed by nearly a factor of
two. The step that the stacks need sets the number of points, and loading the devices takes about
nine tenths of a transient (ngspice's ``rusage`` on a ``ramp`` run); all 183 PSP103 instances are
loaded at every iteration, 34 of them tied-off dummies that carry no current.

The counted timer
-----------------

The first build counted 129 periods of a 38 us relaxation oscillator in an 8-stage ripple counter. It
met the delay and the supply current at the few points where it ran, but a count cost about 2,000
core-seconds of simulation and stalled ngspice's time step at ss, -40 C and ff, -40 C, so its benches
ran outside CI and it was replaced. Its figures are in the commit that built it (c75ff87), the one
that mended it (f023254), and the study records ``doc/studies/timer_*.txt`` as of a79315a.
