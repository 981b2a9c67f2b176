Design review findings
======================

The design review of the first plan found ten faults, R1 to R10, and the plan in the crisp-rail architecture now carries a fix for each of them.
This table tracks each finding and what covers it now.
Only build step 1 exists at present (the HbtPair and GuardRing primitives and their signoff run), so no finding is covered by a test yet, and the last column names the build step, as numbered in the Build order section of the crisp-rail architecture, that adds the cover.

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
     - The DC sweep from 0.3 V to 1.0 V printing vref, vdiv, ``good`` and ``ready`` comes with the analog core in build step 3.
       The ``ramp`` bench at 10 ms (tt, and ss at -40 C, up and down) and the 0.7 V dip of the ``delay`` bench come in step 4.
       None of these exists yet.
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
     - The ``threshold`` bench at tt and at the slow corner, with and without the hysteresis shorted, where the shorted case must read below 20 mV.
       The bench and the shorted-hysteresis study come in build step 3, and the ``hysteresis_shorted`` fault in step 5.
       None of these exists yet.
   * - R4. Release delay missed on slow power-up ramps
     - The timer starts at the rising threshold (about 1.04 V) instead of at 1.2 V.
       At the fast corner, -40 C a 100 us ramp released reset only 3 us to 4.5 us after vdd reached 1.2 V, and a 10 ms ramp released it about 1.2 ms before.
     - major, lead's ruling
     - By the lead's ruling the row holds on every power-up ramp of the specification, and the locked row runs at 1 us, 100 us and 10 ms.
       With the lowest allowed rising threshold of 0.97 V the delay must be at least 1.93 ms at the fast corner, and it is counted by an oscillator and a 7-stage ripple counter.
     - The locked ``release_delay`` row over ``tramp``, from the ``delay`` bench in build step 4, and the ``delay_cap_open`` fault in step 5, which must release long before 1.2 V on the 10 ms ramp.
       Neither exists yet.
   * - R5. No branch may stack a diode or VGS on a VBE
     - At ss, wcs, -40 C a VBE of 0.72 V plus a PMOS VSG of 0.44 V needs 1.16 V, not the 0.85 V the plan stated.
       Such a branch starves at 0.9 V and vref falls to between 0.28 V and 0.48 V against a vdiv of 0.54 V, which leaves the 0.9 V step unflagged.
     - blocker
     - No diode or VGS sits on a VBE.
       In the CTAT loop Q3's collector drives an NMOS common-source stage that sets the gate of the PMOS source feeding Q3 and R2, and the PTAT mirror's diode is on the Q2 side.
     - A DC sweep of vdd from 0.8 V to 1.2 V at ss, wcs, -40 C printing each branch current and vref (within 0.5% above 0.9 V), and the ``response`` bench at that corner.
       Both come with the analog core in build step 3 and neither exists yet.
   * - R6. The 1:1 emitter fault voids its run instead of failing
     - With a 1:1 pair vref drops to about 0.33 V and vth_fall to about 0.55 V, below the end of the planned ramp at 0.85 V, and the failed measure voided the run instead of failing it.
       The primitive's validation also refuses a 3x3 placement with ratio 1, and the patched copy did not build.
     - major
     - The ``threshold`` bench sweeps down to 0.3 V and prints the bound of its sweep when nothing crosses.
       The fault patch sets a legal 1:1 placement.
     - The ``emitter_ratio_1to1`` fault, whose report must show ``spec:threshold_fall`` failing with a measured value.
       The 1:1 emitter threshold study on the schematic comes in build step 3 and the fault in step 5.
       Neither exists yet.
   * - R7. Schmitt crowbar current during the release delay
     - At tt, 27 C and 1.2 V a free CMOS Schmitt trigger on a 20 mV/us node averaged 2.2 uA over a 35 us delay with a 9.4 uA peak, putting the block at 4 uA to 8 uA.
       The planned ``current`` bench looked only after release.
     - major
     - The oscillator's comparator is current-starved.
       The ``current`` bench reports the worst 1 us average from 10 us after vdd reaches 1.2 V, through the count and after release, and the locked row says so.
     - The ``current`` bench at tt, 27 C and ff, 125 C.
       The bench comes in build step 3 and covers this finding from step 4, when the delay counter is added.
       It does not exist yet.
   * - R8. CI time budget counted on 8 cores only
     - About 570 planned runs plus fault re-runs and layout rebuilds leave about 7.8 s per run on 2 cores within 60 minutes.
       A 27-device stand-in on the 10.9 ms ramp took 4.7 s on one core at a 1 us maximum step and 50 s at 0.1 us.
     - major
     - Each deck sets its maximum step and stop time, and each bench's cost is recorded in core-seconds when it is added.
       The whole CI run must stay under 40 minutes on 8 cores.
     - A timed whole ``signoff run`` once the layout exists, also under ``taskset -c 0,1``, in build step 5. It does not exist yet.
       The timing record starts now, and the CI time of each signoff run is written down in the issue that adds a bench.
   * - R9. Area budget left out the reference resistors
     - For zero temperature coefficient R2 is about 9.5 R1, and R1 to R3 come to about 8 MOhm of rppd (about 22000 um2).
       That puts the block near 34500 um2 against the 30000 um2 stretch row.
     - minor
     - The area budget now carries the reference resistors.
       Raising the reference currents within the 3 uA budget is the lever.
     - The ``area`` stretch row, once the layout exists in build step 5.
       It does not exist yet.
   * - R10. Output polarity after an inverting Schmitt
     - A standard CMOS Schmitt trigger inverts.
       Followed by an even number of inverters it gives rst_n high (released) while the timing node is at 0 V.
     - minor
     - rst_n is driven from the release latch, whose cleared state means rst_n low.
     - The ``ramp`` bench at 1 us, which comes with the output stage in build step 4.
       It does not exist yet.
