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
 outp/outn ──► comparator (divider D = Ca/Cb, preamplifier, StrongARM, latch) ──► cal_search (SystemVerilog) ──► trim, mute, quench, kick
```

## Results

"CI 15" is the clean-clone `.ci/run` of commit 24b4422 with an empty HOME on 8 cores, the run that every figure below comes from. Every bench simulates the four drawn blocks (the OTA, the bias block, the trim array and the bootstrapped switch) from their extracted layouts wherever it holds them (capacitance only, signoff's own extraction). The other devices are schematics: the capacitors and plain switches of the track-and-hold, resonator and comparator around the drawn blocks, and the phase decoder's standard cells. signoff prints a row as met "on the schematic" whenever a schematic block is in its bench. Rows marked "model" come from the real-number model (model/curlew_if.sv), whose parameters the same run takes from block simulations at the same corner. The whole-section decks run with KLU, reltol 2e-3 and chgtol 1e-14 (benches/common/transient.sp), the power-up and ring-down decks with chgtol 3e-15, and the search decks with xtrtol 2 (doc/failures/search-deck-mismatch-stall.md). The datasheet (doc/datasheet.md) gathers these figures for a designer who uses the section.

| Row (limit) | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|
| cal_cycles, at most 128 cycles | 107.06 | 107.06 | 107.06 | 107.06 | startup |
| q_trimmed, 25.2 to 30.8 | 27.40 | 27.53 | 27.30 | 27.33 | startup |
| trimmed code, printed | 16 | 16 | 14 | 15 | startup |
| q_drift, 25.2 to 30.8 (project row) | 26.90 at 125 C | 26.58 at 125 C | 28.47 at -40 C | 28.01 at -40 C | startup |
| q_untrimmed at code 16, 25.2 to 30.8 | 27.33 | 27.49 | 26.58 | 26.87 | ringdown |
| q_fs8 at code 16, printed | 9.456 | 9.503 | 9.266 | 9.298 | ringdown |
| f0_untrimmed, 10.6572 to 10.7428 MHz | 10.696 | 10.696 | 10.693 | 10.695 | ringdown |
| gain_tt, -1.5 to 1.5 dB (project row: -1.0 to 1.0 dB) | -0.23 | | | | gain |
| power_tt, at most 5 mW | 1.50 | | | | gain |
| pm_differential, at least 60 deg, lower of both loads | 63.7 | 64.6 | 65.2 | 62.9 | dmloop |
| pm_common_mode, at least 60 deg, lower of both loads | 83.4 | 80.8 | 85.6 | 90.6 | cmloop |
| ota_dc_gain, at least 50 dB (project row) | 69.7 | 72.6 | 55.4 | 60.4 | dmloop |
| booster_margin, at least 60 deg (project row) | 62.5 | 62.8 | 68.8 | 60.9 | booster |
| ota_settling, at most 0.3% (project row) | 0.009 | 0.021 | 0.204 | 0.046 | settling |
| powerup, at most 2 us | 0.52 | 0.42 | 0.45 | 0.70 | powerup |
| noise, at most 200 uVrms (an estimate) | 128.5 | | 165.4 | 178.4 | noise |
| comparator_trip, 0.4961 to 0.5175 (project row) | 0.5081 | 0.5081 | 0.5081 | 0.5081 | comparator_trip |
| comparator_trip_mismatch, 0.4961 to 0.5175 in every sample (project row) | 0.4996 to 0.5102, none of 30 outside | | | | comparator_trip |
| ota_offset, within 6 mV at 3 sigma (project row) | -3.68 to 3.47 mV | | | | ota_offset |
| switch_settling, at most 1 (project row) | 0.33 | 0.42 | 0.46 | 0.33 | switch_ron |
| track_ron, at most 1000 ohm (project row) | 283 | 360 | 387 | 276 | switch_ron |
| V1 of the search, budget 0.34 V, printed | 0.332 | 0.315 | 0.316 | 0.354 | startup |
| output range over the V1 and V2 slots, printed | 0.30 to 0.66 V | 0.27 to 0.64 V | 0.24 to 0.60 V | 0.22 to 0.67 V | startup |
| q_model_agreement, at most 5% | 0.16 | 0.05 | 0.40 | 0.02 | model |
| q_fs8 of the model against the ring-down's, printed | 9.429 / 9.456 | 9.448 / 9.503 | 9.304 / 9.266 | 9.380 / 9.298 | model |
| gain_model, -1.5 to 1.5 dB | -0.21 | -0.19 | -0.58 | -0.36 | model |
| code found by the model's search, printed | 16 | 17 | 13 | 14 | model |
| im3, at most 1% (stretch) | 0.26 | 0.56 | 0.66 | 0.65 | model |
| group_delay, three sections, at most 1 us (stretch) | 0.50 | 0.48 | 0.54 | 0.53 | model |
| image, at least 50 dB, 8 samples | 52.1 to 58.8 | | | | image, model |
| calibration_mismatch, 25.2 to 30.8, 4 samples (project row) | 27.44 to 27.96 (codes 16, 16, 17, 16) | | | | calibration, model |
| trim_lsb, at most 2.1% (project row) | 2.04 | 2.04 | 2.04 | 2.05 | trim |
| trim_range_down and trim_range_up, at least 20% and 40% (project rows) | 20.8 / 41.3 | 20.7 / 40.9 | 20.7 / 40.9 | 20.9 / 41.7 | trim |
| trim_monotonic, no code where C1 falls (project row) | 0 | 0 | 0 | 0 | trim |
| logic_bench and logic_reset, 0 | 0 and 0 | | | | logic, RTL and routed netlist |
| flow_violations, flow_latches (project row), 0 | 0 and 0 | | | | flow |
| flow_slack_slow and flow_slack_fast, at least 0 ns | 0.353 and 0.090 | | | | flow |

The ring-down's two modes split by 3.8% at tt and ff_hot, 3.7% at ss_cold and 4.6% at ss_hot (q against three times q_fs8), against 1.2% to 1.9% while the trim array and bootstrapped switch were simulated as schematics. The noise row takes C1 at the code that the search finds at each corner, given by hand in the bench's post command, because benches share no results. Those codes (16, 16, 14 and 15) are the ones that the search found in CI 15.

## CI run

CI 15 (commit 24b4422) was green. Both configurations ended SIGNOFF PASS: the section with every spec item met and its 3 planted faults caught, and the ota configuration with drc, lvs and pex of all four drawn blocks, its margin row extracted at every corner and its planted layout fault caught. tests/run_all.tcl passed 177 tests. The whole CI took 32.1 minutes on 8 cores and 225.9 CPU-minutes of user time, and the section's `signoff run` 29.3 minutes and 220.8 CPU-minutes. The wall time is over the 30-minute aim and the CPU time over the 150 CPU-minutes that keep CI within two hours on a 2-core machine, so ci_cpu_time stays on signoff/pending (doc/failures/ci-cpu-time-extracted-ota.md). Taken from the times of the files in each run folder, startup took 12.8 to 14.2 minutes a corner, gain 13.2 minutes and powerup 4.9 to 5.4 minutes, so every bench stayed within its 15-minute limit. The start-up bench is within 10% of that limit and moves with the machine's load: it took 14.7 to 15.6 minutes a corner in CI 13 on the same circuits. Every deck's operating point was read from its ngspice notes, and none came from ngspice's transient fallback (doc/failures/ss-cold-operating-point.md, doc/failures/image-paths-operating-point.md).

## Layout

Four blocks are drawn, each by a short Magic script from the kit's own device generators (`make layout` writes build/layout/NAME.gds): the OTA (layout/ota.tcl), the bias block (layout/bias.tcl), the damping trim array (layout/trim_array.tcl) and the bootstrapped switch (layout/boot_switch.tcl). The scripts place and wire the devices without a router, and the drawing procedures that they share (bands, tracks, trunks and capacitors) are in layout/draw.tcl.

In the OTA the devices sit in horizontal bands, nMOS below and pMOS above, each band with its own substrate or well tap. A band has one metal3 track for every net that it uses. Sources, drains and bulk taps reach their tracks below the band on metal2 strips, and gates reach theirs above the band on metal1 from the gate bar. Every track runs right to its net's metal4 trunk in a channel beside the bands, and the MIM capacitors reach their trunks on metal5. The ports are labelled on the top ends of their trunks.

Matching is drawn where the offset and the common mode depend on it:
- The input pair (64 x 0.35 um a side, 16 fingers) is four 4-finger pieces per side in one band, in the order dummy A B B A A B B A dummy, inside the n-well of the tail node.
- The nMOS loads are interleaved A B B A A B B A in one band, and the nMOS and pMOS cascodes in two bands of A B B A each, so that each pair shares its centroid. Each pMOS cascode piece sits in the well of its own source.
- The CMFB sense capacitors sit side by side at equal size, as do the refresh capacitors.
- In the bias block the seven 10 uA sinks are interdigitated, with two vsum sinks either side of the reference and dummies at both ends. The reference string's four rppd pieces stand side by side at equal width. Magic writes rppd without the EXTBlock layer, so scripts/layout_extblock.py adds it in KLayout.
- In the trim array the 31 units of 1.96 um square stand in two rows on one bottom-plate sheet, every column holding one bit. Bits 4, 3 and 2 take column groups mirrored about the middle, bits 1 and 0 sit in the middle columns, and dummies close both ends. A grounded TopMetal1 shield stands between every two columns of different bits, because an off bit's top plate would otherwise couple to an on neighbour, which sits at the summing plate, and make the small bits look larger than they are. Each group of columns has its own switch piece under it, 0.15 um wide for every unit it serves, and the two halves of bits 2 to 4 are joined by metal4 ties over the array.
- In the bootstrapped switch the charger and the top switch, whose bulk is the boosted node, sit in an n-well of their own. The devices on the boosted node stand at the ends of their bands, and its tracks run only beside nets that rise with it, so that its wiring does not pull against the boost.

The simulated netlist is signoff's own capacitance-only extraction, in which Magic makes every gate finger a device of its own. That makes each whole-section deck about 17% slower than with the schematic OTA, and a netlist with the fingers merged back moved the loop bandwidths by 3 to 6%, so it is not used (doc/failures/ci-cpu-time-extracted-ota.md).

| Block | Drawn area | Extracted wiring | Where it is simulated extracted |
|---|---|---|---|
| ota | 15,698 um2 | 1,924 fF | both configurations |
| bias | 24,628 um2 | 551 fF | both configurations |
| trim_array | 2,626 um2 | 144 fF | both configurations |
| boot_switch | 1,518 um2 | 79 fF | both configurations |

Areas and wiring are those that `signoff run signoff/ota.toml` reported in CI 15. There drc, lvs and pex passed on all four blocks, and lvs refused the planted layout fault (tests/faults/layout_pair_gates_swapped.patch, which swaps the gates of two input-pair pieces). doc/ota_layout.png (`make layout-png`) and doc/trim_array_layout.png are drawn by scripts/layout_png.py from the GDS files.

The section's configuration lists only leaf blocks as cells, and the decks include the track-and-hold, resonator and comparator around them, so every trim array and bootstrapped switch of the section is simulated from its layout. The trim array's wiring adds about 14 fF to C1 at code 16, so the fixed part of C1 is 228.0 fF (12.275 um square), and C1 at code 16 is 332.1 fF at tt on the trim bench as on the schematic. Without the shields the drawn array missed trim_lsb and trim_range_down, and the first switch layout lost a fifth of its boost to the wiring on its gate node (doc/failures/trim_array-layout-wiring.md, doc/failures/boot_switch-layout-boost.md).

## Mismatch

Each mismatch run draws every device of the kit's mismatch library with signoff's fixed seeds, at tt.

The comparator now has a static pMOS preamplifier (128 x 1 um pair, gain 6.4 to 9.8 over the corners) ahead of a smaller StrongARM, and its divider is three times the first cut so that the pair's gate leaves the transfer near 0.5 (doc/failures/comparator-mismatch-offset.md). On its 30 samples at tt, comparator_trip_mismatch read 0.4996 to 0.5102, none of 30 outside in CI 15. The row samples tt only. The preamplifier's gain falls to 6.36 at ss_hot, where the StrongARM's share is about 1.37 times that at tt, and that corner is not sampled.

The OTA's input-referred offset reads -3.68 to 3.47 mV at 3 sigma about the mean on its 30 samples at tt (ota_offset, CI 15). The same 30 samples at ff_hot, run outside CI on the settling branch's last commit (4e3c28c, the same OTA, with the trim array and bootstrapped switch as schematics), read -5.33 to 5.10 mV against the 6 mV budget. With the 32 um input pair they had read -6.07 to 5.75 mV.

`make mismatch` (the whole section's search and its ring-down on 8 fixed-seed samples at tt, review/mismatch.toml) ran on commit d55de58, before the trim array and bootstrapped switch were simulated from their layouts, with the OTA and bias block extracted and the other blocks schematic, eight runs at once on the 8-core machine, in 13.2 minutes and 101 CPU-minutes. Every sample trimmed into 25.2 to 30.8, within codes 14 to 16:

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| code | 15 | 16 | 16 | 16 | 15 | 15 | 14 | 15 |
| Q after trim | 28.00 | 27.66 | 27.57 | 27.77 | 28.15 | 28.06 | 28.58 | 27.71 |
| V1 (V) | 0.342 | 0.332 | 0.334 | 0.331 | 0.339 | 0.339 | 0.341 | 0.341 |

With the 32 um input pair the same run (commit d62d041) trimmed to 27.58 to 28.60, and with the first-cut comparator (commit a254db6) it spread over codes 10 to 18 and trimmed one sample to Q 30.92.

## Crossings

`make crossings` runs each block's shortest bench once at five crossings of the specification's ranges that the signed-off corners leave out (review/crossings.toml). It ran on commit afcb281, with the wider input pair and the OTA and bias block extracted and the trim array and bootstrapped switch as schematics, four runs at once, in 18.3 minutes. The comparator bench started after the merge of commit 71a575c's bench changes, which alter only how its bisection sets V2.

| Crossing | process, supply, temperature, passives | dmloop pm / DC gain | cmloop pm | comparator trip, droop | switch_settling / boot Ron | powerup settle | ringdown q, f0 |
|---|---|---|---|---|---|---|---|
| slow_cold_bcs | ss, 1.14 V, -40 C, bcs | 60.2 deg / 70.4 dB | 82.4 deg | 0.5070, 0.142 mV | 0.38 / 394 ohm | 0.49 us | 27.40, 10.697 MHz |
| slow_hot_bcs | ss, 1.14 V, 125 C, bcs | 63.0 deg / 53.8 dB | 94.1 deg | 0.5070, 0.167 mV | 0.41 / 412 ohm | 0.59 us | 26.72, 10.695 MHz |
| fast_hot_low | ff, 1.14 V, 125 C, bcs | 61.9 deg / 57.7 dB | 91.8 deg | 0.5070, 0.149 mV | 0.36 / 331 ohm | 0.66 us | 26.89, 10.697 MHz |
| fast_hot_low_wcs | ff, 1.14 V, 125 C, wcs | 63.9 deg / 61.0 dB | 84.7 deg | 0.5070, 0.161 mV | 0.39 / 309 ohm | 0.56 us | 27.18, 10.698 MHz |
| fast_cold_wcs | ff, 1.26 V, -40 C, wcs | 61.2 deg / 77.1 dB | 80.2 deg | 0.5070, 0.132 mV | 0.30 / 212 ohm | 0.52 us | 27.90, 10.699 MHz |

Every block holds its rows at every crossing. The differential margin is the thinnest, 60.2 degrees at slow_cold_bcs, because the wider input pair's capacitance sits on the non-dominant poles (doc/failures/ota-booster-settling-hot.md). The ring-down deck's operating point came from dynamic gmin stepping at four crossings and from source stepping at slow_hot_bcs.

## Q budget

The search trims Q to 28 within 10%. The table keeps the plan's shares and sets the figures of this design beside them. Systematic terms add, random terms (offsets, noise) add as root sum of squares.

| Term | Share of Q | This design | Source |
|---|---|---|---|
| SAR quantisation, half an LSB near code 8 | 1.0% | 1.02% (trim_lsb 2.04%) | trim, C1 by code, CI 15 |
| comparator offset, 3 mV at 3 sigma on D V1 | 2.6% | about 2.3% at 3 sigma (trip-ratio spread 0.4996 to 0.5102 on 30 samples at tt, CI 15) | comparator_trip, 30 samples (above) |
| OTA offset through the ring-down, 0.27 Vos | 1.3% | 0.8% (-3.68 to 3.47 mV at 3 sigma, CI 15) | ota_offset, 30 samples (above) |
| divider ratio, MIM matching and plate parasitics | 0.5% | in the comparator figure | comparator_trip, 30 samples |
| comparator node droop over 16 slots at ff_hot | 0.5% | 0.16 mV of droop against 0.5 mV (0.21 mV at ss_hot) | comparator, commit bf1a4e3 |
| noise on V1 and V2, 3 sigma | 0.8% | not simulated | ngspice's transient is noiseless |
| kick and charge injection | 1.0% | inside the trimmed-Q figures | startup |
| settling leak between the two modes | 1.1% | 3.8% at tt to 4.6% at ss_hot | ringdown, q against 3 q_fs8, CI 15 |
| ring-down measurement | 0.5% | within 0.04% on known answers | tests/test_measurements.tcl |
| simulator tolerance of the whole-section decks | 1.0% (added) | Q reads 0.47% low against reltol 1e-4 | ringdown at tt, doc/failures/section-bench-run-time.md |
| sum, systematic and random apart | 8.6% | | |
| sum of every term, against 10% | 10.3% | | |

The first cut's whole-section decks ran at reltol 1e-3 and read Q 1% high against reltol 1e-4. That bias is a budget term of its own, which takes the sum of every term to 10.3%, past the 10% limit. The split between the two modes, 3.7% to 4.6% over the corners, is far over its 1.1% share. It was 1.0% at tt with the 32 um input pair in CI 9 and 1.2% to 1.9% in CI 11, before the trim array and bootstrapped switch were simulated from their layouts. The model's block ring-down reads a one-slot leak of 0.37% to 0.62% against about 0.1% at tt before. The cause has not been analysed. The search trims the split out with the rest, and the four corners trimmed to 27.30 to 27.53 in CI 15. The whole-section mismatch run of commit d55de58 trimmed its eight samples to 27.57 to 28.58.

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
| inp, inn | input | differential input, common mode 0.55 V |
| outp, outn | output | differential output, held for a slot, drives the next section's C1 |
| phi1, phi2, phi3 | input | non-overlapping path phases, 9.51 MHz, one slot high |
| phie | input | early phase at 28.53 MHz, rises with each path phase at the start of the slot and falls 3 ns before the slot ends; a later rise shortens the output's settling and is not supported |
| ibias | input | 10 uA into the pin |
| rst_n | input | low holds code 16 and lets the section filter untrimmed |
| done | output | high once the search has finished and the input is connected |
| trim[4:0] | output | damping code, for test |

In ngspice the analog section is `curlew_if` (ip/curlew_if.sp) with the search logic's outputs on its `lg_*` pins, and the logic runs in Icarus through d_cosim (benches/common/logic.sp). The logic reaches the analog blocks only through standard-cell buffers.

## Blocks

| File | Block |
|---|---|
| ip/th3.sp | three-path track-and-hold, one bootstrapped input switch and booster per path and side, mute by shorting the p and n input plates, one nMOS early switch per side to vsum |
| ip/resonator.sp | C1 of 228.0 fF plus trim per path and side (332.1 fF at code 16 with the drawn array), six C2 banks of 1.81 pF per side, nMOS summing-side switches, bootstrapped output-side switches, a capture bus per side with store, clear (quench) and kick switches and its own phie-timed switch to vsum |
| ip/trim_array.sp | binary 5-bit array of 1.96 um square cap_cmim units, switched on the summing plate, one switch piece for each half of bits 2 to 4 |
| ip/boot_switch.sp | bootstrapped nMOS switch, gate at the source voltage plus vdd from a 150 fF boost capacitor |
| ip/ota.sp | pMOS-input telescopic OTA with switched-capacitor CMFB, both cascode pairs gain-boosted by a folded-cascode booster for each side, 0.2 pF on each output |
| layout/*.tcl | the layouts of the OTA, the bias block, the trim array and the bootstrapped switch in Magic, from the kit's device generators, with their shared drawing procedures in layout/draw.tcl |
| ip/bias.sp | OTA references, vsum that follows the pMOS threshold, vocm and the kick taps from an rppd string, reservoir capacitors |
| ip/comparator.sp | charge-redistribution divider (D = Ca/Cb), static pMOS preamplifier, StrongARM, SR latch |
| ip/phase_decoder.sp | bank flip-flop and switch drives from the kit's standard cells |
| ip/curlew_if.sp | the top, with estimated wire loads between blocks |
| rtl/cal_search.sv | the search: synchroniser, mute, five 20-slot trials MSB first, done and trim[4:0]; reset holds code 16 |

## Calibration

While rst_n is low the code is 16 and the section filters. Once rst_n rises the logic synchronises it, mutes the inputs and runs five trials, MSB first. A trial quenches the resonator for three slots, kicks it from the kick taps, samples V1 four slots later on the comparator's divider and V2 sixteen slots after that, at the same phase of both resonances. V2 above D V1 means too little damping, so the trial bit is kept. D is 0.507, half an LSB below a^4. In the ideal circuit V2 = a^4 V1 whatever the mix of the two resonances, because the ring-down obeys Vout(m+4) = -a Vout(m). The search ends 107 to 108 sample-clock cycles after reset is released, because the decision on V2 in slot 23 is read on the phie fall that ends slot 24.

## Measurements

The ring-down Q, the centre gain and the power-up settling time are our own measurements (scripts/ringdown.tcl, scripts/gain.tcl, scripts/settle.tcl), tested by tests/test_measurements.tcl and tests/test_settle.tcl on signals with known answers. The ring-down fits the output samples at phie fall with a fourth-order linear recursion and reads Q and frequency from its poles, so it reports the 3fs/8 resonance (q, f0_mhz) and the fs/8 one (q_fs8) separately.

The gain is the steady amplitude of the output samples at phie fall over that of the input at the same instants. The tone is still building up when the window opens, so the output samples are fitted with the section's own fourth-order recursion driven by the tone, and the steady response at the tone's frequency is taken from that fit. The build-up then rings at the section's poles, as it does in the circuit, whatever the tone's frequency. The held output seen by an analyser carries the zero-order hold as well, sin(3 pi/8)/(3 pi/8) or -2.1 dB at f0.

The startup bench is a command (scripts/startup.tcl). It runs the search deck with signoff's corner header and cell netlist, reads the code that the search found, and then runs the ring-down deck with that code at the other end of the temperature range: 125 C after a search at tt or a cold corner, -40 C after a hot one. That ring-down gives q_drift, so each corner searches once. tests/test_startup.tcl checks how the command builds its decks and reads the code.

The noise figure is an estimate from .noise in the readout phase plus the kT/C terms (scripts/noise_estimate.tcl), because ngspice has no periodic noise analysis. kT/C1 reaches the output through b/(1-a), kT/C2 through a/(1-a), and the OTA's folded wideband noise through 1/(1-a), because an output sample's noise is captured into C2 with it. C1 is taken at the code that the search found at each corner (16 at tt and ss_cold, 14 at ss_hot and 15 at ff_hot in CI 15), given in the bench's post command, from the capacitor parts without the trim array's wiring, which makes kT/C1 read up to 3% high. Benches share no results, so these codes must follow the search by hand. tests/test_noise_estimate.tcl checks each term against a charge recursion of the sampled section run in Tcl with fixed seeds, and the folding on an RC case whose answer is kT/C.

## Open items

signoff/pending lists every figure that is not met, each with its reason, and CI prints it. Every part of the specification is built, and every spec row of both configurations is met in CI 15. Not met: CI's wall time and CPU time, and the simulator tolerance against the Q budget. Watched but judged by no row:
- The split between the two modes, 3.7% to 4.6% since the trim array and bootstrapped switch are simulated from their layouts (Q budget, above).
- The image rejection, whose worst sample fell from 58.9 dB to 52.1 dB (CI 15) with the drawn blocks. Without mismatch, the image bench at tt reads 68.5 dB with the trim array and switch as schematics (commit db6c339) and 53.8 dB with the drawn ones, because path 1's C1 then reads 0.4% to 0.7% above the other two in the path deck. The cause has not been found.
- The image and calibration benches leave the model's block ring-down out, so their model reads Q about 2% high at tt (scripts/lib/model_params.tcl).
- The thin differential margin at the crossings (60.2 degrees at slow_cold_bcs, run before the drawn trim array and switch were simulated).

The four planted faults are in: two in circuits (tests/faults/comparator_divider_swap.patch, and tests/faults/trim_gates_crossed.patch, which crosses two trim bits in the schematic and the layout and moves the trim bench's C1 by code), one in the layout (tests/faults/layout_pair_gates_swapped.patch) and one in the logic (tests/faults/logic_v2_late.patch). doc/design_review.rst keeps the review's findings with the run that covers each, and doc/failures/ keeps a note on each design failure met so far.
