Design review findings
======================

The design review of the first plan found ten faults, R1 to R10, and a second reading of the plan found nine more, S1 to S4 and C1 to C5.
The plan in the crisp-rail architecture carries a fix for each of them, and this table tracks each finding and what covers it now.
Build steps 1 to 3 exist, and step 4 in part: the primitives, their signoff run, the supervisor's analog core with the ``threshold`` bench, and the release timer and output stage on the schematic.
The timer's benches (``ramp``, ``delay`` and ``current``) run with ``signoff sim`` from ``signoff/timer.toml``, outside CI, because a count costs several core-minutes (see the timer note).
The studies that ``make studies`` and ``make timer`` record are in ``doc/studies``.
A study that misses its bound is listed in ``signoff/pending`` under ``study:design_review``.
Where a cover does not exist yet, the last column names the build step, as numbered in the Build order section of the crisp-rail architecture, that adds it.

.. list-table::
   :header-rows: 1
   :widths: 14 26 9 25 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1. Reset released before the reference has started
     - At tt, 27 C on a 10 ms ramp the reference is not running below about 0.62 V, which leaves vdiv above vref and ``good`` high while start-up current feeds the timer.
       The window reaches about 0.71 V at ss, -40 C, and on a 10 ms power-down at tt ``good`` rose again at 0.58 V and reset stayed released down to 0.3 V.
     - blocker
     - A bias lockout, ``ready``, is high only while a copy of the core current exceeds about 80% of nominal.
       It gates ``good``, clears the counter and asserts reset, and a starved comparator reads not good.
     - The start-up study (``make study-startup``) ramps vdd from 0 to 1.0 V at 0.5 mV/us and prints vref, vdiv, ``good`` and ``ready``.
       At tt, 27 C ``good`` stays low from 0.3 V to 1.0 V, with ``ready`` low below 0.7 V where vref is still near zero.
       At ss, -40 C ``good`` reads 24 mV with vdd at 0.3 V and is lower from 0.35 V up, so the study is met at both corners.
       With the analog core alone it had read 0.2 V of 0.3 V there. The outputs of the lockout and the comparator now go through starved inverters.
       The lockout in the design is a replica of Q1's branch that starves first, not the 80% comparison of the plan.
       The ``ramp`` bench at 10 ms (up and down) and the 0.7 V dip of the ``delay`` bench exist and run from ``signoff/timer.toml``, outside CI (``make timer``).
   * - R2. Timer never reaches its trip point at 125 C
     - At ff, 125 C the charge current is about 16 nA, while one off sg13_lv_nmos discharge switch leaks 29 nA to 80 nA, depending on its size.
       The capacitor stalls between 68 mV and 160 mV and reset is not released.
     - blocker
     - Switches on a timing node are minimum size and stacked two high, with leakage at ff, 125 C below 20% of the charge current.
       The delay is counted from a current-starved oscillator.
     - The leakage study (``make study-leakage``) reads each switch on the timing node at ff, 125 C: the discharge switch leaks 0.61 nA and the charge switch 0.86 nA, against a charge current of 66 nA.
       The ``delay`` bench runs from ``signoff/timer.toml``, outside CI.
   * - R3. Threshold bench adds the release delay to the rising threshold
     - Read on rst_n, the rising threshold includes the release delay, and at 1.75 mV/us a 30 us delay adds 52 mV, putting a correct circuit at 85 mV to 102 mV against the 80 mV limit.
       With the hysteresis shorted the delay term alone (30 mV to 79 mV) passes, and the planned 75 kOhm tap gave about 33 mV rather than 50 mV.
     - blocker
     - Both thresholds are taken where ``good`` switches, with ``good`` labelled in the top cell and the tap switch driven from ``good``.
       The tap is about 105 kOhm for a 5% step.
     - The ``threshold`` bench reads both thresholds on ``good`` and meets the ``hysteresis`` rows on the schematic (52 mV to 60 mV over the corners and the samples that ran).
       The shorted-hysteresis study (``make study-hysteresis-shorted``) applies ``tests/faults/hysteresis_shorted.patch`` and reads 13.7 mV at tt, 27 C and 16.5 mV at ss, -40 C, below 20 mV.
       The tap is 4 of 72 divider units, a 4% step.
       The ``hysteresis_shorted`` fault entry comes with the layout in step 6 and does not exist yet.
   * - R4. Release delay missed on slow power-up ramps
     - The timer starts at the rising threshold (about 1.04 V) instead of at 1.2 V.
       At the fast corner, -40 C a 100 us ramp released reset only 3 us to 4.5 us after vdd reached 1.2 V, and a 10 ms ramp released it about 1.2 ms before.
     - major
     - The specification's row is read as written: it holds on every power-up ramp, and the locked row runs at 1 us, 100 us and 10 ms.
       With the lowest allowed rising threshold of 0.97 V the delay must be at least 1.93 ms at the fast corner, and it is counted by an oscillator and an 8-stage ripple counter.
     - The locked ``release_delay`` row over ``tramp`` and our own ``release_delay_mc`` and ``release_delay_count_mc``, from the ``delay`` bench, which runs from ``signoff/timer.toml`` outside CI.
       The count at ff, -40 C is 3.60 ms on a 1 us power-up, against the 1.93 ms needed.
       The ``delay_cap_open`` fault comes with the layout in step 6.
   * - R5. No branch may stack a diode or VGS on a VBE
     - At ss, wcs, -40 C a VBE of 0.72 V plus a PMOS VSG of 0.44 V needs 1.16 V, not the 0.85 V the plan stated.
       Such a branch starves at 0.9 V and vref falls to between 0.28 V and 0.48 V against a vdiv of 0.54 V, which leaves the 0.9 V step unflagged.
     - blocker
     - No diode or VGS sits on a VBE.
       In the CTAT loop Q3's collector drives an NMOS common-source stage that sets the gate of the PMOS source feeding Q3 and R2, and the PTAT mirror's diode is on the Q2 side.
     - The headroom study (``make study-headroom``) sweeps vdd from 0.8 V to 1.2 V at ss, wcs, -40 C.
       vref moves 0.41% above 0.9 V, within the 0.5% asked, but the branch currents move 0.08% to 1.7% and the comparator tail 3.1%, so the study is recorded as missed.
       Headroom at 0.9 V is in the analog core note, and no branch stacks a diode or VGS on a VBE.
       The ``response`` bench comes with the fast assertion path in step 5 and does not exist yet.
   * - R6. The 1:1 emitter fault voids its run instead of failing
     - With a 1:1 pair vref drops to about 0.33 V and vth_fall to about 0.55 V, below the end of the planned ramp at 0.85 V, and the failed measure voided the run instead of failing it.
       The primitive's validation also refuses a 3x3 placement with ratio 1, and the patched copy did not build.
     - major
     - The ``threshold`` bench sweeps down to 0.3 V and prints the bound of its sweep when nothing crosses.
       The fault patch sets a legal 1:1 placement.
     - The emitter-ratio study (``make study-emitter-ratio``) applies ``tests/faults/emitter_ratio_1to1.patch``, a legal 8:8 placement.
       The start-up leg holds the 1:1 core at 23 nA (tt, 27 C) and 6 nA (ss, -40 C), so ``good`` is low at 1.2 V and rises on the fall once the lockout's clear lets go.
       The bench used to read the next fall of ``good``, which at ss, -40 C came on the rising half at 1.021 V, inside the row.
       It now takes the fall only while vdd falls and reads vdd where ``good`` is low at the end of the hold, and the study reads 1.2 V at both corners, which fails the row.
       The trace is in the analog core note, and ``make study-startup-leg`` records the core's forced point.
       The ``emitter_ratio_1to1`` fault entry comes with the layout in step 6 and does not exist yet.
   * - R7. Schmitt crowbar current during the release delay
     - At tt, 27 C and 1.2 V a free CMOS Schmitt trigger on a 20 mV/us node averaged 2.2 uA over a 35 us delay with a 9.4 uA peak, putting the block at 4 uA to 8 uA.
       The planned ``current`` bench looked only after release.
     - major
     - The oscillator's comparator is current-starved.
       The ``current`` bench reports the worst 1 us average from 10 us after vdd reaches 1.2 V, through the count and after release, and the locked row says so.
     - The ``current`` bench (``make timer-timer_current``), which runs outside CI: 2.94 uA at ff, 125 C, 2.34 uA at ff, -40 C and 2.42 uA at tt, 27 C, met; the ss, -40 C run stalled the time step at 265 us.
       Every reader of a slow node now has one side limited by a bias unit, so its crowbar current is bounded whatever the slope. Before that the bench read 3.87 uA at ff, 125 C and a trip's window about 3.2 uA.
   * - R8. CI time budget counted on 8 cores only
     - About 570 planned runs plus fault re-runs and layout rebuilds leave about 7.8 s per run on 2 cores within 60 minutes.
       A 27-device stand-in on the 10.9 ms ramp took 4.7 s on one core at a 1 us maximum step and 50 s at 0.1 us.
     - major
     - Each deck sets its maximum step and stop time, and each bench's cost is recorded in core-seconds when it is added.
       The whole CI run must stay under 40 minutes on 8 cores.
     - A timed whole ``signoff run`` once the layout exists, also under ``taskset -c 0,1``, in build step 6. It does not exist yet.
       The timing record starts now, and the CI time of each signoff run is written down in the issue that adds a bench.
   * - R9. Area budget left out the reference resistors
     - For zero temperature coefficient R2 is about 9.5 R1, and R1 to R3 come to about 8 MOhm of rppd (about 22000 um2).
       That puts the block near 34500 um2 against the 30000 um2 stretch row.
     - minor
     - The area budget now carries the reference resistors.
       Raising the reference currents within the 3 uA budget is the lever.
     - The ``area`` stretch row, once the layout exists in build step 6.
       It does not exist yet.
   * - R10. Output polarity after an inverting Schmitt
     - A standard CMOS Schmitt trigger inverts.
       Followed by an even number of inverters it gives rst_n high (released) while the timing node is at 0 V.
     - minor
     - rst_n is driven from the release latch, whose cleared state means rst_n low.
     - The ``ramp`` bench at 1 us on the power-up at ss, -40 C and ff, 125 C (``doc/studies/timer_ramp_power_up.txt``).
   * - S1. The ramp bench starts its down-ramp before reset is released
     - With the fall started 20 us after power-up the count (at least 2 ms) has not ended, so ``rst_n`` was never released and the down half judged nothing.
       A part that failed to assert reset on a slow brown-out passed, and so did the mismatch row and the yield.
     - blocker
     - The ``ramp`` bench's fall starts from an operating point at 1.2 V with the release latch set, and reads -1000 unless ``rst_n`` is released 0.5 us into it.
       The 500-sample yield will run the full sequence, 1.2 V held until the count releases.
     - ``benches/ramp.sp``, with stand-in cases in ``tests/test_timer_benches.py`` for a fall that does not start released.
       The full sequence at tt, 27 C on the 10 ms ramp (``make study-release-fall``) releases 3.2 ms after vdd reaches 1.2 V and holds reset on the fall with +6.6 mV, and the ``ramp`` bench's 10 ms ramp from its released operating point (``make timer-timer_ramp_slow``) reads the same +6.6 mV.
   * - S2. The 1 us and 100 us down-ramps are never run
     - On the analog core alone ``good`` never fell during a 1 us fall and fell about 30 mV below the slow threshold on a 100 us fall, and the old bench hid that lag by taking the threshold on the same ramp.
     - blocker
     - The fall runs in ``{tramp}`` and is judged against the part's own threshold at 1.75 mV/us, taken by the same deck.
       A fast assertion path clears the latch on a fast fall.
     - The ``ramp`` bench measures both falls, and both miss until the fast path exists (``doc/studies/timer_ramp_power_up.txt`` and ``timer_ramp_100u.txt``).
       The fast path and the ``response`` bench come in build step 5.
   * - S3. A part that never releases reset passes
     - A missing release printed the end of the sweep, many milliseconds, which met a row that has only a minimum.
       The threshold rows read ``good``, so a lockout that held a good part in reset at -40 C passed them as well.
     - blocker
     - ``t_release`` is the least over the power-up and each dip and reads -1000 when a release or an assertion is missing.
       The ``ramp`` bench reads -1000 when ``good`` and ``ready`` are not both high at the end of the power-up, and ``release_delay_mc`` runs the count over mismatch at -40 C and 125 C.
       The ``ramp`` bench and the ``release_fall`` study also read -1000 for a part with no falling threshold (``good`` low where the threshold transient starts, or never falling in it), which has nothing to hold reset against.
       Before, the ``ramp`` bench judged such a part against 0.3 V or 1.2 V, and the study voided its run where ``good`` never fell.
     - ``benches/delay.sp`` and ``benches/ramp.sp``, with stand-in cases for a release that never comes, a dip that does not assert, and the least of three releases in two positions.
       ``benches/studies/release_fall.sp``, with stand-in cases for its hand value, the least margin on the way up and on the fall, and each -1000 branch.
       On the supervisor at tt, 27 C the power-up reads ``t_release`` 4581 us (``make timer-timer_delay_tt``). The dips have run only on the stand-in.
   * - S4. The minimum count is not checked over mismatch
     - A part 2% low rises at 1.03 V and needs 1.41 ms on the 10 ms ramp, so a count that meets the nominal row can release before 1.2 V.
       Seven stages first release after 64 periods.
     - major
     - Eight stages, and our own rows ``release_delay_mc`` and ``release_delay_count_mc`` (10 ms ramp, 40 samples at the fast corner, -40 C and 125 C).
     - The rows are in ``signoff/supervisor.toml`` and run from ``signoff/timer.toml``.
       The nominal count at ff, -40 C is 3.60 ms (``make timer-timer_delay_ff``), and the 80 mismatch runs have not been run.
   * - C1. The fast path leaves the counter at its final count
     - Released at tt, 27 C, vdd falls to 0.9 V for 2 us, too short for ``good`` to fall.
       A fast path that cleared only the latch would leave the last stage high, and the latch would set again before vdd was back at 1.2 V.
     - blocker
     - The clear from the fast path enters the same NAND as ``good``, so it clears the counter and the latch together and stops the oscillator.
       The hold until ``good``, ``ready`` and a guard time are back comes with the fast path.
     - The NAND's second input is in the schematic and tied high.
       The ``delay`` bench's two short dips come in build step 5.
   * - C2. ``ready`` is not low at the bottom of a 1 us power-up
     - On the analog core ``ready`` sat at 56% to 68% of vdd with vdd at 0.3 V on a 1 us power-up, and ``good`` reached vdd at ff, 125 C.
     - blocker
     - ``clr`` is coupled to vdd by 0.12 pF and drives the output NMOS, ``good`` and ``ready`` carry 38 fF to vss, and the latch and counter clear from ``clr``.
     - ``make timer-timer_ramp_power_up`` (``doc/studies/timer_ramp_power_up.txt``): ``rst_n`` stays below 30% of vdd at every instant from 0.3 V up at ss, -40 C and ff, 125 C.
       The bench still reads -1000 there, because the reference settles 15 us to 25 us after the power-up and ``good`` and ``ready`` are low 10 us after vdd reaches 1.2 V.
   * - C3. Waiting for release in every ramp run breaks the CI budget
     - A count in every ramp run would have cost about 56,000 core-seconds for ``reset_held_mc`` alone.
     - blocker
     - Counts run only in ``delay`` and ``current``, the ramp's fall starts from a released operating point, and each deck's maximum step follows ``{tramp}``.
     - The costs are in the timer note. A count of 129 periods costs about 2,000 to 2,500 core-seconds on the schematic, so the timer's benches run outside CI and their rows stay pending.
   * - C4. A band of falls is caught by neither path
     - With a drop of 80 mV and a 10 us average the fast path misses falls slower than about 8 mV/us, and the comparator lags about 20 mV on a 150 us fall.
     - major
     - A capacitor across the divider's top segment or a longer average, and our own rows at 150 us and 300 us.
     - Build step 5.
   * - C5. The counter's leakage at ff, 125 C
     - The analog core already draws 2.07 uA at ff, 125 C, and library-sized gates in eight flip-flops could add 0.6 uA to 0.9 uA.
     - major
     - Minimum-width logic, short NMOS and longer PMOS, within 0.5 uA at ff, 125 C.
     - ``make study-leakage`` (``doc/studies/leakage.txt``): 0.124 uA simulated and 0.124 uA by a hand sum per gate.
       The ``current`` bench through the count (``make timer-timer_current``): 2.94 uA at ff, 125 C, 2.34 uA at ff, -40 C and 2.42 uA at tt, 27 C, met; the ss, -40 C run stalled the time step at 265 us.
