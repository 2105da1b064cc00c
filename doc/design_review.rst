Design review
=============

Before design work the plan of the section was checked against concrete cases: headroom,
range, stability and start-up at the worst corner with real loads, the logic's sequences,
the budgets and the run time of the longest bench. Only faults that a case showed were kept.
A second reading of the plan added three more cases. Each row gives the failing case, what
the design does about it, and the test or run that covers it with its result.

A run named ``BENCH at CORNER`` is ``signoff sim signoff/curlew_if.toml BENCH --corner CORNER``,
as ``make bench BENCH=... CORNER=...`` runs it. Runs from commit ee015d9 on simulate the OTA
extracted from its layout, runs from commit d79291e on all four drawn blocks, and the other
blocks as schematics. Earlier runs are schematic throughout. ``make review`` repeats the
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
     - Project row ``comparator_trip`` at every corner, 0.4961 to 0.5175 (comparator_trip,
       V2 one slot after V1): 0.5059, 0.5059, 0.5059 and 0.5038 at tt, ss_cold, ss_hot and
       ff_hot with the 4 um node reset switches (commit 8ef45e5). The 16-slot comparator bench
       gave 0.4976 at ff_hot.
   * - 5
     - serious
     - An nMOS early switch on a summing node near 0.72 V has no gate drive at ss_cold.
     - pMOS-input OTA with the summing nodes at vsum. vsum now follows the pMOS threshold
       (0.36 V at ss_cold, 0.48 V at tt, 0.63 V at ff_hot) to keep the OTA's headroom, which
       leaves 0.78 V of drive at ss_cold, just under the 0.8 V rule.
     - switch_ron at ss_cold, at the bias block's vsum of 0.361 V (commit 0fd5db2): early
       221 ohm, track and C1 readout 509, C2 readout 289, capture 126, trim bits 1.5 to
       14.7 kohm. See row 21.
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
     - bench times in the README. In the clean-clone CI run of commit 854f14c the search of
       startup took 13.7 to 14.7 min and its drift ring-down 3.5 to 3.9 more, gain 18.8 min
       and powerup 4.6 to 5.0 min, with up to eight runs on 8 cores. In CI 11 (commit
       d55de58) the drift ring-down runs beside the search, and every bench stayed within
       15 minutes: startup 13.6 to 14.6 min, gain 13.5 min and powerup 5.1 to 5.6 min, over
       powerup's 3-minute aim.
   * - 9
     - serious
     - The Q budget left out the OTA offset and the noise on V1 and V2.
     - Both added to the budget, input pair of at least 8 um^2.
     - ``make mismatch``, 8 samples of the whole section's search at tt (README): every
       sample trimmed into 25.2 to 30.8, Q 27.22 to 29.78 with codes 12 to 17. The rows
       ``ota_offset`` (1.73 mV sigma with the final boosted OTA, -5.25 to 5.16 mV at 3
       sigma, met; 2.09 mV with its first nMOS cascodes) and
       ``comparator_trip_mismatch`` (unmet) carry the two offsets.
   * - 10
     - serious
     - A 1 x 1 um trim unit is below the cap_cmim minimum.
     - 1.96 um square units, C1 of 228.0 fF fixed plus trim.
     - trim_array uses w = l = 1.96 um. ringdown at tt with 2 um units (schematic): Q 30.56
       at code 8 and 26.48 at code 16.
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
     - C1 of 228 fF fixed plus trim.
     - ``trim_lsb`` at every corner. CI 15, drawn array extracted: 2.04% to 2.05% against
       2.1%.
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
     - comparator prints droop_mv. With the 4 um node reset switches (commit 8ef45e5) it gave
       0.249 mV at ff_hot, 0.136 mV at tt and 0.176 mV at ss_hot, and at most 0.324 mV at the
       fast and hot crossings. The kick is back at its budget (row 19 of the findings on the
       first cut).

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
     - gain bench at tt. Run 1: -0.56 dB, where charge sharing alone would cost about 1.15 dB. The project row ``gain_tt_capture_node`` holds the gain at tt to +-1.0 dB so that the case would show. Path timing with the capture banks connected comes from the image bench, whose path deck
       (benches/image_paths.sp) has the capture node and its phie switch apart from the early node. In CI 8 its
       eight mismatch samples put the paths' sampling instants 4 to 23 ps apart (above the plan's 5 ps
       budget, while the deck's own floor without mismatch is about 11 ps, doc/failures/image-path-deck.md) and the
       8.32 MHz image 58.8 to 76.2 dB below the input (model), against 50 dB.
   * - B
     - No run applies mismatch to the calibration, so a large comparator offset passes the
       trimmed-Q row.
     - A fixed-seed mismatch run of comparator, divider and OTA, with the offsets fed into
       the model's search and its trimmed Q held to 25.2 to 30.8, is the rule for the model
       when it is built.
     - The comparator with its divider is a 30-sample row (``comparator_trip_mismatch``,
       unmet: trip-ratio sigma of at least 0.0154 against about 0.003), the OTA offset
       another (``ota_offset``), and ``make mismatch`` runs the whole section's search on
       8 samples, all inside 25.2 to 30.8. The calibration bench feeds the comparator, divider and OTA of each fixed-seed sample
       on transistors into the model's search, with the project row ``calibration_mismatch``. In CI 8 its
       four samples trimmed to codes 21, 12, 19 and 14 and Q 25.78 to 30.14, all inside 25.2 to 30.8,
       with comparator offsets of -7.8 to +8.4 mV.
   * - C
     - Q is never checked at a temperature other than that of the power-up trim.
     - The ring-down at each temperature extreme with the code found at the other, held to
       25.2 to 30.8, is the rule for the corner work.
     - The project row ``q_drift`` (row 17 of the next table) takes the ring-down at the
       other extreme with the code found, at every corner.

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
   * - 16
     - serious
     - The OTA's DC gain was 37.5 dB at 125 C and 46.7 dB at -40 C, so the loss per pass
       moved by 0.9% with temperature and a section trimmed cold lost about 5% of Q hot.
     - Both cascode pairs are gain-boosted, each side by one folded-cascode booster shared
       by both halves, with references copied from the bias block's replicas inside the OTA.
       A fixed 0.2 pF on each output keeps the light-load margin (doc/failures/ota-dc-gain.md).
     - Project row ``ota_dc_gain`` on dmloop, at least 50 dB at every corner. dmloop (signoff
       sim, commit 7764386): 71.0, 72.8, 59.3 and 63.1 dB at tt, ss_cold, ss_hot and ff_hot.
       The CI run's figures are in the README.
   * - 17
     - serious
     - The trim runs once, at power-up, and nothing measured Q after the temperature moves.
     - The startup bench is a command that runs the search and, once the logic reports its
       code, the ring-down at the other temperature extreme with that code, beside the rest
       of the search deck (scripts/startup.tcl).
     - Project row ``q_drift`` at every corner. Four-corner startup run of the merge of
       commits 9b1bd2c and 042632c: 27.33 at 125 C after tt, 27.05 at 125 C after ss_cold,
       28.76 at -40 C after ff_hot. After ss_hot the ring-down at -40 C stopped on a clock
       edge, and a copy of that deck with chgtol 3e-15 read 28.78.
   * - 18
     - serious
     - powerup stopped with 'timestep too small' on a phi1 edge at ss_cold and ss_hot.
     - The named node was only the first in ngspice's list. The charge floor chgtol of
       1e-13 C was three times a boosted switch gate's charge, so ngspice crossed the booster
       edges in 0.3 ns steps. The whole-section decks now run at chgtol 1e-14, the power-up
       and ring-down decks at 3e-15, and the vsum branch at 40 uA
       (doc/failures/powerup-bench-timestep.md, doc/failures/bias-vsum-settling.md).
       The search decks run with xtrtol 2, because with 3 two samples of the mismatch run
       stopped at 2.417 us (doc/failures/search-deck-mismatch-stall.md).
     - powerup at every corner: settle_us 0.45 at ss_cold and ss_hot and 0.77 at ff_hot
       (commit f821bf0), 0.52 at tt (commit 042632c). In CI 6 (commit 7410d9d, OTA
       extracted) settle_us read 0.52, 0.45, 0.52 and 0.73 at tt, ss_cold, ss_hot and ff_hot,
       and no deck stopped.
   * - 19
     - serious
     - The kick taps sagged, so V1 was 0.23 V instead of 0.34 V.
     - The reference string draws 150 uA, so each tap has under 2 kohm behind it, and vocm
       sits at 0.40 vdd, the middle of the first-cut OTA's range. The gain-boosted OTA's range
       is wider at both ends measured against the same gain floor, and was not used to move
       vocm again.
     - startup prints v1_v, out_min_v and out_max_v. Startup at commit 042632c: V1 0.333,
       0.316, 0.317 and 0.355 V at tt, ss_cold, ss_hot and ff_hot, outputs within 0.22 to
       0.67 V with the switching edges.
   * - 20
     - serious
     - The OTA noise on an output sample is captured with it, so its gain at f0 is 1/(1-a),
       not a/(1-a), and C1 was taken at code 16.
     - Terms corrected, C1 at the trimmed code, the resonance averaged over the band, the
       unshaped output-sampling term dropped (doc/failures/noise-estimate-ota-gain.md).
     - noise bench; tests/test_noise_estimate.tcl against a charge recursion in Tcl (pass,
       within 1%). With the first-cut OTA the estimate rose from 85.8, 93.4 and 103.9 uV to
       92.8, 101.0 and 112.4 uV at tt, ss_hot and ff_hot.
   * - 21
     - serious
     - switch_ron held vsum at 0.3 V, below the bias block's 0.36 to 0.63 V.
     - The bench takes vsum and vocm from the bias block and runs at every corner. No switch
       missed its budget, so none was resized (doc/failures/switch_ron-vsum-level.md).
     - Project rows ``switch_settling`` (largest time constant over its budget, at most 1)
       and ``track_ron`` (at most 1 kohm). switch_ron (commit 0fd5db2): 0.34, 0.41, 0.45
       and 0.33 of the budget and 277, 347, 375 and 274 ohm at tt, ss_cold, ss_hot and
       ff_hot.
   * - 22
     - minor
     - The loop benches modelled only the heavy load of phie high.
     - dmloop and cmloop run the heavy and the light load side by side and print the lower
       margin as pm_deg (doc/failures/ota-boosted-light-load-margin.md).
     - pm_differential and pm_common_mode at every corner. dmloop (commit 7764386): heavy
       83.9 to 85.2 and light 71.9 to 77.1 degrees. cmloop: heavy 84.6 to 109.4 and light
       76.7 to 108.1 degrees.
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

Findings on the drawn OTA and the model
---------------------------------------

The section with its drawn OTA, model, image run, logic and flow (commit e6a4718) was read
again with its netlists, benches, model decks, pending list and the wave files of a
clean-clone CI run, with short runs at ss_hot and tt.

.. list-table::
   :header-rows: 1
   :widths: 3 7 30 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by, with result
   * - 25
     - serious
     - The comparator's trip ratio had a sigma of at least 0.0117 under mismatch, 17 of 30
       samples outside 0.4961 to 0.5175. The StrongARM's cross-coupled devices gave most of
       it, and 3 sigma alone used the whole Q window.
     - A static pMOS preamplifier (128 x 1 um pair, gain 6.4 to 9.8 over the corners) ahead
       of a smaller StrongARM, with the divider tripled so that the pair's gate capacitance
       leaves the transfer near 0.5 (doc/failures/comparator-mismatch-offset.md). The offset
       stays untrimmed.
     - ``comparator_trip`` at every corner and ``comparator_trip_mismatch`` on 30 samples
       at tt. comparator_trip in CI 11: 0.5081 at all four corners; 30 samples at
       tt: 0.4996 to 0.5102, none outside. ``make mismatch`` on 8 samples of the whole
       section is in the README.
   * - 26
     - serious
     - At 125 C a readout step settled with a slow tail (1.0% short for 28 mV at ss_hot),
       and the model read it as a one-slot leak, Q 17.88 against 26.65 on transistors and a
       centre gain of -5.50 dB.
     - Most of the tail came from the settling deck's 1 Gohm servos, which lost to the
       switch leakage at 125 C. The nMOS cascodes are now 48 x 0.5 um, a quarter of the gate
       that the booster drives (doc/failures/ota-booster-settling-hot.md). The model reads a
       one-slot leak and a loss per pass from the two modes of a kicked block ring-down of
       the resonator, OTA, bias block, decoder and track-and-hold, at the search's amplitude
       and at a small one, and takes the rise of the loss with amplitude as its cubic
       (doc/failures/model-settling-tail-hot.md). Nothing is fitted to the ringdown bench.
       The main loop's own settling still missed at 125 C, so the input pair is now 64 um,
       which raises gm at ss_hot by about 30%.
     - Project row ``ota_settling`` on the settling bench at every corner; ``gain_model`` and
       ``q_model_agreement`` at every corner. CI 11 (commit d55de58, extracted): settling
       0.006%, 0.005%, 0.119% and 0.034% at tt, ss_cold, ss_hot and ff_hot; q_error 0.06%,
       0.06%, 0.18% and 0.00%; model gain -0.15, -0.12, -0.37 and -0.26 dB.
   * - 27
     - serious
     - The drawn OTA's margin row was held to the schematic because the bias block in its
       bench had no layout, and its pending reason blamed signoff.
     - The reason was reworded at once. The bias block is drawn in layout/bias.tcl with its
       sinks interdigitated round the reference, and both configurations list its layout.
       The loop deck then also held the readout's trim array and bootstrapped switches
       (finding 28), so those are drawn too (layout/trim_array.tcl, layout/boot_switch.tcl).
     - The ota configuration's ``pm_differential`` row, extracted with no schematic item.
       CI 11: SIGNOFF PASS, 63.3, 64.2, 65.5 and 62.6 deg at tt, ss_cold, ss_hot and ff_hot.
   * - 28
     - minor
     - dmloop and cmloop tied the feedback capacitors straight to the outputs and summing
       nodes, without the readout switches.
     - benches/common/readout.sp holds the readout loop with the resonator's real switches
       at both loads, and dmloop, cmloop, ota_offset, noise and the settling deck include it.
     - ``pm_differential`` and ``pm_common_mode`` at every corner. dmloop at commit
       d48395d, extracted: 68.8 deg at tt and 68.0 deg at ff_hot. With the 64 um input pair
       (CI 11): 62.3 to 64.8 deg, and cmloop 79.8 to 90.5 deg.
   * - 29
     - minor
     - The Q budget gave the split between the two modes as 0.7%, against 1.9% at ss_hot,
       and the ring-down deck's operating point needed ngspice's fallbacks.
     - The split is stated from the ringdown bench's q and q_fs8 (the README's results and
       Q budget). The ring-down deck guesses the bias levels with nodesets, so dynamic gmin
       stepping converges at every corner with the bias block extracted
       (doc/failures/ringdown-slow-cold-bcs-operating-point.md).
     - ringdown at every corner. CI 11 (commit d55de58): dynamic gmin stepping converged at
       all four corners with no fallback, and the split reads 1.9%, 1.6%, 1.7% and 1.2% at
       tt, ss_cold, ss_hot and ff_hot, over the plan's 1.1%. Without the nodesets, CI 10
       found no operating point at ss_cold.
   * - 30
     - serious
     - The OTA's two cascode boosters are feedback amplifiers of their own, and no bench
       showed their stability.
     - scripts/booster_loops.tcl breaks each booster's inputs in the netlist that signoff
       supplies. The faster boosters had 22 degrees in the pMOS booster's common-mode loop,
       so each booster output carries a cap_cmim (0.2 pF nMOS side, 0.34 pF pMOS side).
     - Project row ``booster_margin``, at least 60 deg at every corner. CI 11 (commit
       d55de58, extracted): 62.5, 62.9, 68.9 and 60.8 deg at tt, ss_cold, ss_hot and ff_hot.

Review of the preamplified comparator
-------------------------------------

The comparator's plan for finding 25 was read before it was built, with development decks at
tt, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 3 7 30 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by, with result
   * - 31
     - serious
     - The planned power-up measure (reset the nodes on phie while not armed) would erase V1,
       because armed is low in every hold slot. At ss_cold the hold latch came up set and the
       held nodes floated at 0.57 V until the V1 slot.
     - A clock detect inside the comparator holds the hold latch, the V2 latch and the
       evaluation flop clear until the first phie. At ss_cold vrst then stays at 0.285 V.
     - comparator_trip and the comparator bench at every corner, from the deck's own
       operating point. A real supply ramp was not simulated for the comparator alone; the
       powerup bench ramps the whole section.
   * - 32
     - serious
     - The floating plates pumped vrst while the nodes were reset (0.559 V in the V1 slot at
       ss_cold, 0.482 V at release).
     - Both plates are parked on vocm whenever the nodes are reset outside the V1 slot.
     - comparator_trip at every corner: 0.5081 at commit c500e66.
   * - 33
     - serious
     - The 16-slot hold read 1.45 mV at a held node at ff_hot against its 0.5 mV budget, from
       the preamplifier's outputs coupling back through its gate-drain capacitance.
     - The B plate stays on vocm from the V1 slot until the V2 slot, so each held node keeps
       about 1.8 pF to a driven node through the hold. No cascode was built.
     - comparator bench at every corner, commit bf1a4e3: 0.096, 0.164, 0.211 and 0.161 mV at
       tt, ss_cold, ss_hot and ff_hot.
   * - 34
     - serious
     - The offset budget held at tt only, because the preamplifier's gain falls to 5.6 at
       ss_hot with the planned pair.
     - The 128 um^2 pair, with the divider tripled to keep its transfer. Its gain at ss_hot
       is 6.36.
     - ``comparator_trip_mismatch`` samples tt only, so the other corners are not sampled.
       The StrongARM's share there is about 1.37 times that at tt.
   * - 35
     - serious
     - Listed parents hid the drawn trim array and switch. Drawn, ss_hot Q fell to 25.01,
       7.9% under the unchanged model.
     - Leaf cells only, shielded array, C1 recentred, larger boost capacitor.
     - ``q_model_agreement``, trim and switch rows. CI 15: 0.40%.
