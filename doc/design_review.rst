Design review
=============

The plan of the section was reviewed before design by reviewers who had no part in it.
They worked concrete cases through it and reported only faults they could show. A second
reading of the plan added three more cases. Each row gives the failing case, what the design
does about it, and the test or run that covers it with its result.

A run named ``BENCH at CORNER`` is ``signoff sim signoff/curlew_if.toml BENCH --corner CORNER``
on the schematic, as ``make bench BENCH=... CORNER=...`` runs it. ``make review`` repeats the
runs that are not sign-off rows.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 7 30 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by, with result
   * - 1
     - serious
     - The held output carries the zero-order hold, -2.1 dB at f0, so a correct section
       fails the 0 +-1.5 dB gain row.
     - Gain is taken on the output samples at phie fall, which is what the next section's
       C1 holds.
     - gain bench; ``gain_below_unity``, ``gain_above_unity`` and ``gain_before_settling``
       in tests/test_measurements.tcl (pass). Result: RESULT_GAIN.
   * - 2
     - serious
     - A tracking C1 and a capturing C2 on one early node share charge while the input
       moves.
     - The capture node has its own phie-timed switch to vsum (resonator), separate from the
       early node of the track-and-hold.
     - ringdown at tt, code 16: Q 26.48 against 28.0 from the capacitor ratio
       (a = 0.8451). The 5.4% shortfall is the OTA's finite gain (a/(1 + 1.07/A) with A near
       76 gives 0.835), not charge sharing. Gain bench as for 1.
   * - 3
     - serious
     - Taking -Vout by turning C2 round walks the summing-node common mode out of range.
     - -Vout is taken by cross-coupling the sides onto a capture bus, so every C2 keeps its
       common-mode charge.
     - startup prints the summing-node common mode over the run (sum_cm_min, sum_cm_max).
       RESULT_SUMCM
   * - 4
     - serious
     - A voltage divider before the comparator is loaded by the latch's input capacitance.
     - Charge-redistribution divider, D = Ca/Cb whatever the latch's input capacitance.
     - comparator bench at every corner prints trip_ratio. RESULT_TRIP
   * - 5
     - serious
     - An nMOS early switch on a summing node near 0.72 V has no gate drive at ss_cold.
     - pMOS-input OTA with the summing nodes at vsum. vsum now follows the pMOS threshold
       (0.36 V at ss_cold, 0.48 V at tt, 0.63 V at ff_hot) to keep the OTA's headroom, which
       leaves 0.78 V of drive at ss_cold, just under the 0.8 V that the plan asked for.
     - switch_ron at ss_cold: early 157 ohm, track 353, C1 readout 353, C2 readout 204,
       capture 91, trim bits 1.0 to 9.4 kohm, all at vsum = 0.3 V. At vsum = 0.36 V the
       summing-side switches rise by about 45%.
   * - 6
     - serious
     - A CMOS transmission gate on an output net is off at ss_cold.
     - Every switch on an input or output net is a bootstrapped nMOS (boot_switch).
     - switch_ron at ss_cold: 254, 299 and 347 ohm at 0.28, 0.55 and 0.80 V, against 1 kohm.
       RESULT_STARTUP_SSCOLD
   * - 7
     - serious
     - Capture, quench and kick references sat at mid-rail levels that no switch reaches.
     - Quench shorts the p and n plates, mute shorts the input plates, kick taps and vsum
       have reservoirs.
     - startup at every corner (q_trimmed row). RESULT_STARTUP
   * - 8
     - serious
     - One bench with search, tone and ring-down would run far past the CI aim.
     - startup (search and its ring-down) and gain (search and tone, tt only) are separate.
     - bench times in the README. RESULT_TIMES
   * - 9
     - serious
     - The Q budget left out the OTA offset and the noise on V1 and V2.
     - Both added to the budget, input pair of at least 8 um^2.
     - A fixed-seed mismatch run of the search is not run yet (pending
       ``review_calibration_mismatch``). The OTA offset alone: 30 samples at tt give
       1.4 mV sigma, 4.2 mV at 3 sigma, in a development run of the OTA.
   * - 10
     - serious
     - A 1 x 1 um trim unit is below the cap_cmim minimum.
     - 2 x 2 um units, C1 of 230.9 fF fixed plus trim.
     - trim_array uses w = l = 2 um. ringdown at tt: Q 30.56 at code 8 and 26.48 at
       code 16.
   * - 11
     - minor
     - Integrating the readout-phase noise over 200 kHz alone misses the folded wideband
       noise.
     - The noise bench folds the whole-band noise into 0 to fs/2 and shapes it.
     - noise at tt: 85.8 uVrms (an estimate). tests/test_noise_estimate.tcl checks the
       folding on the RC case whose answer is kT/C (pass).
   * - 12
     - minor
     - One booster for three input switches gives 1.66 V gate-source at ff_hot.
     - One booster for each path and side.
     - switch_ron at ff_hot: vgs_max 1.284 V at vdd 1.26 V.
   * - 13
     - minor
     - At code 8 a 6.3 fF unit is a 3.1% LSB.
     - C1 of 230 fF fixed plus trim.
     - ringdown at codes 8 and 16 at tt: (30.56 - 26.48)/8 codes is 1.9% of Q for each LSB
       near code 8, against 2.1%.
   * - 14
     - minor
     - A settling leak makes the two modes decay at different rates.
     - The ringdown bench prints the Q of both modes.
     - ringdown at tt, code 16: q 26.48, q_fs8 8.88, which is 3 x 8.88 = 26.65 on the
       3fs/8 scale, so the two modes decay within 0.7% of each other.
   * - 15
     - minor
     - Leakage droops V1 over 16 slots at ff_hot; a 0.42 V kick left 31 mV of headroom.
     - Droop budget of 0.5 mV; kick of 0.4 V differential.
     - comparator at ff_hot prints droop_mv. RESULT_DROOP The kick reaches only 0.28 V
       (V1 0.23 V), see doc/failures/bias-kick-tap-sag.md.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 30 30 37

   * - #
     - Failing case
     - Fix
     - Covered by, with result
   * - A
     - C1 tracking and C2 capture on one floating early node leak the input into the
       feedback bank, so the centre gain falls to about -1.15 dB while Q and f0 look right.
     - Held for the plan as fixed: the capture has its own capture node and phie switch per
       side, apart from the early node.
     - gain bench at tt. RESULT_CASE_A Path timing with the capture banks connected waits
       for the mismatch run of the image row.
   * - B
     - No run applies mismatch to the calibration, so a large comparator offset passes the
       trimmed-Q row.
     - A fixed-seed mismatch run of comparator, divider and OTA, with the offsets fed into
       the model's search and its trimmed Q held to 25.2 to 30.8, is the rule for the model
       when it is built.
     - Not built yet, listed as ``review_calibration_mismatch`` in signoff/pending.
   * - C
     - Q is never checked at a temperature other than that of the power-up trim.
     - The ring-down at each temperature extreme with the code found at the other, held to
       25.2 to 30.8, is the rule for the corner work.
     - Not run yet, listed as ``review_trim_temperature_drift`` in signoff/pending.
