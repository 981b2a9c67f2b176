Design review findings
======================

The design review of the first plan found ten faults, R1 to R10, and the plan in the crisp-rail architecture now carries a fix for each of them.
This table tracks each finding and what covers it now.
Build steps 1 to 3 exist at present: the primitives, their signoff run, and the supervisor's analog core on the schematic with the ``threshold`` bench and the studies that ``make studies`` records in ``doc/studies``.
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
       At ss, -40 C ``good`` reads 0.2 V of 0.3 V at the very start and is low from 0.35 V up, so the study is recorded as missed at 0.3 V.
       The lockout in the design is a replica of Q1's branch that starves first, not the 80% comparison of the plan.
       The ``ramp`` bench at 10 ms (up and down) and the 0.7 V dip of the ``delay`` bench come in step 4 and do not exist yet.
   * - R2. Timer never reaches its trip point at 125 C
     - At ff, 125 C the charge current is about 16 nA, while one off sg13_lv_nmos discharge switch leaks 29 nA to 80 nA, depending on its size.
       The capacitor stalls between 68 mV and 160 mV and reset is not released.
     - blocker
     - Switches on a timing node are minimum size and stacked two high, with leakage at ff, 125 C below 20% of the charge current.
       The delay is counted from a current-starved oscillator.
     - The ``delay`` bench at ff and tt, 125 C, and an operating point of the timing node with the oscillator held.
       Neither exists yet. Both come with the delay counter in build step 4.
   * - R3. Threshold bench adds the release delay to the rising threshold
     - Read on rst_n, the rising threshold includes the release delay, and at 1.75 mV/us a 30 us delay adds 52 mV, putting a correct circuit at 85 mV to 102 mV against the 80 mV limit.
       With the hysteresis shorted the delay term alone (30 mV to 79 mV) passes, and the planned 75 kOhm tap gave about 33 mV rather than 50 mV.
     - blocker
     - Both thresholds are taken where ``good`` switches, with ``good`` labelled in the top cell and the tap switch driven from ``good``.
       The tap is about 105 kOhm for a 5% step.
     - The ``threshold`` bench reads both thresholds on ``good`` and meets the ``hysteresis`` rows on the schematic (50 mV to 55 mV over corners and samples).
       The shorted-hysteresis study (``make study-hysteresis-shorted``) applies ``tests/faults/hysteresis_shorted.patch`` and reads 10.1 mV at tt, 27 C and 12.1 mV at ss, -40 C, below 20 mV.
       The tap is 4 of 72 divider units, a 4% step.
       The ``hysteresis_shorted`` fault entry comes with the layout in step 6 and does not exist yet.
   * - R4. Release delay missed on slow power-up ramps
     - The timer starts at the rising threshold (about 1.04 V) instead of at 1.2 V.
       At the fast corner, -40 C a 100 us ramp released reset only 3 us to 4.5 us after vdd reached 1.2 V, and a 10 ms ramp released it about 1.2 ms before.
     - major
     - The specification's row is read as written: it holds on every power-up ramp, and the locked row runs at 1 us, 100 us and 10 ms.
       With the lowest allowed rising threshold of 0.97 V the delay must be at least 1.93 ms at the fast corner, and it is counted by an oscillator and an 8-stage ripple counter.
     - The locked ``release_delay`` row over ``tramp``, from the ``delay`` bench in build step 4, and the ``delay_cap_open`` fault in step 6, which must release long before 1.2 V on the 10 ms ramp.
       Neither exists yet.
   * - R5. No branch may stack a diode or VGS on a VBE
     - At ss, wcs, -40 C a VBE of 0.72 V plus a PMOS VSG of 0.44 V needs 1.16 V, not the 0.85 V the plan stated.
       Such a branch starves at 0.9 V and vref falls to between 0.28 V and 0.48 V against a vdiv of 0.54 V, which leaves the 0.9 V step unflagged.
     - blocker
     - No diode or VGS sits on a VBE.
       In the CTAT loop Q3's collector drives an NMOS common-source stage that sets the gate of the PMOS source feeding Q3 and R2, and the PTAT mirror's diode is on the Q2 side.
     - The headroom study (``make study-headroom``) sweeps vdd from 0.8 V to 1.2 V at ss, wcs, -40 C.
       vref moves 0.38% above 0.9 V, within the 0.5% asked, but the branch currents move 0.07% to 1.6% and the comparator tail 4.8%, so the study is recorded as missed.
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
     - The ``current`` bench at tt, 27 C and ff, 125 C.
       The bench comes with the delay counter in build step 4 and does not exist yet.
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
     - The ``ramp`` bench at 1 us, which comes with the output stage in build step 4.
       It does not exist yet.
