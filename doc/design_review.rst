=====================================
BUDSET Design Review of the Plan
=====================================

1. Result
=========

The plan was reviewed twice before and alongside the first circuits. Each
fault below was shown with a concrete case, and the plan was changed to remove
it. No limit of the specification was eased. The last column names the bench
or recorded run that keeps the fault from coming back; rows of the sign-off
configuration are named by their figure.

The first review found the eight faults R1 to R8.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 25 20

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R1
     - With the DC gain at a 74 dB floor, 1/(A beta) alone is 0.095%, and the
       gain-error budget adds up to 0.165% against 0.15%. A slope taken over
       +/-60 mV of input never reaches the swing where the floor applies.
     - blocks gain_error
     - The OTA keeps 78 dB at every corner over +/-0.25 V a side. The gain
       error is taken between inputs of +/-0.12 V with D forced to 0, so the
       residue spans +/-0.48 V.
     - ``residue.gain_error_pct`` at every corner, ``loop.dc_gain_db``
   * - R2
     - The phase margin was budgeted at exactly 60 degrees at the worst code.
       25 fF of extracted wiring, or the r_f drift at 1.08 V, takes code 0
       below 60 degrees.
     - blocks phase_margin
     - 66 degrees at the worst code on the schematic at every corner, and the
       trim range is held to k = 0.6 to 1.5 at tt.
     - ``loop.phase_margin_deg``, all eight codes, every corner
   * - R3
     - With only the OTA outputs shorted during sampling, a 1 mV offset
       saturates the open first stage and its Miller charge kicks the outputs
       by about 0.3 V at the start of amplify.
     - degrades settling
     - The first-stage outputs are equalised during ph1 as well.
     - Residue runs on two fixed-seed mismatch samples
       (``runs/mismatch_residue.csv``, earlier core)
   * - R4
     - A code picked at D = +3 alone, where one feedback device conducts
       strongly, does not hold near mid-rail, where the overdrive of a plain
       gate falls to about 0.1 V and r_f doubles.
     - degrades settling
     - settling_ns is the worst over both full-scale steps and two steps into
       every D region, the code is picked on the worst, and the feedback gate
       keeps r_f within 20% from 0.35 to 0.85 V.
     - ``residue.settling_ns``, settling-against-code sweep at tt
   * - R5
     - At ss_cold the mid-rail feedback gate nearly turns off while the
       reference gates keep their overdrive, so k rises 1.5 to 2.6 times
       with the code frozen from tt.
     - blocks settling and phase_margin
     - Every amplify-phase branch is a gate in series with an rppd ballast
       that carries 80% of it at tt. The feedback gates use a PMOS five times
       the NMOS width so that their own resistance rises at most threefold
       at ss_cold.
     - ``residue`` and ``loop`` at every corner, k tracking run
       (``runs/k_tracking.csv``, earlier core)
   * - R6
     - Comparator 3 at its +60 mV limit plus 3 mV of OTA offset puts the
       residue beyond +/-VR, and an input common-mode error moves the
       thresholds when the input pair runs near threshold.
     - degrades margin
     - Comparator sigma is held to 10 mV including the ladder, and the
       thresholds are run at both ends of vcm +/-30 mV.
     - ``thresholds.threshold_error_mv``, 20 samples; crossing runs
       (``runs/crossings.csv``, earlier core)
   * - R7
     - The kT/C estimate left out the 95 fF summing-node parasitic, which
       takes the noise sum to 208 uVrms against 200 uVrms.
     - minor, stretch row
     - kT/C includes the summing node, and the amplify phase is budgeted at
       110 uVrms input-referred.
     - ``noise.noise_uvrms`` at 105 C
   * - R8
     - A transistor-level trim search of nine long transients a corner,
       repeated by every fault, breaks the 30 minute CI aim.
     - degrades CI
     - The search uses short runs at the corner's process, 1.2 V and 27 C,
       and faults aim at short benches.
     - CI wall time in the README

The second review found three more. It was done by reading the plan and the
specification, and each case was then checked against the circuits.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 25 20

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - S1
     - The plan never said which clock level gives ph1 or how long therm stays
       valid. If ph1 were clk low, the encoder would register therm before the
       new decision and pair a code with the wrong residue.
     - blocks function (logic)
     - ph1 is clk high. The decision latches hold therm from the decision at
       the fall of clk until the next decision, one full cycle later, so
       therm is stable across the rising clk edge where the encoder
       registers it.
     - ``stage`` reads the code on therm at the end of amplify; the encoder,
       its logic bench and flow timing are not built yet (pending)
   * - S2
     - No early ph2 edge existed, so the next stage could sample after the
       feedback switch had opened, while the OTA runs open loop. A 0.3 ns
       skew adds about 0.12% of error that a residue read at the end of
       amplify never sees.
     - blocks gain_error
     - clkgen makes ph2e, which falls before ph2 at every corner, and budset
       exports it. The next-stage load samples on ph2e, and gain error and
       reconstruction are read from the voltage held on the load.
     - ``residue.gain_error_pct``, ``stage.reconstruction_error_lsb``
   * - S3
     - Steps into the middle of a D region give a final residue of zero in
       five of seven regions, so a 0.1% band of it lies below simulator
       error and the trim choice becomes arbitrary.
     - blocks settling (measurement)
     - Each D region is entered at D VR/4 +/- 50 mV, where the residue is
       about +/-0.2 V. The settling measurement refuses a final value of zero.
     - ``residue.settling_ns``, measurement tests

2. Review of the first cut
==========================

The first-cut circuits were reviewed at four corners on the schematic. The
six faults below were found, and each was repaired before the MDAC core was
drawn. The figures of the last column come from the commands named in
section 1.2 of the design notes and in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 25 20

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - D1
     - The zero state joined the P and N bottom plates, so their common mode
       floated. A step into D = 0 settled in 28.4 to 28.8 ns at every trim
       code at tt, so the worst step ignored the trim and the search picked
       an arbitrary code.
     - blocks the technique
     - Each zero-state plate goes to vcm through its own transmission gate
       and 3.2 kohm ballast, 4 kohm at tt like a DAC branch. D = 0 then
       settled in 11.8 ns at tt with the first-cut OTA.
     - ``residue.settling_ns`` step log at every corner; trim sweeps at every
       corner (``runs/trim_sweep_*.csv``)
   * - D2
     - The trim range sat below the measured optimum, so the search picked
       an end code, and the single-stage optimum formula gave 1.6 to 2.1
       times the measured value.
     - blocks the technique
     - The range runs from 9.3 to 4.6 kohm at tt in steps of about 10%. On
       the extracted core the search picks code 2 at the tt and ss processes
       and code 3 at the ff process. The worst-step settling is least at an
       inner code at every corner (2, 5, 3 and 5 at tt, ss_cold, ss_hot and
       ff_hot). Held from 27 C, the picked code settles 2.8 ns (ss_cold) and
       4.6 ns (ff_hot) slower than the best code there.
     - trim sweeps at every corner; ``make tracking``
       (``runs/k_tracking.csv``)
   * - D3
     - The gain error was read with D forced to 0 alone, in the floating zero
       state (0.209% at ss_hot), while the stage bench read 0.087 LSB there.
     - bench is wrong
     - Both figures were right for what they read. The D = 0 figure held for
       that region only, where the floating plates pulled the output common
       mode to 0.518 V. The gain error is now the worst over D forced to -1,
       0 and +1, and the bench prints both common modes at each read. The
       stage bench prints its own slope figure.
     - ``residue.gain_error_pct``; ``stage.stage_gain_error_pct``
   * - D4
     - The common-mode margin was read with the selects of one decision.
     - bench is wrong
     - The margin is the worst over D = -3 to +3 in amplify and the sampling
       phase.
     - ``loop.cm_phase_margin_deg``
   * - D5
     - The outer comparators' thresholds moved about 1 mV per mV of input
       common mode.
     - erodes margin
     - A comparator front end with tailed input pairs. The thresholds bench
       takes the worst over input common mode 0.57, 0.60 and 0.63 V.
     - ``thresholds.threshold_error_mv`` on 20 samples
   * - D6
     - Phase margin 64.5 deg at ff_hot, DC gain 71.6 dB at ss_hot.
     - erodes margin
     - The OTA was redesigned for 78 dB over +/-0.25 V a side at every corner
       (section 1.16 of the design notes). On the extracted MDAC the worst
       code keeps 66.1 deg (ff_hot and ss_cold). On the schematic with the
       lumped wire estimates of the time the top codes had 61.6 to 65 deg
       (section 1.20 of the design notes).
     - ``loop.phase_margin_deg`` and ``loop.dc_gain_db`` at every corner, on
       the schematic and on the extracted MDAC

3. Review of the drawn core and the model
=========================================

The landed design was reviewed again on the extracted core at four corners,
with scratch variants of the residue deck to find the coupling from output
common mode to differential residue. The seven faults below were found.
E6 concerns the model and stands open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 25 20

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - E1
     - The feedback gate stores more channel charge near 0.85 V than near
       0.35 V (66.2 against 47.9 fF at code 0). The 19 mV dip of the output
       common mode after a full-scale step returns through C_f and meets
       that imbalance, so code 0 carried a 0.1% tail at 16 ns and settled
       in 12.8 or 16.6 ns by the direction of the step.
     - blocks model_agreement; erodes settling margin
     - Not repaired. Three cell changes were tried (design notes, section
       on the feedback gate): the gate at the output end, which cut the
       tail at code 2 from 0.039 to 0.016% and made code 0 overshoot 0.49%;
       the base gate as a linear resistor, which left 0.018 to 0.027%; and
       60 fF at the plate, which made it worse. None meets the 0.01% bar,
       and the gates are kept as they were. The bar stands in
       ``signoff/pending`` with its record.
     - ``make cm-tail`` (``runs/cm_tail_before.csv``,
       ``runs/cm_tail_gate_at_output.csv``), trim sweep
   * - E2
     - The CMFB set out - cmfb by a charge ratio with no reference, so the
       output level spread over 0.515 to 0.64 V and crept from 624 to
       643 mV through the amplify phase at ss_cold, where code 2 settled in
       33.0 ns. The start-up bench gave no count on the schematic at tt,
       ss_hot and ff_hot.
     - blocks settling margin at ss_cold
     - Refresh caps charged to vcm - vb, with vb from a one-sixth replica
       of stage 1 (design notes 1.35). The output level is 0.600 to
       0.608 V in both phases on the schematic, and code 2 settles in
       20.4 ns at ss_cold on the extracted core.
     - ``startup.startup_cycles`` at every corner; ``outcm_error_mv``,
       printed by the residue bench at every corner
   * - E3
     - The next-stage load cleared its plates in ph1, so every amplify
       phase started into an empty load.
     - bench too kind
     - The plates start each ph2 on refp or refn by the sign of the
       residue the load took before (design notes 1.45).
     - ``residue`` and ``loop`` at every corner
   * - E4
     - The whole-stage decks held code 3 at every corner, and their 1 LSB
       bar is eight times the 0.1% band.
     - bench hides a fault
     - The decks take each process's code from
       ``benches/trim_codes.spice``, and the stage deck compares a normal
       and a stretched amplify phase on one input.
     - ``stretch_difference_pct`` and ``trim_code``, printed by the stage
       bench at every corner
   * - E5
     - The extracted P and N twins differed by up to 28% (s1p and s1n),
       and the layout script had grown a placer, a channel router and a
       trunk allocator.
     - erodes matching
     - One half-core drawn from fixed tables and mirrored about the centre
       line (design notes 1.37 to 1.43). Every twin is within 2%.
     - ``make pn-balance`` (``runs/pn_balance.csv``), ``signoff run
       signoff/mdac.toml``
   * - E6
     - The model holds one half circuit with a single linear feedback
       gate and no common-mode loop, 25.7% from the transistors.
     - blocks model_agreement
     - Open, in ``signoff/pending``.
     - ``model.model_error_pct``
   * - E7
     - No fault touched the CMFB.
     - weak fault set
     - The fault ``replica_input_on_vcm`` ties the input replica to vcm.
     - ``startup.startup_cycles`` under that fault

The plan's fixes were then read against the specification, and five faults
in them were corrected (F1 to F5).

.. list-table::
   :header-rows: 1
   :widths: 5 45 15 35

   * - No.
     - Failing case
     - Severity
     - Fix
   * - F1
     - An equal-area feedback gate loses its NMOS at ss_cold and breaks the
       tracking budget.
     - breaks tracking
     - The 5:1 gate is kept, and every change is judged by the tail bar.
   * - F2
     - A 2 mV bar on the output common mode at 15 ns needs a faster loop
       than class A gives.
     - plan over-constrained
     - The bar was dropped, and stage 2 stays class A with one CM loop.
   * - F3
     - The model was compared on full-scale steps while the pick uses the
       worst of sixteen.
     - blocks the pick
     - Open with E6.
   * - F4
     - CI took 58 minutes.
     - breaks the CI aim
     - Bench wall times are recorded in the README, the amplify phase is
       80 ns, and the faults run on short benches where one catches them.
   * - F5
     - A fixed plate state is the opposite full scale for positive
       residues only.
     - bench too kind
     - The plates follow the sign of the previous residue.
