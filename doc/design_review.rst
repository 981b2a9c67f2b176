Design review findings
======================

The design review of the first plan found ten faults, R1 to R10, a second reading of the plan found nine more, S1 to S4 and C1 to C5, and a third, of the single-ramp delay, found D1 to D5.
The plan in the crisp-rail architecture carries a fix for each of them, and this table tracks each finding and what covers it now.
Build steps 1 to 5 exist on the schematic: the primitives, their signoff run, the analog core, the release ramp and output stage with the ``ramp``, ``delay`` and ``current`` benches, and the fast assertion path with the ``response`` and ``ripple`` benches, all in CI.
The fast path's own findings, F1 to F6, follow the table.
The studies that ``make studies`` records are in ``doc/studies``.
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
       It gates ``good``, clears the ramp and asserts reset, and a starved comparator reads not good.
     - The start-up study (``make study-startup``) ramps vdd from 0 to 1.0 V at 0.5 mV/us and prints vref, vdiv, ``good`` and ``ready``.
       At tt, 27 C ``good`` stays low from 0.3 V to 1.0 V, with ``ready`` low below 0.7 V where vref is still near zero.
       At ss, -40 C ``good`` reads 24 mV with vdd at 0.3 V and is lower from 0.35 V up, so the study is met at both corners.
       With the analog core alone it had read 0.2 V of 0.3 V there. The outputs of the lockout and the comparator now go through starved inverters.
       The lockout in the design is a replica of Q1's branch that starves first, not the 80% comparison of the plan.
       The ``ramp`` bench at 10 ms, up and down, meets ``reset_held`` at every corner and sample that ran, 5.2 mV to 9.0 mV, and the ``delay`` bench's 0.7 V dips assert and release after the rail returns (the CI run of the lean netlist); in the CI run of 97eb095 one of its 169 runs stalled (sample 2 at ss, -40 C).
   * - R2. Timer never reaches its trip point at 125 C
     - At ff, 125 C the charge current is about 16 nA, while one off sg13_lv_nmos discharge switch leaks 29 nA to 80 nA, depending on its size.
       The capacitor stalls between 68 mV and 160 mV and reset is not released.
     - blocker
     - The switch on the timing node is one thick-oxide sg13_hv_nmos, and every node of the 2 nA path leaks less than 20% of the charge current at ff, 125 C.
       The delay is one ramp of about 2 nA on 11.8 pF (see D3).
     - The leakage study (``make study-leakage``, ``doc/studies/leakage.txt``) holds ``x`` at 0.6 V and 0.3 V at ff, 125 C: the switch draws 42 pA and 35 pA, and the worst node leaks 2.8% of the 2.22 nA charge current, with the operating point and a hand sum per device in agreement.
       ``release_delay`` at ff, 125 C reads ``t_delay`` 2.9 ms.
   * - R3. Threshold bench adds the release delay to the rising threshold
     - Read on rst_n, the rising threshold includes the release delay, and at 1.75 mV/us a 30 us delay adds 52 mV, putting a correct circuit at 85 mV to 102 mV against the 80 mV limit.
       With the hysteresis shorted the delay term alone (30 mV to 79 mV) passes, and the planned 75 kOhm tap gave about 33 mV rather than 50 mV.
     - blocker
     - Both thresholds are taken where ``good`` switches, with ``good`` labelled in the top cell and the tap switch driven from ``good``.
       The tap is about 105 kOhm for a 5% step.
     - The ``threshold`` bench reads both thresholds on ``good`` and meets the ``hysteresis`` rows on the schematic (52.2 mV to 60.1 mV over the corners and all 160 samples).
       Both are read on 1.75 mV/us ramps, so each figure includes the comparator's lag on each edge, and the static hysteresis is lower, about the divider's 3.6% step.
       The shorted-hysteresis study (``make study-hysteresis-shorted``) applies ``tests/faults/hysteresis_shorted.patch`` and reads 13.7 mV at tt, 27 C and 16.5 mV at ss, -40 C, below 20 mV.
       The tap is 4 of 72 divider units, a 4% step.
       The ``hysteresis_shorted`` fault entry in ``signoff/supervisor.toml`` applies the same patch and must fail ``spec:hysteresis``.
   * - R4. Release delay missed on slow power-up ramps
     - The timer starts at the rising threshold (about 1.04 V) instead of at 1.2 V.
       At the fast corner, -40 C a 100 us ramp released reset only 3 us to 4.5 us after vdd reached 1.2 V, and a 10 ms ramp released it about 1.2 ms before.
     - major
     - The specification's row is read as written: it holds on every power-up ramp, and the locked row runs at 1 us, 100 us and 10 ms.
       With the lowest allowed rising threshold of 0.97 V the delay must be at least 1.93 ms at the fast corner, held to 2.0 ms for the comparator's lag (D4), and it is timed from ``good`` rising by one slow ramp.
     - The locked ``release_delay`` row over ``tramp``, and our own ``release_delay_mc`` and ``release_delay_timed_mc`` on the 10 ms ramp, all in CI.
       ``t_delay`` is 2.76 ms at ff, 27 C, the shortest nominal point, and at least 2.81 ms over the fast corner's samples (the CI run of the lean netlist).
       The ``delay_cap_open`` fault disconnects the ramp capacitor and must fail ``spec:release_delay``.
       Since the fast path, two of the row's own runs stall at a release, so the fault cannot be judged and stays in ``signoff/pending``.
   * - R5. No branch may stack a diode or VGS on a VBE
     - At ss, wcs, -40 C a VBE of 0.72 V plus a PMOS VSG of 0.44 V needs 1.16 V, not the 0.85 V the plan stated.
       Such a branch starves at 0.9 V and vref falls to between 0.28 V and 0.48 V against a vdiv of 0.54 V, which leaves the 0.9 V step unflagged.
     - blocker
     - No diode or VGS sits on a VBE.
       In the CTAT loop Q3's collector drives an NMOS common-source stage that sets the gate of the PMOS source feeding Q3 and R2, and the PTAT mirror's diode is on the Q2 side.
     - The headroom study (``make study-headroom``) sweeps vdd from 0.8 V to 1.2 V at ss, wcs, -40 C.
       vref moves 0.41% above 0.9 V, within the 0.5% asked, but the branch currents move 0.08% to 1.7% and the comparator tail 3.1%, so the study is recorded as missed.
       Headroom at 0.9 V is in the analog core note, and no branch stacks a diode or VGS on a VBE.
       The ``response`` bench's 0.9 V step is flagged by the fast path in 0.013 us to 0.018 us and reset stays asserted through the 100 us hold at every corner (the CI run of 607ee6c).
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
       The ``emitter_ratio_1to1`` fault entry in ``signoff/supervisor.toml`` applies the same patch and must fail ``spec:threshold_fall``.
       In the CI run of 607ee6c it fails all nine points, 1.1 V (``good`` low where the fall starts) or 0.3 V (``good`` never falls). With ``vref`` held at 0.6 V while the operating point was found, the 1:1 core, which sits at 0.07 V, had stalled the first time step at tt, -40 C, so the threshold deck now only starts the solver there.
   * - R7. Schmitt crowbar current during the release delay
     - At tt, 27 C and 1.2 V a free CMOS Schmitt trigger on a 20 mV/us node averaged 2.2 uA over a 35 us delay with a 9.4 uA peak, putting the block at 4 uA to 8 uA.
       The planned ``current`` bench looked only after release.
     - major
     - The ramp's comparator is current-starved, and every gate that reads a slow node has a bias-limited side.
       The ``current`` bench reports the worst 1 us average from 10 us after vdd reaches 1.2 V, through the delay and after release, and the locked row says so.
     - ``supply_current`` is met at all nine points, 2.00 uA to 2.48 uA (the CI run of the lean netlist).
       A reader with a long PMOS pull-up stopped at 0.47 V at ff, 125 C on the ramp comparator's 0.65 V output, and the gates behind it drew up to 7.6 uA over 1 us at release in a probe; the reader now has a current source each way and the set NOR a limited pull-up.
   * - R8. CI time budget counted on 8 cores only
     - About 570 planned runs plus fault re-runs and layout rebuilds leave about 7.8 s per run on 2 cores within 60 minutes.
       A 27-device stand-in on the 10.9 ms ramp took 4.7 s on one core at a 1 us maximum step and 50 s at 0.1 us.
     - major
     - Each deck sets its maximum step and stop time, and each bench's cost is recorded in core-seconds when it is added.
       The whole CI run must stay under 40 minutes on 8 cores.
     - Every bench runs in CI, and each bench's cost is in the release ramp note.
       The CI run of the ramp's netlist took 4819 s of wall time on 8 cores and 31,411 core-seconds of user time, of which the supervisor's spec check took 3661 s and its faults 1037 s, against 20 minutes.
       The CI run of the lean netlist took 2303 s and 15,508 core-seconds of user time, of which the spec check took 1833 s and the faults 330 s; the 10 ms ramps at 5 us steps are most of what is left.
       The CI run of 97eb095, with the shorter steps that the PSP103 stacks need, took 2898 s and 19,553 core-seconds of user time, of which the spec check took 2352 s and the faults 439 s; the 10 ms ramps take 9,600 core-seconds of it.
       The CI run of 607ee6c, with the fast path, took 2388 s and 15,899 core-seconds of user time, of which the spec check took 1871 s and the faults 374 s; the 10 ms ramps take 6,050 core-seconds of it.
       A timed run under ``taskset -c 0,1`` has not been made.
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
     - The ``ramp`` bench's power-up half at every corner and sample (the CI run of the lean netlist): ``rst_n`` stays below 30% of vdd from 0.3 V up to 50 us after 1.2 V.
   * - S1. The ramp bench starts its down-ramp before reset is released
     - With the fall started 20 us after power-up the count (at least 2 ms) has not ended, so ``rst_n`` was never released and the down half judged nothing.
       A part that failed to assert reset on a slow brown-out passed, and so did the mismatch row and the yield.
     - blocker
     - The ``ramp`` bench's fall starts from an operating point at 1.2 V with the release latch set, and reads -1000 unless ``rst_n`` is released 0.5 us into it.
       The 500-sample yield will run the full sequence, 1.2 V held until the ramp releases.
     - ``benches/ramp.sp``, with stand-in cases in ``tests/test_timer_benches.py`` for a fall that does not start released.
       The full sequence (``make study-release-fall``, tt, 27 C, 10 ms up, held until release at 12.39 ms, 10 ms down) holds reset with 8.60 mV to spare on the lean netlist (its record).
   * - S2. The 1 us and 100 us down-ramps are never run
     - On the analog core alone ``good`` never fell during a 1 us fall and fell about 30 mV below the slow threshold on a 100 us fall, and the old bench hid that lag by taking the threshold on the same ramp.
     - blocker
     - The fall runs in ``{tramp}`` and is judged against the part's own threshold at 1.75 mV/us, taken by the same deck.
       A fast assertion path clears the latch on a fast fall.
     - The ``ramp`` bench measures both falls at every corner, and the 1 us falls over the samples too.
       With the fast path every run that ended on the schematic holds reset: least 55.6 mV on 1 us (30.8 mV over the samples) and 95.9 mV on 100 us (the CI run of 607ee6c).
       With the parts' extracted parasitics reset is asserted below the falling threshold on 1 us falls at ss, 125 C, at the nominal corner and in most samples, so the row fails there (F6).
       On the lean netlist, before the path, both missed: -727 mV to -674 mV on 1 us and -65.8 mV to -38.2 mV on 100 us.
   * - S3. A part that never releases reset passes
     - A missing release printed the end of the sweep, many milliseconds, which met a row that has only a minimum.
       The threshold rows read ``good``, so a lockout that held a good part in reset at -40 C passed them as well.
     - blocker
     - ``t_release`` is the least over the power-up and each dip and reads -1000 when a release or an assertion is missing.
       The ``ramp`` bench reads -1000 when ``good`` and ``ready`` are not both high at the end of the power-up, and ``release_delay_mc`` runs the delay over mismatch at -40 C and 125 C.
       The ``ramp`` bench and the ``release_fall`` study also read -1000 for a part with no falling threshold (``good`` low where the threshold transient starts, or never falling in it), which has nothing to hold reset against.
       Before, the ``ramp`` bench judged such a part against 0.3 V or 1.2 V, and the study voided its run where ``good`` never fell.
     - ``benches/delay.sp`` and ``benches/ramp.sp``, with stand-in cases for a release that never comes, a dip that does not assert, and the least of three releases in two positions.
       ``benches/studies/release_fall.sp``, with stand-in cases for its hand value, the least margin on the way up and on the fall, and each -1000 branch.
       On the supervisor every run released reset after each assertion (the CI run of 97eb095).
   * - S4. The minimum count is not checked over mismatch
     - A part 2% low rises at 1.03 V and needs 1.41 ms on the 10 ms ramp, so a count that meets the nominal row can release before 1.2 V.
       Seven stages first release after 64 periods.
     - major
     - A timed ramp instead of a count, and our own rows ``release_delay_mc`` and ``release_delay_timed_mc`` (10 ms ramp, 40 samples at the fast corner, -40 C and 125 C, ``t_delay`` at least 2.0 ms).
     - Both rows run in CI and every sample gives a value: ``t_delay`` is 2.81 ms to 3.09 ms over the samples, and ``t_release`` at least 1383 us (the CI run of 97eb095).
   * - C1. The fast path leaves the counter at its final count
     - Released at tt, 27 C, vdd falls to 0.9 V for 2 us, too short for ``good`` to fall.
       A fast path that cleared only the latch would leave the last stage high, and the latch would set again before vdd was back at 1.2 V.
     - blocker
     - The fast path's clear will enter the guard beside ``good``, so it clears the latch and empties ``x`` together, and holds until ``good``, ``ready`` and a guard of at least 10 us are back (D1).
     - The guard exists (``hold``, ``clr``).
       The ``delay`` bench's fourth dip (``dips = 1``) takes vdd to 0.9 V for 2 us with 1 us edges, and reset must assert within it and release a full delay after the rail returns.
       On the stand-in it asserts and releases 2 ms after ``good`` rises again, and a stand-in whose assertion sees vdd through 10 us misses it and reads -1000.
       On the supervisor it asserts at every point that ran and releases at least 2767 us after the rail returns (the CI run of 607ee6c).
   * - C2. ``ready`` is not low at the bottom of a 1 us power-up
     - On the analog core ``ready`` sat at 56% to 68% of vdd with vdd at 0.3 V on a 1 us power-up, and ``good`` reached vdd at ff, 125 C.
     - blocker
     - ``hold`` is coupled to vdd by 1.97 pF and ``clr`` by 0.12 pF, ``clr`` drives the output NMOS, ``good``, ``ready`` and ``holdb`` carry 38 fF to vss, and the latch clears from ``clr``.
     - The ``ramp`` bench's power-up half at every corner and sample reads 1000 (held throughout) and ends 50 us after 1.2 V with ``good`` and ``ready`` high (the CI run of the lean netlist).
   * - C3. Waiting for release in every ramp run breaks the CI budget
     - A count in every ramp run would have cost about 56,000 core-seconds for ``reset_held_mc`` alone.
     - blocker
     - Delays run only in ``delay`` and ``current``, the ramp's fall starts from a released operating point, and the delay is one ramp, which makes one logic transition.
     - Every bench runs in CI; each bench's cost is in the release ramp note.
   * - C4. A band of falls is caught by neither path
     - With a drop of 80 mV and a 10 us average the fast path misses falls slower than about 8 mV/us, and the comparator lags about 20 mV on a 150 us fall.
     - major
     - A longer average, and our own rows at 150 us and 300 us.
       ``h`` follows a fall at a few nA on 11.8 pF, so the slow detector holds reset on falls from the fast detector's range to a few hundred us, and beyond that the comparator alone holds it, with 2.10 mV to spare at 1 ms.
     - The fall-time study (``make study-fall-time``) runs the ``ramp`` bench on falls of 1 us, 3 us, 10 us, 30 us, 100 us, 150 us, 300 us, 1 ms, 3 ms and 10 ms at tt, 27 C and ss, -40 C, and is met where ``held_margin`` is at least 0 mV on every fall.
       It is met on every fall at both corners, least 2.10 mV on the 1 ms fall at tt, 27 C and 2.64 mV there at ss, -40 C, where neither detector fires (its record, on the netlist of 607ee6c).
       ``reset_held_band`` holds 44.8 mV or more at every corner and ``reset_held_band_mc`` 83.5 mV or more over the samples that ran (the CI run of 607ee6c).
   * - C5. The counter's leakage at ff, 125 C
     - The analog core already draws 2.07 uA at ff, 125 C, and library-sized gates in eight flip-flops could add 0.6 uA to 0.9 uA.
     - major
     - The counter is gone. Minimum-width logic, short NMOS and longer PMOS, and bias-limited readers.
     - ``supply_current`` at ff, 125 C reads 2.48 uA (the CI run of the lean netlist).
   * - D1. The thick-oxide switch cannot empty the ramp capacitor on a dip to 0.7 V
     - At ss, -40 C with 0.7 V on its gate the switch leaves 12 pF well above vref after 100 us, so a clear that ended when ``good`` rose would release reset a few microseconds after the rail returned.
     - blocker
     - ``clr`` holds until ``good`` and ``ready`` have been high for a guard on the restored rail (20.5 us at ff, 125 C to 54.4 us at ss, -40 C in a probe), and the latch's set input is blocked while ``clr`` is high.
     - Our own row ``release_delay_dips``: dips to 0.7 V of 20 us, 100 us and 300 us at tt and ss, -40 C and 27 C, each released 3.7 ms or more after the rail returns (the CI run of the lean netlist).
   * - D2. No primitive places a thick-oxide device
     - ``MosRow`` accepted only the two thin-oxide devices.
     - blocker
     - ``MosRow`` places sg13_hv_nmos through the kit's nmosHV PCell, with its own W and L limits, a ThickGateOx cover and no thin-oxide unit in the same row.
     - ``mos_row_hv_switch``, ``mos_row_hv_stack`` and ``mos_row_hv_wide`` in ``signoff/primitives.toml``, and tests that refuse an hv length of 0.445 um, a width of 0.295 um, a mixed row and the kit device ``nokit``.
   * - D3. The fast-corner delay budget rested on the counted timer's leakage
     - One off minimum sg13_lv_nmos on the 2 nA path leaks about 1.5 nA at ff, 125 C and would cut the delay to about half.
     - major
     - No thin-oxide switch on the path. The copy is a stack of the core's own PMOS units, so no diode of ours sets it; a first copy through an NMOS diode put ff, 125 C at 0.58 of tt, because that diode sat below four thermal voltages.
     - ``make study-leakage``: 2.8% at the worst node at ff, 125 C. ``t_delay`` at the fast corner is 0.75 to 0.80 of tt over temperature.
   * - D4. The 1.93 ms minimum ignores the comparator's lag
     - A part at the lowest rising threshold sets ``good`` near 0.965 V on a 10 ms ramp and needs about 1.97 ms.
     - major
     - ``t_delay`` is held to at least 2.0 ms, and the ``delay`` bench prints ``vdd_good`` beside it.
     - ``release_delay_timed_mc``: at least 2.81 ms; ``vdd_good`` 1.016 V to 1.069 V over those samples (the CI run of the lean netlist).
   * - D5. The delay bench fails a part that is inside its specification
     - A dip to 1.1 V is above every threshold; where nothing asserts on it, the bench read -1000 for a missing release.
     - major
     - A dip above 1.0 V is scored only where it asserts reset.
     - The ``delay`` bench's 1.1 V dip, and stand-in cases in ``tests/test_timer_benches.py``: not asserting (not scored, ``t_release`` from the other dips) and asserting (scored).

Fast assertion path
-------------------

The fast assertion path of build step 5 changed the architecture, so its own failing cases are
listed here. F1 to F5 were worked through on probe decks while the path was designed, and the last
column gives the run that covers each now. The path itself is described in the fast path note.

.. list-table::
   :header-rows: 1
   :widths: 14 30 28 28

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - F1. A 1 us fall at ss, -40 C outruns a slow detector
     - A single detector whose held node can follow a fall of 2 mV/us carries only a few nA near its threshold, and set its output 60 ns to 100 ns late on a 1 us fall.
       With tens of nA there it fired in time, but drained its held node as fast as a 4 mV/us fall, so the node followed the rail and nothing fired.
     - Two detectors.
       The fast one holds ``hf``, which follows the rail down quickly and up slowly, and its output ``f`` pulls ``rst_n`` low directly as well as through the guard.
       The slow one holds ``h`` on 11.8 pF and covers the falls that ``hf`` follows.
     - ``reset_held`` and ``reset_held_mc`` on the 1 us falls, least 55.6 mV over the corners and 30.8 mV over the samples on the schematic (the CI run of 607ee6c).
       With the parts' extracted parasitics both fail on 1 us falls at ss, 125 C (F6).
       ``response_time``, 0.013 us to 0.018 us against 2 us.
       The fall-time study (``make study-fall-time``) is met on every fall from 1 us to 10 ms at tt, 27 C and ss, -40 C, least 2.10 mV on the 1 ms fall at tt, 27 C.
   * - F2. A shallow 0.1 us dip
     - The delay bench's dip to 1.1 V falls 100 mV in 0.1 us, as steep as a fast fall, but stays above every threshold.
       A detector that fires on slope alone asserts on every such dip, and one with a static threshold of a few mV fires on noise.
     - Both detectors fire on a drop below a held node, never on slope alone, so noise and slow wander do not trip them.
       The 1.1 V dip with 0.1 us edges is deep and fast enough to leave ``hf`` behind, so it does assert, and it then costs the full release delay, which the delay bench scores (D5).
       With 1 us edges, at tt and ss, 125 C, it trips the path only part way with the parts' extracted parasitics and gets no release delay (F6).
     - The delay bench's 1.1 V dip at every point of ``release_delay``, where the fast detector asserts reset at every point that ran and each release comes at least 2731 us after the rail returns (the CI run of 607ee6c).
       The fast-threshold study (``make study-fast-threshold``) reads the slow detector's static threshold at DC, 70 mV to 112 mV below the rail at rest over five corners against a bound of 20 mV, and 86.7 mV at tt, 27 C against 70 mV by hand (24 mV of offset and ``n VT ln 4`` with n of 1.3).
   * - F3. The 100 kHz ripple
     - A 100 mV peak-to-peak triangle at 100 kHz falls at 20 mV/us for 5 us, too fast for ``h``, which stays near the average, and its troughs lie 50 mV below it, beyond the slow detector's static threshold.
     - ``hf`` follows a fall of 20 mV/us, so the fast detector sees no drop.
       The slow detector needs a dip of 70 mV or more from the rail at rest, more than the 50 mV troughs.
     - The ``ripple`` bench, stretch row ``ripple_immunity``, no trip at 100 kHz or 10 MHz at any corner, and one at 1 MHz at ff (each temperature) and at tt, 125 C, where a rerun at ff, 27 C shows the fast detector firing on the first edge of 0.2 V/us (the CI run of 607ee6c).
   * - F4. Power-up
     - ``h`` and ``hf`` start at 0 V with the rail, and an operating point may leave them there.
       A bench that started from such a point at 1.1 V (one sample at ff, -40 C) had ``h`` near 0 V, so the slow detector could not fire, and the fast-threshold study's operating point left ``h`` near 0 V at tt, 27 C and ss, -40 C.
     - On a power-up both detectors see ``vdd`` above their held nodes and stay off, and reset is held by ``good``, ``ready`` and the release delay.
       Every deck that starts released holds ``h`` and ``hf`` at the rail while its operating point is found, and the fast-threshold study then lets ``h`` settle for 2 ms.
     - The ``ramp`` bench's power-up half at every corner and sample, held throughout in every run that ended, and the ``delay`` bench's power-up, which releases at least 1376 us after the rail reaches 1.2 V.
   * - F5. The slow detector fires above the threshold window on a slow sag
     - On the threshold bench's fall of 1.75 mV/us, ``h`` follows at about 1 mV/us at ss, -40 C (sample 3, in a probe).
       In samples 16 and 24 the slow detector started to fire at 1.065 V and 1.035 V, above the 1.05 V top of the window, and both runs stalled as ``g`` crept up.
     - None yet.
       Two probes were not kept.
       A sink on ``hb`` of twice the current let all 40 threshold samples at ss, -40 C run, but lost the 300 us fall at ff, 125 C by 8.7 mV (the probes read only the margins).
       The slow detector's four-high stacks drawn as single devices, with the sink single or two-high, lost the same fall by 7.8 mV to 8.3 mV.
       A slow detector that ignores the 1.75 mV/us sag at the slow corner and still catches the 4 mV/us fall at the fast one needs a follow rate of ``h`` that varies less than 4 to 1.75 over the corners.
     - No row, since the threshold rows read ``good``.
       The two stalled runs are in ``signoff/pending`` under the threshold and hysteresis rows (the CI run of 607ee6c).
   * - F6. Extracted parasitics delay the fast path
     - At ss, 125 C, 1 us falls assert reset late and a 1 us dip to 1.10 V releases it before the rail returns.
     - None yet.
     - No bench yet; ``reset_held*`` and ``release_delay*`` pending.
