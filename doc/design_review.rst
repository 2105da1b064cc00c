Design review
=============

Before design work the plan of the section was checked against concrete cases: headroom,
range, stability and start-up at the worst corner with real loads, the logic's sequences,
the budgets and the run time of the longest bench. Only faults that a case showed were kept.
A second reading of the plan added three more cases. Each row gives the failing case, what
the design does about it, and the test or run that covers it with its result.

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
       in tests/test_measurements.tcl (pass). Result: gain at tt in the whole run of commit f13ea42 (run 1): -0.56 dB..
   * - 2
     - serious
     - A tracking C1 and a capturing C2 on one early node share charge while the input
       moves.
     - The capture node has its own phie-timed switch to vsum (resonator), separate from the
       early node of the track-and-hold.
     - ringdown at tt, code 16: Q 26.43 (run 1) against 28.0 from the capacitor ratio
       (a = 0.8451). The 5.4% shortfall is the OTA's finite gain (a/(1 + 1.07/A) with A near
       76 gives 0.835), not charge sharing. Gain bench as for 1.
   * - 3
     - serious
     - Taking -Vout by turning C2 round walks the summing-node common mode out of range.
     - -Vout is taken by cross-coupling the sides onto a capture bus, so every C2 keeps its
       common-mode charge.
     - startup prints the summing-node common mode over the run (sum_cm_min, sum_cm_max).
       In run 1 the summing nodes stayed between 0.19 and 0.56 V over the search at ss_cold (vsum 0.36 V) and between 0.29 and 0.64 V at tt, with no walk-off.
   * - 4
     - serious
     - A voltage divider before the comparator is loaded by the latch's input capacitance.
     - Charge-redistribution divider, D = Ca/Cb whatever the latch's input capacitance.
     - comparator bench at every corner prints trip_ratio. Development runs of the same bench: 0.5051 at tt, 0.5051 at ss_cold and 0.5032 at ff_hot against D = 0.507, and comparator at ss_hot: 0.5056. The bench has no sign-off row, so ``make review`` runs it.
   * - 5
     - serious
     - An nMOS early switch on a summing node near 0.72 V has no gate drive at ss_cold.
     - pMOS-input OTA with the summing nodes at vsum. vsum now follows the pMOS threshold
       (0.36 V at ss_cold, 0.48 V at tt, 0.63 V at ff_hot) to keep the OTA's headroom, which
       leaves 0.78 V of drive at ss_cold, just under the 0.8 V rule.
     - switch_ron at ss_cold: early 157 ohm, track 353, C1 readout 353, C2 readout 204,
       capture 91, trim bits 1.0 to 9.4 kohm, all at vsum = 0.3 V. At vsum = 0.36 V the
       summing-side switches rise by about 45%.
   * - 6
     - serious
     - A CMOS transmission gate on an output net is off at ss_cold.
     - Every switch on an input or output net is a bootstrapped nMOS (boot_switch).
     - switch_ron at ss_cold: 254, 299 and 347 ohm at 0.28, 0.55 and 0.80 V, against 1 kohm.
       startup at ss_cold in run 1: the search ended after 107.1 cycles and trimmed Q to 27.86.
   * - 7
     - serious
     - Capture, quench and kick references sat at mid-rail levels that no switch reaches.
     - Quench shorts the p and n plates, mute shorts the input plates, kick taps and vsum
       have reservoirs.
     - startup at every corner (q_trimmed row). Run 1: q_trimmed 27.86 to 28.43 and cal_cycles 107.1 at all four corners.
   * - 8
     - serious
     - One bench with search, tone and ring-down would run far past the CI aim.
     - startup (search and its ring-down) and gain (search and tone, tt only) are separate.
     - bench times in the README. Run 1: startup 14.4 to 24.2 min, gain 15.5 min, so three startup corners and the gain bench miss the 15-minute aim (``bench_time`` in signoff/pending).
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
     - comparator at ff_hot prints droop_mv. A development run gave 0.217 mV at ff_hot, 0.146 mV at tt, and comparator at ss_hot gave 0.180 mV. The kick reaches only 0.28 V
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
     - gain bench at tt. Run 1: -0.56 dB, where charge sharing alone would cost about 1.15 dB. The project row ``gain_tt_capture_node`` holds the gain at tt to +-1.0 dB so that the case would show. Path timing with the capture banks connected waits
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
     - Started, not finished. ringdown at ss_hot with code 14, the code that the search
       found at ss_cold in run 1: Q 26.41. ringdown at ss_cold with code 10, found at
       ss_hot: ngspice stopped on a phi1 edge, no figure. Listed as
       ``review_trim_temperature_drift`` in signoff/pending.

Findings on the first cut
-------------------------

The first cut (the section at commit 7f5e0aa) was read again with its netlists, benches,
measurement scripts, pending list and the waveforms of a clean-clone CI run. Each row below
is a repair, with the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 3 7 30 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by, with result
   * - 23
     - minor
     - Row 2 explained the Q shortfall at code 16 with the 125 C gain. With the loop gain of
       tt itself about 1.2% of Q is left over.
     - Looked for, not removed. The kit's own cap_cmim model gives C1 = 332.07 fF at code 16
       and C2 = 1.8117 pF at tt, so a = 0.84510 and Q = 28.000 from the ratio alone. With
       the loop gain of dmloop at tt (41.97 dB, so a loss of 0.80% a pass) the expected Q is
       26.74. ringdown at tt with the early and capture wire loads removed (a scratch copy of
       commit f27bad1) gave 26.455 against 26.43 with them, so those loads explain 0.1%.
       The residual is 1.1% of Q. The OTA's gain at the section's real operating point and
       over the signal swing is the remaining suspect, and the higher-gain OTA shrinks it.
     - AC run of C1 and C2 on the kit model at tt; ringdown at tt, code 16, on the scratch
       copy (5.3 min). The residual on the current OTA is in the README's results.
   * - 24
     - minor
     - The gain fit modelled the tone's build-up at the tone's own frequency with one time
       constant, which is right only at the centre.
     - scripts/gain.tcl now fits the samples with the section's own fourth-order recursion
       driven by the tone, v(m) = c1 v(m-1) + ... + c4 v(m-4) + p cos(w t) + q sin(w t) + d,
       and takes the steady response at the tone from it, so the build-up rings at the
       section's poles whatever the tone's frequency.
     - ``gain_recursion_centre``, ``gain_recursion_below_centre`` and
       ``gain_recursion_above_centre`` in tests/test_measurements.tcl run the ideal
       recursion from a ringing start with the tone switched on at 0.3 us, at 10.699, 10.62
       and 10.80 MHz, over the bench's 1.05 us window (pass, within 0.02 dB). The old fit
       read 1.0 dB low at 10.62 MHz and 2.3 dB high at 10.80 MHz on the same cases.
