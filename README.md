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

Every figure below comes from the schematic (no block is drawn yet), from `signoff sim signoff/curlew_if.toml BENCH --corner CORNER` or from the whole `signoff run signoff/curlew_if.toml` named in the last column. The model is not built yet, so no figure comes from it. A whole-circuit figure uses method trap at reltol 1e-3 (see doc/failures/section-bench-run-time.md); the ring-down bench at tt read Q 1% higher at reltol 1e-3 than at 1e-4 in a development run.

"Run 1" is the whole `signoff run signoff/curlew_if.toml` of commit f13ea42 with eight runs at once on 8 cores. In that run the post commands of the startup and gain benches failed on unquoted arguments, so the q, gain and code figures marked (w) were computed by the same scripts (scripts/ringdown.tcl, scripts/gain.tcl) on that run's wave files, with the arguments that the configuration now gives them. Every other figure is as run 1 printed it. The clean-clone CI run of commit 55dcbb6 (`.ci/run`, whole `signoff run` on 8 cores, 27 minutes) printed every figure of the table through the benches' own post commands, with the same values, and ended SIGNOFF OPEN with every failing row on the pending list. (w2): ngspice stopped with 'timestep too small' on a phi1 edge, so the run gave no figure (doc/failures/powerup-bench-timestep.md).

| Row (limit) | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|
| cal_cycles, at most 128 cycles | 107.1 | 107.1 | 107.1 | 107.1 | startup, run 1 |
| q_trimmed, 25.2 to 30.8 | 28.43 (w) | 27.86 (w) | 27.94 (w) | 28.18 (w) | startup, run 1 |
| trimmed code | 12 | 14 | 10 | 10 | startup, run 1 |
| q_untrimmed at code 16 (stretch), 25.2 to 30.8 | 26.43 | 26.89 | 25.56 | 25.80 | ringdown, run 1 |
| Q of the fs/8 mode at code 16, printed | 8.86 | 9.01 | 8.58 | 8.66 | ringdown, run 1 |
| f0_untrimmed, 10.6572 to 10.7428 MHz | 10.698 | 10.698 | 10.693 | 10.698 | ringdown, run 1 |
| gain_tt, -1.5 to 1.5 dB (project row: -1.0 to 1.0 dB) | -0.56 (w) | | | | gain, run 1 |
| power_tt, at most 5 mW | 0.527 | | | | gain, run 1 |
| pm_differential, at least 60 deg | 84.9 | 85.4 | 86.1 | 85.0 | dmloop, run 1 |
| pm_common_mode, at least 60 deg | 108.0 | 94.4 | 122.9 | 140.9 | cmloop, run 1 |
| noise, at most 200 uVrms (an estimate) | 85.8 | | 93.3 | 103.7 | noise, run 1 |
| powerup, at most 2 us | 0.42 | no figure (w2) | no figure (w2) | 1.78 | powerup, one signoff sim at each corner on the committed deck |
| OTA DC gain (budget 50 dB), printed | 43.3 dB | 46.7 dB | 37.5 dB | 37.9 dB | dmloop, run 1 |
| summing nodes during the search, printed | 0.29 to 0.64 V | 0.19 to 0.56 V | 0.24 to 0.54 V | 0.39 to 0.77 V | startup, run 1 |

The gain loss of 0.56 dB at tt and the untrimmed Q of 25.6 to 26.9 against 28 both come from the OTA's DC gain of 37 to 47 dB, below its 50 dB budget (doc/failures/ota-dc-gain.md). The search takes the Q loss out; the gain loss stays.

Bench times in run 1, each with seven other runs on the machine: startup 16.1 min at tt, 14.4 at ss_cold, 24.2 at ss_hot and 15.1 at ff_hot; gain 15.5 min at tt; ringdown 5.8 to 6.8 min; powerup about 7 min. In the CI run startup took 16.1 to 24.6 min and gain 16.8 min. Startup at tt, ss_hot and ff_hot and gain at tt miss the 15-minute aim, and the whole run took 24 to 25 minutes of simulation.


## Running

The project needs the `signoff` command (the project's sign-off; only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is on the pending list), ngspice 45 with XSPICE d_cosim and its Icarus library ivlng.so, Icarus Verilog 13, tclsh 8.6 with tcllib, GNU make and the IHP SG13G2 kit under `PDK_ROOT`. `.ci/run` installs the Debian packages and checks the rest.

Set up and run the main job, the whole section's start-up search and ring-down at the typical corner:

    make rtl && make startup

Run the tests, then `signoff run` on every configuration in signoff/, as CI does:

    make ci

`make test` runs only the measurement tests, `make bench BENCH=ringdown CORNER=ss_cold` runs one bench at one corner, and `make review` repeats the design-review runs outside sign-off.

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
| ip/ota.sp | pMOS-input telescopic OTA with switched-capacitor CMFB |
| ip/bias.sp | OTA references, vsum that follows the pMOS threshold, vocm and the kick taps from an rppd string, reservoir capacitors |
| ip/comparator.sp | charge-redistribution divider (D = Ca/Cb), pMOS-input StrongARM, SR latch |
| ip/phase_decoder.sp | bank flip-flop and switch drives from the kit's standard cells |
| ip/curlew_if.sp | the top, with estimated wire loads between blocks |
| rtl/cal_search.sv | the search: synchroniser, mute, five 20-slot trials MSB first, done and trim[4:0]; reset holds code 16 |

## Calibration

While rst_n is low the code is 16 and the section filters. Once rst_n rises the logic synchronises it, mutes the inputs and runs five trials, MSB first. A trial quenches the resonator for three slots, kicks it from the kick taps, samples V1 four slots later on the comparator's divider and V2 sixteen slots after that, at the same phase of both resonances. V2 above D V1 means too little damping, so the trial bit is kept. D is 0.507, half an LSB below a^4. In the ideal circuit V2 = a^4 V1 whatever the mix of the two resonances, because the ring-down obeys Vout(m+4) = -a Vout(m). The search ends 107 to 108 sample-clock cycles after reset is released, because the decision on V2 in slot 23 is read on the phie fall that ends slot 24.

## Measurements

The ring-down Q, the centre gain and the power-up settling time are our own measurements (scripts/ringdown.tcl, scripts/gain.tcl, scripts/settle.tcl), tested by tests/test_measurements.tcl and tests/test_settle.tcl on signals with known answers. The ring-down fits the output samples at phie fall with a fourth-order linear recursion and reads Q and frequency from its poles, so it reports the 3fs/8 resonance (q, f0_mhz) and the fs/8 one (q_fs8) separately. The gain is the steady amplitude of the output samples at phie fall over that of the input at the same instants, with the tone's build-up fitted and left out. The held output seen by an analyser carries the zero-order hold as well, sin(3 pi/8)/(3 pi/8) or -2.1 dB at f0. The noise figure is an estimate from .noise in the readout phase plus the kT/C terms (scripts/noise_estimate.tcl, tested on an RC case whose answer is kT/C), because ngspice has no periodic noise analysis.

## Open items

signoff/pending lists every row that is not met and every part that is not built yet, each with its reason, and CI prints it. Not built yet: the real-number model (and with it the gain_model, q_model_agreement, image, im3 and group_delay rows), the logic's own bench, reset test and flow, the OTA layout, and the four planted faults. Two rules wait for that work. The model takes the comparator, divider and OTA offsets from a fixed-seed mismatch run into its search and holds the trimmed Q to 25.2 to 30.8. The corner work runs the ring-down at each temperature extreme with the code that the search found at the other, held to the same limits. doc/design_review.rst keeps the review's findings with the run that covers each, and doc/failures/ keeps a note on each design failure met so far.
