# Curlew-IF

Curlew-IF is a 10.7 MHz switched-capacitor IF bandpass section for the IF strip of a car radio tuner on IHP SG13G2. One section is a fully differential second-order bandpass built as a three-path N-path resonator with orthogonal hardware modulation, after "A 10.7-MHz CMOS SC Radio IF Filter Using Orthogonal Hardware Modulation" (Quinn, van Hartingsveldt and van Roermund, IEEE Journal of Solid-State Circuits, December 2000, Sections III and IV). One telescopic OTA serves all three paths, so the amplifier adds no path mismatch. At power-up a small successive-approximation search trims a binary cap_cmim damping array so that the section Q is 28, and three sections in cascade replace the ceramic filters of today's IF chain.

The sample clock fs is 28.53 MHz. Each path runs at fs/3 and takes one slot in three, and output sample m obeys

    Vout(m) = [C1 Vin(m-1) - C2 Vout(m-4)] / (C1 + C2)

so the poles sit at fs/8 and 3fs/8 (10.699 MHz) with Q = (3 pi/2)/(-ln a), a = C2/(C1+C2). The centre gain of the samples is 1 for any C1, so the trim moves Q and leaves the gain alone. The section has a second passband at fs/8 and images around multiples of fs/3, which the continuous-time prefilter ahead of the IF strip must remove.

```
 inp/inn ──► th3: bootstrapped input switch per path and side ──► resonator: C1[k] + trim ‖ C2[k][bank]
             one early switch per side to vsum (opens at phie fall)      │  capture bus, own phie switch
                                                                         ▼
 phi1..3, phie ──► phase_decoder (bank bit, switch drives, cma/cmb)     ota (pMOS telescopic, SC CMFB) ──► outp/outn
 bias: vsum, vocm, kick taps, OTA references                             │
 outp/outn ──► comparator (divider D = Ca/Cb, StrongARM, latch) ──► cal_search (SystemVerilog) ──► trim, mute, quench, kick
```

## Results

The OTA is drawn, and every figure marked "CI 6" that comes from a bench with the OTA in it (the whole-section benches, dmloop, cmloop, noise and ota_offset) simulates it extracted from its layout (capacitance only, signoff's own extraction), with the other blocks as schematics. comparator_trip and switch_ron hold no OTA and are schematic. Runs of commits before ee015d9 (CI 2, run P and the older runs that the text names) come from the schematic throughout; the crossings and mismatch runs below simulate the OTA extracted, as each says. Rows marked "model" come from the real-number model (model/curlew_if.sv), whose parameters the same run takes from block simulations at the same corner. Figures marked "CI" are from a clean-clone `.ci/run` named under "CI run" below, which runs `signoff run` whole on each configuration. The whole-section decks run with KLU, reltol 2e-3 and chgtol 1e-14 (benches/common/transient.sp), the power-up and ring-down decks with chgtol 3e-15 (doc/failures/powerup-bench-timestep.md), and the search decks of startup and gain with xtrtol 2, because ngspice otherwise drops the time-step tolerance to 1 in a deck with XSPICE devices (doc/failures/section-bench-run-time.md, doc/failures/search-deck-mismatch-stall.md).

The datasheet (doc/datasheet.md) gathers these figures for a designer who uses the section, with its curves. "CI 8" is the clean-clone `.ci/run` of commit c8a5671 with an empty HOME on 8 cores: 143 tests passed and 0 failed, and `signoff run` ended SIGNOFF OPEN on both configurations with every failing row on signoff/pending. It read the same figures as CI 6 in every row that CI 6 had. "CI 6" is the clean-clone `.ci/run` of commit 7410d9d with an empty HOME on 8 cores: 68 tests passed and 0 failed, and `signoff run` ended SIGNOFF OPEN on both configurations with every failing row on signoff/pending.

| Row (limit) | tt | ss_cold | ss_hot | ff_hot | Bench, run |
|---|---|---|---|---|---|
| cal_cycles, at most 128 cycles | 107.06 | 107.06 | 107.06 | 107.06 | startup, CI 6 |
| q_trimmed, 25.2 to 30.8 | 28.59 | 27.64 | 27.43 | 28.06 | startup, CI 6 |
| trimmed code, printed | 14 | 16 | 14 | 14 | startup, CI 6 |
| q_drift, 25.2 to 30.8 (project row) | 28.02 at 125 C | 26.65 at 125 C | 28.65 at -40 C | 28.73 at -40 C | startup, CI 6 |
| q_untrimmed at code 16 (stretch), 25.2 to 30.8 | 27.60 | 27.67 | 26.65 | 27.16 | ringdown, CI 6 |
| f0_untrimmed, 10.6572 to 10.7428 MHz | 10.698 | 10.698 | 10.693 | 10.697 | ringdown, CI 6 |
| gain_tt, -1.5 to 1.5 dB (project row: -1.0 to 1.0 dB) | -0.14 | | | | gain, CI 6 |
| power_tt, at most 5 mW | 1.37 | | | | gain, CI 6 |
| pm_differential, at least 60 deg, lower of both loads | 71.9 | 75.0 | 75.4 | 69.5 | dmloop, CI 6 |
| pm_common_mode, at least 60 deg, lower of both loads | 88.2 | 78.2 | 95.9 | 110.3 | cmloop, CI 6 |
| ota_dc_gain, at least 50 dB (project row) | 70.8 | 72.7 | 59.4 | 62.6 | dmloop, CI 6 |
| powerup, at most 2 us | 0.52 | 0.45 | 0.52 | 0.73 | powerup, CI 6 |
| noise, at most 200 uVrms (an estimate) | 99.3 | | 121.5 | 135.6 | noise, CI 6 |
| comparator_trip, 0.4961 to 0.5175 (project row) | 0.5059 | 0.5059 | 0.5059 | 0.5038 | comparator_trip, CI 6, schematic |
| comparator_trip_mismatch, 0.4961 to 0.5175 in every sample (project row) | 0.4911 to 0.5229, 17 of 30 outside | | | | comparator_trip, CI 6, schematic, unmet |
| ota_offset, within 6 mV at 3 sigma (project row) | -5.09 to 5.17 | | | | ota_offset, CI 6 |
| switch_settling, at most 1 (project row) | 0.33 | 0.41 | 0.45 | 0.33 | switch_ron, CI 6, schematic |
| track_ron, at most 1000 ohm (project row) | 277 | 347 | 375 | 274 | switch_ron, CI 6, schematic |
| V1 of the search, budget 0.34 V, printed | 0.341 | 0.316 | 0.314 | 0.355 | startup, CI 6 |
| output range over the V1 and V2 slots, printed | 0.30 to 0.66 V | 0.29 to 0.64 V | 0.22 to 0.60 V | 0.23 to 0.67 V | startup, CI 6 |
| model Q against the ring-down at code 16, at most 5% | 1.51 | 1.44 | 32.9 (unmet) | 23.6 (unmet) | model, CI 8 |
| gain_model, -1.5 to 1.5 dB | 0.00 | 0.01 | -5.50 (unmet) | -3.35 (unmet) | model, CI 8 |
| code found by the model's search, printed | 16 | 16 | 0 | 5 | model, CI 8 |
| im3, at most 1% (stretch) | 0.0076 | 0.0077 | 0.0173 | 0.0077 | model, CI 8 |
| group_delay, three sections, at most 1 us (stretch) | 0.50 | 0.50 | 0.49 | 0.52 | model, CI 8 |
| image, at least 50 dB, 8 samples | 58.8 to 76.2 | | | | image, model, CI 8 |
| calibration_mismatch, 25.2 to 30.8, 4 samples (project row) | 25.78 to 30.14 (codes 21, 12, 19, 14) | | | | calibration, model, CI 8 |
| trim_lsb, at most 2.1% (project row) | 2.09 | 2.09 | 2.09 | 2.10 | model bench, CI 8, schematic |
| trim_range_down and trim_range_up, at least 20% and 40% (project rows) | 20.5 / 40.3 | 20.4 / 40.1 | 20.4 / 40.1 | 20.5 / 40.5 | model bench, CI 8, schematic |
| trim_monotonic, no code where C1 falls (project row) | 0 | 0 | 0 | 0 | model bench, CI 8, schematic |
| logic_bench and logic_reset, 0 | 0 and 0 | | | | logic, CI 8, RTL and routed netlist |
| flow_violations, flow_latches (project row), 0 | 0 and 0 | | | | flow, CI 8 |
| flow_slack_slow and flow_slack_fast, at least 0 ns | 0.353 and 0.090 | | | | flow, CI 8 |

q_drift after ss_cold and q_untrimmed at ss_hot are the same ring-down (ss, 1.14 V, 125 C, code 16) and read the same 26.65. The noise row takes C1 at the codes in the table, and its OTA term dominates. The planted circuit faults (Ca and Cb swapped in the comparator's divider, and a trim unit on the summing plate) failed the comparator_trip and trim_monotonic rows, the planted logic fault (sv2 one slot late) failed logic_bench, and the planted layout fault failed lvs, as they must (CI 8). With the OTA extracted, the search at tt ends on code 14 where the schematic OTA gave 16 (CI 2); its last decisions at tt are near ties (doc/failures/section-bench-run-time.md).

"CI 2", the clean-clone run of commit 854f14c with the OTA as a schematic, read q_trimmed 27.73, 27.77, 27.79 and 28.31, q_drift 27.31, 26.93, 28.77 and 28.76, pm_differential 73.6, 76.4, 76.9 and 71.7 deg and ota_dc_gain 70.9, 72.9, 59.4 and 62.6 dB at tt, ss_cold, ss_hot and ff_hot, and gain_tt -0.10 dB.

## CI run

CI 8 took 37.8 minutes on 8 cores. `signoff run` of the section took 11,435 s of user time (190.6 CPU-minutes), over the 150 CPU-minutes that keep CI within two hours on a 2-core machine and over the 30-minute aim (ci_cpu_time on signoff/pending). It added the model bench at four corners (about 5 CPU-minutes each, 3 of them in its transistor ring-down at code 16), the planted trim fault, which reruns the model bench at every corner, the image bench (8 samples of about 2.4 CPU-minutes), the calibration bench (4 samples of about 2.4 CPU-minutes), and the logic and flow benches (seconds, after the 80 CPU-seconds of `make flow`). The tables below are from CI 6. CI 6 took 20.3 minutes on 8 cores. `signoff run` of the section took 9,201 s of user time (153.3 CPU-minutes) and that of the OTA's configuration 55 s, over the 150 CPU-minutes that keep CI within two hours on a 2-core machine; this is on signoff/pending (ci_cpu_time, doc/failures/ci-cpu-time-extracted-ota.md). CI 3 (commit b086bb5) was green too and took 21.5 minutes and 9,801 s. CI 4 (commit 3af90dc) and CI 5 (commit cfb41fb) simulated the OTA from two merged netlists, and failed ota_offset and two decks at ss_cold; that change was taken back. CI 2 took 19.4 minutes and 8,409 s with the OTA as a schematic. The runs of CI 6, each with up to seven others on the machine, in minutes:

| Bench | tt | ss_cold | ss_hot | ff_hot | CPU-minutes |
|---|---|---|---|---|---|
| startup, the search | 14.3 | 15.1 | 14.1 | 13.9 | |
| startup, the drift ring-down | 3.8 | 4.1 | 4.0 | 3.7 | 72.9 in all |
| gain | 14.4 | | | | 14.4 |
| powerup | 6.9 | 6.7 | 6.5 | 5.7 | 25.9 |
| ringdown | 3.9 | 4.2 | 4.2 | 4.7 | 17.0 |
| comparator_trip, 4 corners and 30 samples, about 0.5 min each | | | | | 17.8 |
| every other bench | | | | | 3.9 |

The drift ring-down adds no more than the ringdown bench takes. gain finishes within its 15-minute limit. startup takes 17.7 to 19.2 minutes against its 15-minute limit, and its search and powerup miss their aims of 10 and 3 minutes; these are on signoff/pending (bench_time).

## Layout

The OTA is the drawn core (layout/ota.tcl, `make layout`, which writes build/layout/ota.gds). Its devices come from the kit's own Magic generators, and the script places and wires them without a router. The devices sit in sixteen horizontal bands, nMOS below and pMOS above, each band with its own substrate or well tap. A band has one metal3 track for every net that it uses. Sources, drains and bulk taps reach their tracks below the band on metal2 strips, and gates reach theirs above the band on metal1 from the gate bar. Every track runs right to its net's metal4 trunk in a channel beside the bands, and the six MIM capacitors reach their trunks on metal5. The 13 ports are labelled on the top ends of their trunks.

Matching is drawn where the offset and the common mode depend on it:
- The input pair is four 2-finger pieces per side in one band, in the order dummy A B B A A B B A dummy, inside the n-well of the tail node.
- The nMOS loads are interleaved A B B A A B B A in one band, and the nMOS and pMOS cascodes in two bands of A B B A each, so that each pair shares its centroid. Each pMOS cascode piece sits in the well of its own source.
- The CMFB sense capacitors sit side by side at equal size, as do the refresh capacitors.

The simulated netlist is signoff's own capacitance-only extraction, in which Magic makes every gate finger a device of its own (325 MOS instances against the schematic's 60). That makes each whole-section deck about 18% slower than with the schematic OTA. Two netlists with the fingers merged back were tried and dropped (doc/failures/ci-cpu-time-extracted-ota.md).

The layout takes 90.7 by 167.5 um (15,195 um2 of drawn area, as lvs reports it). `signoff run signoff/ota.toml` on commit ee015d9 gave zero DRC errors in the kit's KLayout deck, an LVS match of 66 devices and 13 ports, and a capacitance-only extraction of which 105 to 165 fF sits on each node of the signal path (mostly source to drain strips of the wide devices). In CI 3 (the same layout) signoff's pex figure ota.wiring_fF read 1,904 fF of wiring in all. The planted layout fault (tests/faults/layout_pair_gates_swapped.patch) swaps the gates of two input-pair pieces, and lvs refuses it. doc/ota_layout.png is drawn by scripts/layout_png.py through `make layout-png` from the GDS of the same commit.

The bias block is not drawn. In signoff/ota.toml the dmloop deck needs it, so signoff holds the OTA's row to the schematic although the OTA in that deck is the extracted one.

## Mismatch

Each mismatch run draws every device of the kit's mismatch library with signoff's fixed seeds, at tt.

The comparator with its divider (`signoff sim signoff/curlew_if.toml comparator_trip --corner tt --samples 30`, commit 0fd5db2) misses its share of the Q budget. The band for the trip ratio is 0.4961 to 0.5175 (the 2.6% of Q for the comparator offset and 0.5% for the divider around D = 0.507), and 20 of the 30 samples lay outside it, with a sigma of at least 0.0154 against about 0.003. With the wider node reset switches, CI 6 (schematic, the comparator holds no OTA) read 0.4911 to 0.5229 with 17 of 30 outside and a sigma of at least 0.0117 (the bisection window clips the extremes). Four redesigns were tried (doc/failures/comparator-mismatch-offset.md). Meeting the share needs an offset-stored comparator or one whose latch sits behind a preamplifier with real gain.

The OTA's input-referred offset (`signoff sim signoff/curlew_if.toml ota_offset --corner tt --samples 30`, commit 0f01218, gain-boosted OTA with 96 x 1 um nMOS cascodes) had a sigma of 1.73 mV, -5.25 to 5.16 mV at 3 sigma against the 6 mV budget, on the schematic. With the OTA extracted, CI 6 read -5.09 to 5.17 mV. Through the ring-down (0.27 Vos) that is 1.1% of Q against 1.3%. With the 48 x 0.5 um nMOS cascodes of the first boosted version the sigma was 2.09 mV and the row missed (doc/failures/ota-offset-boosters.md), and the first-cut OTA gave 1.40 mV.

The whole section's search under mismatch (`make mismatch`: the search and its ring-down, 8 samples at tt) was run on commit a254db6, with the OTA extracted and the other blocks schematic, eight runs at once on the 8-core machine, in 13.2 minutes. Seven of the eight samples trimmed into 25.2 to 30.8. Sample 2 trimmed to code 10 and Q 30.92, above the limit, and stays in as a listed miss (signoff/pending, mismatch_search_sample_2). The comparator's offset shows as a spread of nine codes.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| code | 16 | 10 | 14 | 14 | 16 | 12 | 12 | 18 |
| Q after trim | 27.64 | 30.92 (miss) | 28.49 | 28.66 | 27.34 | 29.68 | 29.65 | 26.71 |
| V1 (V) | 0.334 | 0.341 | 0.340 | 0.340 | 0.332 | 0.342 | 0.341 | 0.334 |

Without mismatch the same section trimmed to code 14 at tt (start-up run of doc/failures/search-deck-mismatch-stall.md), so the offset moved the code by -4 to +4 and the Q by -6.6% to +8.1% of the nominal 28.59. On commit 5fba0f9, with xtrtol 3 in the search deck, samples 2 and 3 stopped at 2.417 us; the search decks now run with xtrtol 2 (doc/failures/search-deck-mismatch-stall.md).

## Crossings

`make crossings` ran each block's shortest bench once at five crossings that the signed-off corners leave out, on commit a866d69 (the OTA extracted, the comparator with its 4 um node reset switches, the other blocks schematic) with four runs at once, in 17.9 minutes.

| Crossing | process, supply, temperature, passives | dmloop pm / DC gain | cmloop pm | comparator trip, droop | switch_settling / boot Ron | powerup settle | ringdown q, f0 |
|---|---|---|---|---|---|---|---|
| slow_cold_bcs | ss, 1.14 V, -40 C, bcs | 71.8 deg / 71.6 dB | 88.3 deg | 0.5051, 0.150 mV | 0.38 / 394 ohm | 0.49 us | no operating point, see below |
| slow_hot_bcs | ss, 1.14 V, 125 C, bcs | 72.4 deg / 56.7 dB | 116.5 deg | 0.5051, 0.189 mV | 0.41 / 412 ohm | 0.66 us | 26.30, 10.692 MHz |
| fast_hot_low | ff, 1.14 V, 125 C, bcs | 70.2 deg / 60.2 dB | 112.7 deg | 0.5032, 0.299 mV | 0.36 / 331 ohm | 0.70 us | 26.79, 10.696 MHz |
| fast_hot_low_wcs | ff, 1.14 V, 125 C, wcs | 73.4 deg / 64.0 dB | 93.9 deg | 0.5037, 0.324 mV | 0.39 / 309 ohm | 0.59 us | 27.00, 10.696 MHz |
| fast_cold_wcs | ff, 1.26 V, -40 C, wcs | 73.0 deg / 75.4 dB | 77.0 deg | 0.5056, 0.128 mV | 0.30 / 212 ohm | 0.56 us | 27.81, 10.699 MHz |

Every block holds its rows at every crossing, except that the ring-down deck at slow_cold_bcs stops before its first time step. KLU finds no operating point there with the extracted OTA, while the default solver does, and a copy of the deck run with it read q 27.53 and f0 10.698 MHz (doc/failures/ringdown-slow-cold-bcs-operating-point.md). The case is listed in signoff/pending (crossing_ringdown_slow_cold_bcs).

The comparator used to break at fast_cold_wcs. A bench trial that starts with the divider plates below ground pumped the reset reservoir to 0.65 V, and the 1 um node reset switches released the held nodes 54 mV apart, so the 16-slot bench tripped at 0.450. With 4 um switches the nodes settle within the V1 slot (doc/failures/comparator-fast-cold-crossing.md). comparator_trip reads 0.5059 there and the same as before at the signed-off corners, apart from tt, which moved one bisection step to 0.5059.

## Q budget

The search trims Q to 28 within 10%. The table keeps the plan's shares and sets the figures of this design beside them. Systematic terms add, random terms (offsets, noise) add as root sum of squares.

| Term | Share of Q | This design | Source |
|---|---|---|---|
| SAR quantisation, half an LSB near code 8 | 1.0% | 0.95% | ringdown at codes 8 and 16, tt (doc/design_review.rst, row 13) |
| comparator offset, 3 mV at 3 sigma on D V1 | 2.6% | about 10% at 3 sigma, with the divider (sigma at least 0.0117 in CI 6) | comparator_trip, 30 samples (above) |
| OTA offset through the ring-down, 0.27 Vos | 1.3% | 1.1% | ota_offset, 30 samples (above) |
| divider ratio, MIM matching and plate parasitics | 0.5% | in the comparator figure | comparator_trip, 30 samples |
| comparator node droop over 16 slots at ff_hot | 0.5% | 0.21 mV of droop against 0.5 mV | comparator at ff_hot, commit 0fd5db2 |
| noise on V1 and V2, 3 sigma | 0.8% | not simulated | ngspice's transient is noiseless |
| kick and charge injection | 1.0% | inside the trimmed-Q figures | startup |
| settling leak between the two modes | 1.1% | within 0.7% | ringdown, q against 3 q_fs8 |
| ring-down measurement | 0.5% | within 0.04% on known answers | tests/test_measurements.tcl |
| simulator tolerance of the whole-section decks | 1.0% (added) | Q reads 0.47% low against reltol 1e-4 | ringdown at tt, doc/failures/section-bench-run-time.md |
| sum, systematic and random apart | 8.6% | | |
| sum of every term, against 10% | 10.3% | | |

The first cut's whole-section decks ran at reltol 1e-3 and read Q 1% high against reltol 1e-4. That bias is now a budget term of its own, which takes the sum of every term to 10.3%, past the 10% limit. The comparator offset is the term that breaks the budget in fact, and the whole-section mismatch run shows the trimmed Q moving by up to 8.1% with it, and one of its eight samples trimming above 30.8.

## Running

The project needs the `signoff` command (the project's sign-off; only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is on the pending list), ngspice 45 with XSPICE d_cosim and its Icarus library ivlng.so, Icarus Verilog 13, Magic, netgen and KLayout (which signoff and the layout script call), tclsh 8.6 with tcllib, GNU make, OpenROAD and Yosys with the OpenROAD flow scripts under `FLOW_HOME` (platform ihp-sg13g2, for `make flow`) and the IHP SG13G2 kit under `PDK_ROOT`. `.ci/run` installs the Debian packages and checks the rest. `make datasheet RUN=build/signoff/curlew_if LABEL=...` redraws the datasheet's plots from a run's bench folders and needs gnuplot (Debian's gnuplot-nox), which CI does not use.

Set up and run the main job, the whole section's start-up search and ring-down at the typical corner:

    make rtl && make startup

Run the tests, then `signoff run` on every configuration in signoff/, as CI does:

    make ci

`make test` runs only the measurement tests, `make bench BENCH=ringdown CORNER=ss_cold` runs one bench at one corner, and `make review` repeats the design-review runs outside sign-off. Two longer runs stay outside CI: `make mismatch` runs the whole section's search on 8 fixed-seed mismatch samples at tt (review/mismatch.toml), and `make crossings` runs each block's shortest bench at the crossings of the specification's ranges that the signed-off corners leave out (review/crossings.toml). Both write build/review/NAME.txt.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V |
| inp, inn | input | differential input, common mode near the previous section's vocm |
| outp, outn | output | differential output, held for a slot, drives the next section's C1 |
| phi1, phi2, phi3 | input | non-overlapping path phases, 9.51 MHz, one slot high |
| phie | input | early phase at 28.53 MHz, falls 3 ns before each slot ends |
| ibias | input | 10 uA into the pin |
| rst_n | input | low holds code 16 and lets the section filter untrimmed |
| done | output | high once the search has finished and the input is connected |
| trim[4:0] | output | damping code, for test |

In ngspice the analog section is `curlew_if` (ip/curlew_if.sp) with the search logic's outputs on its `lg_*` pins, and the logic runs in Icarus through d_cosim (benches/common/logic.sp). The logic reaches the analog blocks only through standard-cell buffers.

## Blocks

| File | Block |
|---|---|
| ip/th3.sp | three-path track-and-hold, one bootstrapped input switch and booster per path and side, mute by shorting the p and n input plates, one nMOS early switch per side to vsum |
| ip/resonator.sp | C1 of 230.9 fF plus trim per path and side, six C2 banks of 1.81 pF per side, nMOS summing-side switches, bootstrapped output-side switches, a capture bus per side with store, clear (quench) and kick switches and its own phie-timed switch to vsum |
| ip/trim_array.sp | binary 5-bit array of 2 x 2 um cap_cmim units, switched on the summing plate |
| ip/boot_switch.sp | bootstrapped nMOS switch, gate at the source voltage plus vdd |
| ip/ota.sp | pMOS-input telescopic OTA with switched-capacitor CMFB, both cascode pairs gain-boosted by a folded-cascode booster for each side, 0.2 pF on each output |
| layout/ota.tcl | the OTA's layout in Magic, from the kit's device generators |
| ip/bias.sp | OTA references, vsum that follows the pMOS threshold, vocm and the kick taps from an rppd string, reservoir capacitors |
| ip/comparator.sp | charge-redistribution divider (D = Ca/Cb), pMOS-input StrongARM, SR latch |
| ip/phase_decoder.sp | bank flip-flop and switch drives from the kit's standard cells |
| ip/curlew_if.sp | the top, with estimated wire loads between blocks |
| rtl/cal_search.sv | the search: synchroniser, mute, five 20-slot trials MSB first, done and trim[4:0]; reset holds code 16 |

## Calibration

While rst_n is low the code is 16 and the section filters. Once rst_n rises the logic synchronises it, mutes the inputs and runs five trials, MSB first. A trial quenches the resonator for three slots, kicks it from the kick taps, samples V1 four slots later on the comparator's divider and V2 sixteen slots after that, at the same phase of both resonances. V2 above D V1 means too little damping, so the trial bit is kept. D is 0.507, half an LSB below a^4. In the ideal circuit V2 = a^4 V1 whatever the mix of the two resonances, because the ring-down obeys Vout(m+4) = -a Vout(m). The search ends 107 to 108 sample-clock cycles after reset is released, because the decision on V2 in slot 23 is read on the phie fall that ends slot 24.

## Measurements

The ring-down Q, the centre gain and the power-up settling time are our own measurements (scripts/ringdown.tcl, scripts/gain.tcl, scripts/settle.tcl), tested by tests/test_measurements.tcl and tests/test_settle.tcl on signals with known answers. The ring-down fits the output samples at phie fall with a fourth-order linear recursion and reads Q and frequency from its poles, so it reports the 3fs/8 resonance (q, f0_mhz) and the fs/8 one (q_fs8) separately.

The gain is the steady amplitude of the output samples at phie fall over that of the input at the same instants. The tone is still building up when the window opens, so the output samples are fitted with the section's own fourth-order recursion driven by the tone, and the steady response at the tone's frequency is taken from that fit. The build-up then rings at the section's poles, as it does in the circuit, whatever the tone's frequency. The held output seen by an analyser carries the zero-order hold as well, sin(3 pi/8)/(3 pi/8) or -2.1 dB at f0.

The startup bench is a command (scripts/startup.tcl). It runs the search deck with signoff's corner header and cell netlist, reads the code that the search found, and then runs the ring-down deck with that code at the other end of the temperature range: 125 C after a search at tt or a cold corner, -40 C after a hot one. That ring-down gives q_drift, so each corner searches once. tests/test_startup.tcl checks how the command builds its decks and reads the code.

The noise figure is an estimate from .noise in the readout phase plus the kT/C terms (scripts/noise_estimate.tcl), because ngspice has no periodic noise analysis. kT/C1 reaches the output through b/(1-a), kT/C2 through a/(1-a), and the OTA's folded wideband noise through 1/(1-a), because an output sample's noise is captured into C2 with it. C1 is taken at the code that the search found at each corner with the OTA extracted (14 at tt, ss_hot and ff_hot and 16 at ss_cold, in the start-up runs of doc/failures/search-deck-mismatch-stall.md), given in the bench's post command. Benches share no results, so these codes must follow the search by hand. tests/test_noise_estimate.tcl checks each term against a charge recursion of the sampled section run in Tcl with fixed seeds, and the folding on an RC case whose answer is kT/C.

## Open items

signoff/pending lists every row that is not met, each with its reason, and CI prints it. Every part of the specification is built. Not met: the model's centre gain and Q at the two hot corners, where the OTA's slow settling tail reads as a one-slot leak of 3 to 5% (doc/failures/model-settling-tail-hot.md), the comparator's offset under mismatch (and with it one of the eight whole-section mismatch samples, which trims above 30.8), the ring-down at the slow, cold, bcs crossing (no operating point with KLU), the bench times, CI's CPU time and the simulator tolerance against the Q budget. The OTA configuration's loop row stays open because signoff holds it to the schematic while the bias block in its deck is not drawn (a 'tool:' row). The four planted faults are in: two in circuits (tests/faults/comparator_divider_swap.patch and tests/faults/trim_unit_wrong_plate.patch, which moves the model bench's C1 by code), one in the layout (tests/faults/layout_pair_gates_swapped.patch) and one in the logic (tests/faults/logic_v2_late.patch). doc/design_review.rst keeps the review's findings with the run that covers each, and doc/failures/ keeps a note on each design failure met so far.
