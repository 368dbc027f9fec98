=====================================
cruvet design review: cases and fixes
=====================================

Two reviews of the plan found failing cases before design: R1 to R8 in the
first and C1 to C3 in the second. Two reviews of the landed circuit found
R9 to R13 and R14 to R20. Each case below is kept with its fix and the run
that covers it. Figures are schematic figures from ``signoff sim`` at the corner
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
       with over low): passed. The logic bench around the model runs the same
       two cases with the model's noise and pedestals (row logic_bench, 0
       failures). benches/review_r4.sp at 480 nA, tt: five readings
       completed on range 1 and no range 1 frame aborted.
   * - R5
     - A long sleep drove out past a rail and the wake-up could not recover
       in the 12-cycle reset.
     - major
     - 14 uA or more of OTA output current both ways, valid kept only when en
       fell in the hold window, wake bench at both signs.
     - benches/wake.sp: 18 us at +250 nA and at -250 nA at every corner. A
       longer sleep is covered by R12 and the row sleep_wake.
   * - R6
     - A wake-up that resumed on an upward try gave its first value after
       29 to 40 us.
     - major
     - A wake-up resumes on the last completed range and tries upward only
       after a reading completed since the wake-up.
     - Controller testbench and the logic bench around the model (en
       dropped in a try and just after the back-off expired): passed, row
       logic_bench 0 failures. benches/review_r6.sp at tt: en
       dropped at k = 6.5 of a range 2 try, 200 us asleep, first reading
       after the wake-up on range 1, within 1 % after 18.0 us.
   * - R7
     - A standard PMOS S1 with its body at m had about 24 MOhm at ss, 0 C.
     - major
     - S1 is a pfet_01v8_lvt in its own n-well, every leg sized for ss, 0 C,
       1.71 V.
     - benches/tswitch_ron.sp at ss_cold: S1 1.41 kOhm, S2 0.73 kOhm,
       S3 2.77 kOhm, the range switch's short 17.6 kOhm (limit 25 kOhm).
       That bench holds both ends at vcm. On range 0 the range switch's S1
       carries out's swing, and below about 0.7 V at ss, 0 C the PMOS let the
       35 pF lag (+13.5 % at 3 uA). It has an NMOS leg since
       (doc/notes/range0-switch.md), and the project row range0_reading holds
       range 0 to 3 % at +-0.5, +-2 and +-3.5 uA at every corner.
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
       in sleep. keeper holds out and we near avdd/2 in sleep, with vcm and
       vs tied to out (R12).
     - Controller testbench: passed for the 100-cycle hold. Row sleep_wake
       (benches/sleep.sp, 4 ms asleep since R16, stationary by row sleep_still) at
       every corner in the CI run: 18 us at +250 nA and at -250 nA.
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

3 Review of the first landed circuit
====================================

A review of the landed netlists and step waveforms, with variants of the step
bench, found five more cases. In each run the electrode's counter node is a
DC source at avdd/2 through 1 kOhm, so no ideal element follows vcm. They are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 25 30

   * - Label
     - Failing case
     - Severity
     - Fix
     - Run and latest result
   * - R9
     - With the counter node held by a DC source, vcm's jump at each release
       (S3's charge returned to vcm) reached out through the electrode's
       100 pF: the step read +12 % at tt and the wake-up took 59 us.
     - blocker
     - vcm is driven by vcm_buffer from a resistor string of its own, and
       only gates and the pin see it. S3 of both T-switches returns to vs,
       which has a string and an 8 pF capacitor of its own. The OTA's
       cascodes are L = 4 for the gain that the absolute-error row needs,
       and 20 pF from we to avss in the array keeps the loop stable with the
       input open (doc/notes/open-input-stability.md, row loop_open_pm).
       vcm_buffer has since given way to vcm_gen and the held reference
       (R14 to R16).
     - Rows step_range, step_error, step_error_mc, step_abs_error and
       loop_open_pm, and the figure step.vcm_uv (vcm's residue between the
       zero sample and the signal sample). CI run, extracted core: 0 range
       misses, 0.26 to 0.40 % at the corners and at most 0.33 % over
       mismatch, vcm residue at most 0.33 uV (0.49 uV on the negative step),
       open-input phase margin 62.4 deg. step_abs_error is missed at tt (0.487 mV) and ff_hot (0.683 mV)
       and listed in signoff/pending (doc/notes/absolute-error.md) In the CI run of
       2092099: 0.4755 mV at tt and 0.684 mV at ff_hot, still listed.
   * - R10
     - The sample-and-hold's top-plate gate barely conducted near 1.0 V at
       ss, 0 C, 1.71 V, so vheld lagged a rising out and the negative step
       read +4.9 % at ss_cold.
     - major
     - Low-Vt top-plate gate (nfet 2/0.15, pfet 4/0.35) under 3.5 kOhm from
       0.38 to 1.33 V at ss, 0 C, 1.71 V, with half-size low-Vt dummies.
     - Project rows step_neg_range, step_neg_error and step_neg_abs_error
       (benches/step_neg.sp) at every corner. CI run, extracted core: 0
       range misses, 0.43 to 1.16 %. step_neg_abs_error is missed at tt and
       ff_hot (1.093 mV) and listed. The hold bench's ramped copy
       (track_load_pf) samples a moving input; hold 0.64 to 1.39 mV.
   * - R11
     - The step figure counted only readings on the expected range, and the
       absolute error of V_zero - V_signal was up to 2.0 mV at ss_cold.
     - major
     - R9 and R10 at the cause. The step posts count every reading flagged
       valid while settled is high, on any range, except one that straddles
       an edge of the current, and print error_abs_mv.
     - Project rows step_abs_error and step_neg_abs_error, at most 0.4 mV at
       every corner: met at ss_cold (0.365 and 0.369 mV), missed at tt and
       ff_hot on the extracted core and listed. tests/test_measure.py covers
       the counting on records of known answer.
   * - R12
     - The first reading after rst_n read -3.2 % at tt, and after 10 ms
       asleep the wake-up took 59 us at +250 nA and 181 us at -250 nA,
       because nothing held we, out and vcm in sleep.
     - major
     - keeper holds out, and through the closed reset switch we, within
       0.27 V of avdd/2 at -1 to +1 uA in sleep, with at most 74 nA
       (keeper bench at ff_hot, schematic). vcm and vs are tied to out in
       sleep. Under R16 the keeper became a servo to vcm, and vcm is no
       longer tied to out.
     - Row sleep_wake (4 ms asleep since R16) and the project rows sleep_still and
       sleep_rails at every corner, row first_reading (benches/wake.sp). CI
       run: 18 us at both signs at every corner, drift at most 0.0001 mV, we
       at most 66 mV beyond a rail, first reading within 0.22 %,
       power-down current 124.94 nA at ff_hot (CI run of the merged
       integrator netlist, before R14 to R20; section 4 gives the present
       figures).
   * - R13
     - settled rose on any aborted frame, so a start-up abort on range 0
       left it high while the range climbed, and three readings flagged
       settled were far off.
     - major
     - settled rises only when an upward try fails or a range 5 reading
       completes, and a reading completed on a range reached by a try
       clears it.
     - Directed controller testbench, row controller_cases (an abort on
       range 0 followed by a climb, a current that falls after settled
       rose): 67 checks, 0 failures. The logic bench checks settled at every
       half cycle against a reference controller written from the rules,
       with seeded random currents, sleeps and resets: 0 failures.

4 Review of the held electrode potential
========================================

A review of the landed project (a CI run on a clean clone, every netlist
read, a .noise run of the reference path, step-bench variants at other
currents) found that the electrode's potential was neither quiet nor held.
Its cases are R14 to R20, listed with their fixes and runs in the following
table. The figures are from the CI run of revision 2092099 (`bash .ci/run` on
a clean clone with an empty HOME), extracted integrator and sample-and-hold,
the other blocks from their schematics, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 25 30

   * - Label
     - Failing case
     - Severity
     - Fix
     - Run and latest result
   * - R14
     - vcm carried 56.5 uV rms and a frame held about 25 vcm(sample) -
       24 vcm(release), so a reading carried about 2.8 mV rms from the
       reference; the noise bench drove vcm from an ideal source.
     - blocker
     - The OTA's inp is vref, 30 pF that the reference switch samples from
       vcm through every reset and frees at the release, a few ns before
       the reset switch opens. vcm comes from vcm_gen, a slow generator
       that runs awake and asleep. The noise bench simulates vcm_gen, the
       reference switch and C_ref, refgen and bias in transistors, weights
       the reference sample by the difference of two samples 57 us apart,
       and adds the reset and reference terms frozen in each frame. The
       model's release noise takes the reference share from that bench.
     - Row noise_ref (at most 150 uV): 8.7 to 11.8 uV over the corners, worst at ff_hot. Stretch row
       noise_40us: 705 to 974 uV over the corners, worst at ff_hot, missed. Row vref_hold of the drawn
       integrator (vref's move from release to sample with vcm moved by
       1 mV in mid-frame, at most 10 uV): 0.9 to 4.0 uV over the corners, worst at ff_hot. resolve_20pa:
       0.65 to 0.71 pA over the corners, worst at ff_hot (model, stretch row met).
   * - R15
     - A move of avdd within a frame reached out x12.5 through vcm; no
       bench moved a supply.
     - blocker
     - The frozen reference of R14. C_ref is 30 pF, because about 20 fF
       couple vref to nodes that follow avdd (doc/notes/supply-step-vref.md).
     - Project row supply_step (benches/supply_step.sp, 10 mV steps of
       avdd in mid-frame on ranges 0, 1 and 2, at most 0.4 mV): 0.104 to 0.196 mV over the corners, worst at ff_hot.
       The planted fault reference_closed (the reference switch driven from
       the power-down pair) is caught by vref_hold in
       signoff/integrator.toml.
   * - R16
     - In sleep we and the vcm pin sat up to 217 mV from their awake level.
     - major
     - vcm_gen drives the pin awake and asleep, and nothing else is joined to
       vcm in sleep. The keeper is a servo from out to vcm with class-AB
       followers and an adaptive tail, a tail four times the reference
       while awake and a sixth of it in sleep
       (doc/notes/keeper-servo.md, doc/notes/keeper-sleep-entry.md).
     - Project row sleep_bias (sleep bench, 4 ms sleeps at +250 nA, -250 nA
       and 0 A, at most 5 mV): 0.83 to 1.47 mV over the corners, worst at ff_hot. keeper_hold (keeper bench,
       -1 uA to +1 uA): 3.25 to 3.45 mV over the corners, worst at ss_cold (keeper's schematic; 3 mV of it is 1 uA across the closed reset switch). sleep_wake 18 us at every corner,
       sleep_still 0.015 to 0.441 mV over the corners, worst at ss_cold, sleep_rails at most 66.3 mV (ss_cold), wake 18 us at every corner,
       first_reading 0.113 to 0.210 % over the corners, worst at ss_cold.
   * - R17
     - rst_n powered the analog part on, and with en low it powered down
       only at the first clock edge after the release.
     - major
     - pd resets to 1; the release takes the ordinary wake-up path
       (doc/notes/power-on-reset.md).
     - Row controller_cases (a directed case with rst_n low): 0 failures.
       pd bench with rst_n held low: 152.26 nA at ff_hot.
   * - R18
     - The power-down row was taken at +250 nA 20 us after pd rose, where
       the keeper's follower was cut off.
     - major
     - The row is taken at 0 A over a stationary sleep, at least 1 ms after
       pd rises; the sleep bench prints the current at +250 nA and
       -250 nA less the electrode's own current.
     - Row pd_current: 152.3 nA at ff_hot. Sleep bench, supply current
       less the electrode's: 141.7 and 142.0 nA at +250 and -250 nA at ff_hot, 152.1 nA at 0 A.
   * - R19
     - With a negative current from power-on nothing clamped we below avss,
       and at -510 nA no reading came in 1.2 ms.
     - major
     - An n+ diode in the substrate (diode_pw2nd_05v5, 0.29 x 0.25 um) from
       we to avss, drawn beside the reset switch. step_neg starts with its
       current flowing from power-on.
     - Project row first_negative (benches/power_on.sp at -250 nA and
       -1 uA, at most 30 us): 18.3 us at -250 nA and at -1 uA at every corner. leak on the extracted core:
       0.392 pA at ff_hot; leak_mc: 0.390 to 0.413 pA over five mismatch samples at ff_hot. step_neg_range 0 readings off range at every corner,
       step_neg_error 0.52 to 1.33 % over the corners, worst at ff_hot.
   * - R20
     - Part a: hold fell on the edge where tracking began. Part b: the
       noise bench weighted the zero frame at the old frame times. Part c:
       a reading after a step or a fall of the current was flagged valid
       and settled with a large error.
     - minor
     - Part a: hold ends at N + 11, one guard cycle before tracking at
       N + 12. Part b: the noise bench weights the samples at 0, 40, 57 and
       59 us. Part c: section 3.5 of the datasheet states both cases and
       gives the chip a rule.
     - Rows controller_cases and logic_bench: 0 and 0 failures; the
       noise bench as in R14; datasheet section 3.5.

5 Cases met while drawing the blocks
====================================

Drawing the comparators, refgen, bias, vcm_gen, the keeper and the drivers,
and simulating the macro with every block extracted, brought up the cases
in the following table. Each has a note in doc/notes/ with its runs. The
figures are from the CI run of revision e7b9804 (`bash .ci/run` on a clean
clone with an empty HOME), every block extracted, unless the row names
another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 25 30

   * - Label
     - Failing case
     - Severity
     - Fix
     - Run and latest result
   * - D1
     - comp_hi's trip point spread over five mismatch samples with a sigma
       near 12.5 mV (schematic), against the 5 mV that the window budget
       gives; one sample read 21.9 mV against a first limit of 20 mV.
     - major
     - comp_hi's input pair 4/0.6 and regenerative NMOS 2/0.3, four times
       the area at the same W/L. The row holds each sample to 18 mV, the
       comparators' share beside the ladder's 7 mV. comp_lo keeps its
       sizes: the same change, and a larger regenerative PMOS, made its
       samples worse (doc/notes/comparator-mismatch.md).
     - Rows trip of signoff/comp_hi.toml and signoff/comp_lo.toml, five
       samples at tt: 0.26 to 14.76 mV and -9.74 to 16.76 mV (limit 18 mV).
   * - D2
     - The first drawings of comp_hi moved its trip point by -11.4 mV and
       +7.6 mV without mismatch, through unequal wiring on x1, x2, outn and
       outp.
     - major
     - Both comparators drawn as mirror images about one axis, with every
       track of a pair split there and each cross-coupling a crossing at the
       axis (doc/notes/comparator-wiring-balance.md).
     - Trip points without mismatch within 1.9 mV of the tap at every
       corner (`signoff sim` of each configuration, extracted). Row window
       of signoff/cruvet.toml: 5.26 to 6.71 mV over the corners (limit 10 mV).
   * - D3
     - The first bias bench loaded the outputs with copies of the OTA's
       devices over bottom devices gated by vbn and vbp, which is not how
       the OTA drives its cascodes, and missed 5 % (6.13 % at tt, 8.81 %
       at ff_hot).
     - minor
     - The row reads the block's own branch currents against iref, limit
       5 % kept; the copies are printed and listed in signoff/pending with
       a side run of the OTA's currents (doc/notes/bias-copy-currents.md).
     - Row branches of signoff/bias.toml: 1.15 % at tt, 3.31 % at ss_cold,
       3.34 % at ff_hot (limit 5 %).
   * - D4
     - With the drivers extracted, the model bench's hold deck stopped on
       "timestep too small" at the first edge of trk: the drivers' coupling
       capacitance to ideal level sources, under that deck's tight
       tolerances.
     - minor
     - Every deck that drives the drivers from sources gives each level
       1 kOhm, as the controller's output cells would.
     - Model bench at every corner: rows model_agree (at most 1.02 mV),
       window, range0_reading and model_frames met; row hold of
       signoff/cruvet.toml 0.887 to 1.778 mV (limit 2 mV).
