=====================================
cruvet design review: cases and fixes
=====================================

Two reviews of the plan found failing cases before design: R1 to R8 in the
first and C1 to C3 in the second. Each case below is kept with its fix and
the run that covers it. Figures are schematic figures from ``signoff sim`` at the corner
named, unless the row says otherwise.

1 Findings of the first review
==============================

The findings of the first review and the runs that cover them are listed in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 25 30

   * - Label
     - Failing case
     - Severity
     - Fix
     - Run and latest result
   * - R1
     - Tracking started one cycle before the release dumped the hold
       capacitor's charge onto we, read +6 to +10 % at 45.54 nA.
     - blocker
     - Tracking starts at k = -5 and the reset loop absorbs the charge.
     - benches/review_r1.sp (``make review``): the zero samples with the hold
       capacitor preset to 0.4 V and 0.9 V differ by 0.0025 mV at tt and
       0.0035 mV at ff_hot (limit 0.36 mV). Moved back to k = -1 in a copy,
       the same run gave 12.4 mV.
   * - R2
     - The OTA's output-current step at the release made out lag, and a
       one-cycle zero frame read -2.8 to -5.2 %.
     - blocker
     - Two-cycle zero frame, reading over N - 2 cycles, recycling OTA with
       Gm 0.288 mS and 20 uA of output current at ff_hot.
     - benches/review_r2.sp: +0.49 % at tt and +0.28 % at ff_hot
       against I (N - 2) T / C_f, with the 8 pF vcm capacitor of
       doc/notes/vcm-kick.md (+0.90 % and +0.60 % with 4 pF). Step bench: worst 1.40 % at ss_cold, 0.61 % at tt.
   * - R3
     - The bottom plate stayed open through the hold, so 10 pA drooped
       4.4 mV in 100 us.
     - major
     - The bottom plate closes to avss again right after the top plate
       opens and stays closed through the hold.
     - benches/hold.sp, figure held_pf: 2.21 pF at tt, 2.46 pF at ss_cold,
       1.98 pF at ff_hot. Hold error 0.29 to 0.34 mV over the corners.
   * - R4
     - A last strobe half a cycle past the sample flagged in-window samples,
       so range 1 ended at 455 nA.
     - major
     - The last strobe comes on the sample edge after the bottom plate
       opens, none in the cycle before.
     - Controller testbench (470 nA completes on range 1, 3.8 uA on range 0
       with over low): passed. benches/review_r4.sp at 480 nA, tt: five readings
       completed on range 1 and no range 1 frame aborted.
   * - R5
     - A long sleep drove out past a rail and the wake-up could not recover
       in the 12-cycle reset.
     - major
     - 14 uA or more of OTA output current both ways, valid kept only when en
       fell in the hold window, wake bench at both signs.
     - benches/wake.sp: 18 us at +250 nA and at -250 nA at every corner. A sleep
       longer than about 0.3 ms is still open (C2).
   * - R6
     - A wake-up that resumed on an upward try gave its first value after
       29 to 40 us.
     - major
     - A wake-up resumes on the last completed range and tries upward only
       after a reading completed since the wake-up.
     - Controller testbench (en dropped in a try and just after the
       back-off expired): passed. benches/review_r6.sp at tt: en
       dropped at k = 6.5 of a range 2 try, 200 us asleep, first reading
       after the wake-up on range 1, within 1 % after 18.0 us.
   * - R7
     - A standard PMOS S1 with its body at m had about 24 MOhm at ss, 0 C.
     - major
     - S1 is a pfet_01v8_lvt in its own n-well, every leg sized for ss, 0 C,
       1.71 V.
     - benches/tswitch_ron.sp at ss_cold: S1 1.41 kOhm, S2 0.73 kOhm,
       S3 2.77 kOhm, the range switch's short 17.6 kOhm (limit 25 kOhm).
   * - R8
     - Two independently reset frames freeze about 184 uV of kT/C at tt,
       above the 150 uV stretch row.
     - minor
     - The noise bench adds the reset term and says that the figure is an
       estimate. A mode with both samples from one integration is left for
       later.
     - benches/noise.sp at tt: reset term 182 uV against the 184 uV hand
       value. The whole estimate is 813 uV, and the stretch row is missed.

2 Cases of the second review
============================

The cases of the second review were worked on the plan and then checked on
the design. They are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 25 30

   * - Label
     - Failing case
     - Severity
     - Fix
     - Run and latest result
   * - C1
     - A chip that sleeps after every reading never leaves range 0, because
       the upward try belongs to a frame that never runs, and no output
       says that the search is unfinished.
     - major
     - New output settled, raised once a longer range has failed since the
       wake-up or a range 5 reading has completed. The chip keeps en high
       until settled is high.
     - Controller testbench, row controller_cases of signoff/cruvet.toml
       (settled at the first aborted try, cleared at wake-up and reset,
       held through the step): 0 failures.
   * - C2
     - After a sleep longer than about 0.3 ms out passes a rail, the
       wake-up must return about 147 pC, and the sampling switch can
       corrupt vheld while valid is high.
     - major
     - The integrator stays in reset, powered, for 100 cycles after en
       falls, then pd rises and valid falls, so vheld is never flagged valid
       in sleep. The clamp of out and vcm in sleep is not built.
     - Controller testbench: passed for the 100-cycle hold.
       Row sleep_wake (benches/sleep.sp, tt) and its review run at tt and
       ff_hot, 10 ms asleep: vheld moved at
       most 0.09 mV while valid was high, but the wake-up took 59 us at
       +250 nA and 181 us at -250 nA against 20 us. Still open, listed in
       signoff/pending, see doc/notes/long-sleep-wake.md.
   * - C3
     - Tracking for the next frame began seven cycles after the sample, so
       vheld followed out inside the 12-cycle hold.
     - major
     - vheld stays isolated and hold stays high until N + 12, then five
       reset cycles with tracking precede the release, so frames are
       N + 17 cycles.
     - Row controller_cases (hold window N + 1 to N + 12, tracking from
       N + 12, release at N + 17): 0 failures. Step bench at tt uses these
       frames.
