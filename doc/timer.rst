Release timer and output stage
==============================

Reset is released a counted delay after ``good`` rises, and asserted again at once when ``good``
falls. A relaxation oscillator clocks an 8-stage ripple counter, a latch set at count 129 releases
reset, and ``rst_n`` comes from the latch through a NOR whose other input is the clear. Every device
is a library primitive from ``crisp_rail/supervisor/parts.py``, and the schematic of record is
``netlists/supervisor.spice``.

.. list-table::
   :header-rows: 1

   * - Net
     - Meaning
   * - ``clr``
     - High while ``good`` is low. ``good`` is already gated by ``ready``, so a low ``ready`` also clears.
       The second input of its NAND is for the fast assertion path and is tied high for now.
   * - ``run``
     - High while the oscillator runs: ``clr`` low and the latch not set.
   * - ``x``
     - The timing node on ``sv_cap_timer`` (20 units, 2.46 pF).
   * - ``k0``
     - The one-shot's output, high for each trip. It clocks stage 1 and discharges ``x``.
   * - ``q1`` to ``q8``
     - The counter. Stage k toggles when stage k-1 falls, so ``q8`` first rises on the 128th trip.
   * - ``fin``
     - ``q8 AND q1``: count 129, one trip after the ripple through every stage.
   * - ``rel``
     - The release latch, set by ``fin`` and cleared by ``clr``.
   * - ``rst_n``
     - ``NOR(clr, relb)``: low while ``clr`` is high or the latch is clear.
   * - ``nbl``, ``pbl``
     - The bias of the limited gates: one unit of the timer's current each, in an NMOS and a PMOS diode
       with 0.12 pF each.

Oscillator and one-shot
-----------------------

The core's PTAT and CTAT mirrors each give one more output, one PTAT unit and two CTAT units, in the
same 1:2 ratio in which they feed R3, so their sum is ``vref / (4 R3)`` and carries the reference's
temperature behaviour rather than that of either current. An NMOS mirror (4:1:1) and a PMOS mirror
(1:2:1:1) copy it away from the core's gates. The PMOS mirror charges ``x`` with half the sum through
``sv_switch_charge``, biases the comparator's tail with a quarter, and feeds the limited gates' NMOS
bias ``nbl``; the NMOS mirror feeds their PMOS bias ``pbl``.

``sv_osc_comp`` is a PMOS pair, ``x`` against ``vref``, with an NMOS mirror load. A PMOS pair keeps its
inputs valid from 0 V. Its output ``xc`` slews at the tail current and needs 1 us to 2 us to cross, and
the old starved inverters on it drew 0.38 pC a trip at ff, 125 C. Every gate that reads a slow node is
therefore limited: one bias unit next to its output, in series with one side, bounds its crowbar
current whatever the input's slope, and the other side switches at full strength.

.. list-table::
   :header-rows: 1

   * - Part
     - Limited side
     - Reads
   * - ``sv_reader_timer``
     - pull-down, two units of ``nbl``; pull-up 0.15/10 um, because ``xc`` stops 0.2 V short of vdd
     - ``xc``
   * - ``sv_inverter_limp``
     - pull-up, one unit of ``pbl``
     - ``xd``, ``k0b``, ``kd1``
   * - ``sv_nor_limp``
     - pull-up, one unit of ``pbl``
     - ``xe`` (the one-shot's set side)
   * - ``sv_inverter_limn``
     - pull-down, one unit of ``nbl``
     - ``kd2``, and ``rtb`` in the lockout
   * - ``sv_reader_lock``
     - pull-down, two units of ``nbl``; pull-up 0.15/4 um
     - ``rt`` in the lockout

A trip sets a NOR latch whose set side is limited. Its output ``k0`` rises and falls at full strength,
clocks stage 1 and turns on the two-high discharge switch on ``x``. A chain of limited inverters with
38 fF on ``kd1`` resets the latch. Each slow edge lands only where its reader cannot draw through both
sides at that moment: ``xe`` on the limited set side, ``k0b`` rising slowly only while ``kr`` holds
``k0`` low, and ``kr`` falling slowly only while ``k0b`` is high. The pulse outlasts the discharge of
``x`` and the comparator's turn back, so one trip cannot set the latch twice.

Two arrangements were tried and dropped. With the bias unit next to the rail, the node between it
and the switch dumped its charge onto the output as the switch turned on, which ended the one-shot's
pulse before ``x`` was discharged, and the period fell from 38 us to 10 us at tt, 27 C. Biasing the
limited gates from the core's ``ncs`` and the timer's ``tn`` put each gate's switching onto those
nodes through the bias device's gate-drain capacitance, so they have their own diodes and capacitors.

.. list-table::
   :header-rows: 1

   * - Corner
     - Period (us)
     - One-shot pulse (us)
     - ``x`` left at the pulse's end (mV)
   * - ss, -40 C
     - 47.7
     - 1.60
     - 0.19
   * - ss, 125 C
     - 44.9
     - 1.06
     - 0.31
   * - tt, 27 C
     - 38.0
     - 0.95
     - 0.23
   * - ff, -40 C
     - 30.6
     - 0.72
     - 0.21
   * - ff, 125 C
     - 25.8
     - 0.34
     - 0.45

Probe of the netlist over its first two trips (``build/exp`` deck ``pulse``, with the counting decks'
options), not a bench of the configuration.

Counter, latch and output
-------------------------

Each stage is an edge-triggered D flip-flop of six NAND gates with ``d = qb`` and an asynchronous clear.
A master-slave stage of clocked inverters, clocked by the previous stage's ``q`` and ``qb``, was tried
first and miscounted whenever ``qb`` led ``q`` by more than the stage's own delay. The six-NAND stage
needs one clock phase and has no such race. Logic devices are 0.15/0.13 um NMOS and 0.15/0.3 um PMOS,
because the kit's short NMOS leaks least at 125 C (0.15/1 um leaks 8 times more than 0.15/0.13 um)
while a longer PMOS leaks less. No row of unmatched logic carries dummies.

The latch sets at count 129, not 128. The 128th trip ripples through all eight stages, and at ff,
125 C that burst together with the release drew 3.07 uA over one microsecond. One trip later only
stage 1 toggles, so the two bursts fall about 25 us apart. The count is one period longer.

At ff, 125 C the counter, latch and gates leak 0.124 uA in the released state, against the 0.5 uA
budget, and a hand sum gate by gate gives 0.124 uA as well (``make study-leakage``).

Supply current
--------------

The row takes the worst 1 us average from 10 us after vdd reaches 1.2 V. Three kinds of window
bind it at ff, 125 C, where the block's level is 2.40 uA: the start of the count, where ``ready`` and
``good`` rise and the clear lets go; each trip; and the 128th trip's ripple. Probes of the netlist over
those windows (``build/exp`` decks ``cur`` and ``last``, the latter from an operating point at count
127) read:

.. list-table::
   :header-rows: 1

   * - Window at ff, 125 C
     - Before (c75ff87)
     - Now
   * - start of the count
     - 3.87 uA
     - 2.87 uA
   * - a trip
     - 3.22 uA to 3.28 uA
     - below 2.87 uA
   * - the 128th trip (full ripple)
     - 3.07 uA, with the release in the same microsecond
     - 2.93 uA
   * - the release
     - (same window)
     - below 2.93 uA

The whole count is judged by the ``current`` bench (Results). What each change saved, in probes at
ff, 125 C: limited readers of ``xc`` and of the one-shot's chain, 0.45 pC a trip; limited lockout
readers, 0.6 pC at the start; ``rt``'s capacitor cut from 0.49 pF to 0.12 pF and ``clr``'s from 0.25
pF to 0.12 pF, 0.15 pC at the start; a minimum clear NAND, 26 nA of leakage; the release at count
129, 0.14 uA in the ripple's window. A local supply for the counter behind 0.5 MOhm and 2.46 pF took
the ripple's window to 2.86 uA, but the analog core then stalled ngspice's time step in four of eight
threshold runs (every one ran without it), so it was dropped.

Power-up and brown-out
----------------------

Reset is the state that a rising supply produces by itself. ``clr`` carries ``sv_cap_clear`` (0.12 pF)
to ``vdd``, so it rises with the supply however ``good`` starts, and it drives the output NMOS and
clears the counter and the latch. ``good`` and ``ready`` each carry 38 fF to ``vss``; ``rel`` needs
none, since ``clr`` holds the latch clear until ``good`` rises. On a 1 us power-up at ss, -40 C and
ff, 125 C ``rst_n`` stays below 30% of ``vdd`` at every instant from 0.3 V up
(``make timer-timer_ramp_power_up``).

The reference takes 15 us to 25 us after a 1 us power-up to settle: ``su`` starts the core within
about 5 us, and ``vref`` overshoots to 1.0 V to 1.1 V while the CTAT loop's 2 pF charges through
1.5 MOhm. ``good`` waits for ``vref`` to fall below ``vdiv``, at 16 us (tt, 125 C) to 26 us (ss, -40 C)
in a probe of the netlist. The ``ramp`` bench asks for ``good`` and ``ready`` 10 us after 1.2 V, so its
1 us power-up reads -1000 until the core starts faster; this is listed.

A fall of ``good`` raises ``clr`` at once, which asserts ``rst_n`` through the output NOR, clears the
latch, holds every stage cleared and stops the oscillator with ``x`` held at zero by a second
discharge switch, so each brown-out restarts the full count.

Simulation
----------

ngspice with the kit's PSP103 model cannot carry a static flip-flop through its clock edges when its
nodes have only device capacitance: the time step collapses, or the count comes out wrong, for our
stage and for the kit's own ``sg13g2_dfrbp_1``. With 10 fF and 1 TOhm from every node to ground
(``cshunt`` and ``rshunt`` in the ``[spice]`` options), about what routing adds, both count correctly.
A looser ``reltol`` (1e-3) or ``trtol`` (7) miscounts even with the shunts: the solver lands a latch
in its other state across one long step.

The counting decks (``ramp``, ``delay``, ``current``) also bound the truncation error on charges down
to 3 fC (``chgtol``). The default 10 fC is about the whole swing of a logic node here, so the solver
took long steps across slow edges and then stalled where the next edge began; with it the probes
that had stalled ran. Their cost rises by about half. The threshold bench keeps the default, which
CI can hold, and its stalled runs give no value and stay listed.

Results
-------

Each figure below is from the study named beside it, on the schematic of this netlist
(``doc/studies``).

.. list-table::
   :header-rows: 1

   * - Run
     - Figure
     - Result
   * - ``timer_current``, ff, 125 C / ff, -40 C / tt, 27 C
     - ``idd``
     - 2.94 uA / 2.34 uA / 2.42 uA, met, with release at 3.34 ms / 3.96 ms / 4.92 ms (run logs under
       ``build/studies/timer_current``). The study wrote no record, because its ss, -40 C run stalled
       the time step at 265 us.
   * - ``timer_delay_tt``, 1 us power-up, no dips
     - ``t_release``, ``t_count``
     - 4917 us and 4.90 ms, met
   * - ``timer_delay_ff``, ff, -40 C
     - ``t_count``
     - not measured: the time step stalled at 3.11 ms, during the count
   * - ``timer_ramp_power_up``, 1 us at ss, -40 C and ff, 125 C
     - ``rst_n`` below 30% of vdd from 0.3 V up; ``held_margin``
     - held at both corners; -1000, since ``good`` and ``ready`` are low 10 us after 1.2 V; the 1 us fall
       reads -699 mV and -691 mV in the same runs, with no fast path
   * - ``timer_ramp_100u``, tt, 27 C
     - ``margin_fall``
     - -37.5 mV
   * - ``timer_ramp_slow``, tt, 27 C, 10 ms
     - ``held_margin``
     - +6.6 mV, met
   * - ``timer_ramp_slow_cold``, ss, -40 C, 10 ms
     - ``held_margin``
     - not measured: the time step stalled at 9.69 ms, during the count
   * - ``release_fall``
     - ``held_margin``
     - not re-run on this netlist
   * - ``leakage``, ff, 125 C
     - counter, latch and gates; switches on ``x``
     - 0.124 uA simulated and by the hand sum, against 0.5 uA; 1.84% and 1.31% of the charge current

.. list-table::
   :header-rows: 1

   * - Bench
     - Core-seconds a run, on this machine under load
   * - ``threshold``
     - 35 to 120, nine nominal runs at once with the timer runs sharing the cores
   * - ``ramp``, 1 us and 100 us
     - a few minutes of wall time each, shared
   * - ``delay`` and ``current`` (one count), ``ramp`` at 10 ms
     - 50 to 65 minutes of wall time each with twelve to fourteen runs on eight cores, so about 2,000
       to 2,500 core-seconds; not timed on one core
