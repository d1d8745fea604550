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
     - Residue run on one fixed-seed mismatch sample (not yet recorded)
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
     - ``residue`` and ``loop`` at every corner, k tracking run (not yet
       recorded)
   * - R6
     - Comparator 3 at its +60 mV limit plus 3 mV of OTA offset puts the
       residue beyond +/-VR, and an input common-mode error moves the
       thresholds when the input pair runs near threshold.
     - degrades margin
     - Comparator sigma is held to 10 mV including the ladder, and the
       thresholds are run at both ends of vcm +/-30 mV.
     - ``thresholds.threshold_error_mv``, 20 samples; vcm crossing run (not
       yet recorded)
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
