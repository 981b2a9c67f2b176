Release timer and output stage
==============================

Reset is released a counted delay after ``good`` rises, and asserted again at once when ``good``
falls. A relaxation oscillator clocks an 8-stage ripple counter, the last stage sets a release latch,
and ``rst_n`` comes from the latch through a NOR whose other input is the clear. Every device is a
library primitive from ``crisp_rail/supervisor/parts.py``, and the schematic of record is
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
     - The oscillator's output, high for each trip. It clocks stage 1.
   * - ``q1`` to ``q8``
     - The counter. Stage k toggles when stage k-1 falls, so ``q8`` first rises on the 128th trip.
   * - ``rel``
     - The release latch, set by ``q8`` and cleared by ``clr``.
   * - ``rst_n``
     - ``NOR(clr, relb)``: low while ``clr`` is high or the latch is clear.

Oscillator
----------

The core's PTAT and CTAT mirrors each give one more output, one PTAT unit and two CTAT units, in the
same 1:2 ratio in which they feed R3, so their sum is ``vref / (4 R3)`` and carries the reference's
temperature behaviour rather than that of either current. This sum is copied by an NMOS mirror at half
scale and then by a PMOS mirror, so that the swing of ``x`` and of the comparator's tail never reaches
the core's mirror gates. The PMOS mirror charges ``x`` through ``sv_switch_charge`` and biases the
comparator's tail at half that current.

``sv_osc_comp`` is a PMOS pair, ``x`` against ``vref``, with an NMOS mirror load. A PMOS pair keeps its
inputs valid from 0 V. Its output slews at the tail current, so two starved inverters (0.15/4 um)
sharpen it before any minimum gate reads it. A trip sets a NOR latch, ``k0``, which turns on the
two-high minimum discharge switch through ``dis`` and clocks stage 1. Three starved inverters and
``sv_cap_delay`` (123 fF) reset the latch about 80 ns later, which is about five time constants of the
discharge, so ``x`` starts each period within about 10 mV of ground. A first version ended the
discharge when the comparator turned back. Its pulse was one comparator delay long, ``x`` stopped
near 0.1 V, and the logic after the comparator sat at mid-rail for several hundred nanoseconds, which
drew up to 45 uA. The charge current is a fixed fraction of ``vref / R3`` and the trip is at
``vref``, so the period follows ``R3 C`` and not ``vref``. At ff, 125 C it is 24 us (a probe of the
netlist over five trips).

The charge current is 66 nA at ff, 125 C (``doc/studies/leakage.txt``), and each switch on ``x`` leaks
under 1.4% of it there, against the 20% allowed.

Counter and latch
-----------------

Each stage is an edge-triggered D flip-flop of six NAND gates with ``d = qb`` and an asynchronous clear.
A master-slave stage of clocked inverters, clocked by the previous stage's ``q`` and ``qb``, was tried
first and miscounted whenever ``qb`` led ``q`` by more than the stage's own delay. The six-NAND stage
needs one clock phase and has no such race. Logic devices are 0.15/0.13 um NMOS and 0.15/0.3 um PMOS,
because the kit's short NMOS leaks least at 125 C (0.15/1 um leaks 8 times more than 0.15/0.13 um)
while a longer PMOS leaks less. The logic rows carry no dummies, since nothing in them is matched.

At ff, 125 C the counter, latch and gates leak 0.169 uA in the released state, against the 0.5 uA
budget, and a hand sum gate by gate gives 0.157 uA (``make study-leakage``). The largest single items
are the full-size clear NAND (28 nA) and the starved inverters, whose long NMOS leaks 8.2 nA each at
that corner, four times a 0.15/0.13 um NMOS.

Power-up and brown-out
----------------------

Reset is the state that a rising supply produces by itself. ``clr`` carries ``sv_cap_clear`` (0.25 pF)
to ``vdd``, so it rises with the supply however ``good`` starts, and it drives the output NMOS and
clears the counter and the latch. ``good``, ``ready`` and ``rel`` each carry 38 fF to ``vss``. On a 1 us
power-up at ss, -40 C and ff, 125 C ``rst_n`` stays below 30% of ``vdd`` at every instant from 0.3 V up
(``make timer-timer_ramp_power_up``).

A fall of ``good`` raises ``clr`` at once, which asserts ``rst_n`` through the output NOR, clears the
latch, holds every stage cleared and stops the oscillator with ``x`` discharged, so each brown-out
restarts the full count.

Simulation
----------

ngspice with the kit's PSP103 model cannot carry a static flip-flop through its clock edges when its
nodes have only device capacitance. The time step collapses, or the count comes out wrong, at four of
five corners, both for our stage and for the kit's own ``sg13g2_dfrbp_1``. With 10 fF and 1 TOhm from
every node to ground (``cshunt`` and ``rshunt`` in the ``[spice]`` options), about what routing adds,
both count correctly at all five corners. The same options move the analog core's threshold by less
than 0.1 mV at tt, 27 C. The time step can still stall where a fast edge follows a long step, so
the decks start with a 10 ns step, the counting decks cap the step at 1 us and the ramp deck at
0.5 us. The threshold bench cuts its 1 us power-up into 50 ns pieces. Before that 11 of the 169
threshold runs of a signoff run stalled, 10 of them among the 40 samples at ss, -40 C, most near
0.3 V on the power-up. With it 7 of those 40 samples still stall where ``good`` switches or the
oscillator trips. Capping the step at 0.25 us brought that to 3 of 169 over a whole signoff run,
but the run then cost 18,600 core-seconds, more than CI can hold, so the threshold bench keeps a
0.5 us step and the stalled samples give no value. The ramp deck's released operating point also holds ``vref`` at 0.6 V while it is found:
without it the solver has landed the bias loops at ss, -40 C on a slow point (``vref`` at 0.93 V,
``ready`` low) that a transient from it leaves within about 50 us, so this is not a second stable
state of the circuit.

The timer makes the schematic slower to simulate. Each time step now evaluates about twice as many
devices, and each oscillator period has two bursts of fast edges that the solver resolves in steps
of tens of picoseconds, so a period costs about 10 s of one core and a count of 128 periods more than
20 minutes. The threshold bench took 15.5 s a run on the analog core alone and takes about 70 s now.
The ``ramp``, ``delay`` and ``current`` benches therefore run from ``signoff/timer.toml`` with
``signoff sim`` (``make timer``), not in CI, and their rows stay in ``signoff/pending``.

Results
-------

Each figure below is from the study named beside it, on the schematic (``doc/studies``).

.. list-table::
   :header-rows: 1

   * - Run
     - Figure
     - Result
   * - ``timer_ramp_power_up``, 1 us power-up at ss, -40 C and ff, 125 C
     - ``rst_n`` below 30% of vdd at every instant from 0.3 V up
     - held at both corners, but ``held_margin`` reads -1000 because ``ready`` is still low 10 us after vdd reaches 1.2 V
   * - same runs, 1 us fall
     - ``margin_fall``
     - -695 mV at ss, -40 C and -692 mV at ff, 125 C, with no fast path
   * - ``timer_ramp_100u``, tt, 27 C
     - ``margin_fall`` on the 100 us fall
     - -37 mV
   * - ``timer_ramp_slow``, tt, 27 C, 10 ms
     - ``held_margin``
     - +6.6 mV, met
   * - ``timer_ramp_slow_cold``, ss, -40 C, 10 ms
     - ``held_margin``
     - not measured: the time step stalled at 9.71 ms, while the count ran, with a 0.5 us step
   * - ``timer_current``, ff, 125 C
     - ``idd``
     - 3.87 uA, missed (release at 3.09 ms)
   * - ``timer_delay_tt`` and ``timer_delay_ff``, 1 us power-up, no dips
     - ``t_release``, ``t_count``
     - ``t_release`` 4581 us and ``t_count`` 4.56 ms at tt, 27 C, ``t_release`` 3625 us and ``t_count`` 3.60 ms at ff, -40 C, both met
   * - ``release_fall``, tt, 27 C, 10 ms, held at 1.2 V until release
     - ``held_margin``
     - +6.6 mV, met, with release at 13.2 ms, 3.2 ms after vdd reached 1.2 V
   * - ``leakage``, ff, 125 C
     - counter, latch and gates
     - 0.169 uA simulated, 0.157 uA by hand, against 0.5 uA

The worst 1 us window is the one that holds the start of the count, where ``good`` rises and the
counter's clear lets go. In a short probe of the same netlist at ff, 125 C, fixed 1 us windows read
3.7 uA there and 3.0 uA to 3.3 uA over each oscillator trip, against 2.43 uA between them. The 10 fF node capacitance that the simulator needs slows the edges of minimum
gates, so the crowbar current is larger than with real wiring. With 5 fF the same windows read
3.5 uA and 3.0 uA, and with 20 fF 3.9 uA and 3.5 uA, so the row is missed at ff, 125 C by about
0.5 uA on the schematic.

.. list-table::
   :header-rows: 1

   * - Bench
     - Core-seconds a run, on this machine under load
   * - ``threshold``
     - 73 on average with a 0.5 us step and 110 with 0.25 us, in two whole signoff runs
   * - ``ramp``, 1 us and 100 us
     - about 100
   * - ``ramp``, 10 ms (part of a count during the power-up)
     - about 1300
   * - ``delay`` (one count, no dips) and ``current``
     - about 1600 (current at ff, 125 C) and 1730 (delay at ff, -40 C)
   * - ``release_fall``
     - +6.6 mV, met, with release at 13.2 ms, 3.2 ms after vdd reached 1.2 VCOST
   * - ``leakage``
     - about 60
