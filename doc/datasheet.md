# Curlew-IF datasheet

Curlew-IF is one 10.7 MHz switched-capacitor bandpass section for the IF strip of a car radio tuner on IHP SG13G2. It is fully differential and second order, a three-path N-path resonator with orthogonal hardware modulation after "A 10.7-MHz CMOS SC Radio IF Filter Using Orthogonal Hardware Modulation" (Quinn, van Hartingsveldt and van Roermund, IEEE Journal of Solid-State Circuits, December 2000, Sections III and IV). At power-up a successive-approximation search trims a damping capacitor so that the section Q is 28 at any process, supply and temperature, with no external part. Three sections in cascade give an overall Q near 55, about 195 kHz of 3 dB bandwidth.

## How it works

The sample clock fs is 28.53 MHz, so a slot lasts 35.05 ns. Each of the three paths takes one slot in three. The output sample m comes from path m mod 3:

    Vout(m) = [C1 Vin(m-1) - C2 Vout(m-4)] / (C1 + C2)
    H(z) = b z^-1 / (1 + a z^-4),   a = C2 / (C1 + C2),   b = C1 / (C1 + C2)

The poles sit at fs/8 (3.566 MHz) and 3fs/8 (10.699 MHz) with Q = (3 pi/2)/(-ln a). The centre gain of the samples, b/(1-a), is 1 for any C1, so the trim moves Q and leaves the gain at 0 dB. One OTA serves all three paths, so it adds no mismatch between them.

```
 inp/inn ──► th3: bootstrapped input switch per path and side ──► resonator: C1[k] + trim ‖ C2[k][bank]
             one early switch per side to vsum (opens at phie fall)      │  capture bus, own phie switch
                                                                         ▼
 phi1..3, phie ──► phase_decoder (bank bit, switch drives, cma/cmb)     ota (pMOS telescopic, SC CMFB) ──► outp/outn
 bias: vsum, vocm, kick taps, OTA references                             │
 outp/outn ──► comparator (divider D = Ca/Cb, preamplifier, StrongARM, latch) ──► cal_search ──► trim[4:0], mute, quench, kick
```

The section has a second passband at fs/8 and images of f0 around multiples of fs/3 (17.83 MHz = fs - f0). The continuous-time prefilter ahead of the IF strip must remove both. The output is held for a slot, and the next section's C1 samples it at the phie fall, so every gain figure here is taken on those samples. An analyser on the held output sees the zero-order hold as well, sin(3 pi/8)/(3 pi/8) or -2.1 dB at f0.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V |
| inp, inn | input | differential input, common mode 0.55 V |
| outp, outn | output | differential output around vocm (0.40 vdd), held for a slot, drives the next section's C1 |
| phi1, phi2, phi3 | input | non-overlapping path phases, 9.51 MHz, one slot high with 0.5 ns gaps |
| phie | input | early phase at 28.53 MHz, rises with each path phase at the start of the slot and falls 3 ns before the slot ends; a later rise shortens the output's settling and is not supported |
| ibias | input | 10 uA into the pin |
| rst_n | input | low holds code 16 and lets the section filter untrimmed |
| done | output | high once the search has finished and the input is connected |
| trim[4:0] | output | damping code, for test |

## Operating conditions

| Quantity | Range |
|---|---|
| supply | 1.14 to 1.26 V |
| temperature | -40 to 125 C |
| sample clock | 28.53 MHz, edges of 0.2 ns through 100 ohm |
| bias current | 10 uA |
| input | differential, from a source of 200 ohm or less, common mode 0.55 V, the level every bench drives; the 0.46 to 0.50 V of a previous section of this kind (its vocm, 0.40 vdd) was not run |
| early phase | phie rises with each path phase at the start of the slot, 0.5 ns after the slot begins, and falls 3 ns before the slot ends; a later rise shortens the output's settling and is not supported |
| load | the next section's track-and-hold and C1 (about 331 fF per path and side) |
| signal | 0.52 V differential peak at the output at ss, 1.14 V and -40 C |

The signed-off corners are tt (1.20 V, 27 C), ss_cold (1.14 V, -40 C, passives wcs), ss_hot (1.14 V, 125 C, wcs) and ff_hot (1.26 V, 125 C, bcs).

## Start-up calibration

While rst_n is low the code is 16 and the section filters. Once rst_n rises the logic synchronises it, mutes the input and runs five trials of 20 slots, MSB first. Each trial quenches the resonator for three slots, kicks it from the kick taps (about 0.4 V differential), samples V1 four slots later on the comparator's divider and V2 sixteen slots after that, at the same phase of both resonances. V2 above D V1, D = 0.507, means too little damping, so the trial bit is kept. The code is then held, the input is connected and done rises, 107 sample-clock cycles after the release. The search runs once. A section trimmed at one temperature extreme keeps its Q at the other (the q_drift figures below).

## Performance

Every figure below is from "CI 15", the clean-clone CI run of commit 24b4422 named in the README. "Extracted" means that the run simulates the four drawn blocks (OTA, bias block, trim array and bootstrapped switch) from their extracted layouts (capacitance only) wherever its deck holds them, with every other device as a schematic. "Model" means the real-number model, with its parameters taken from block simulations of the same run at the same corner.

| Row (limit) | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|
| search length, at most 128 cycles | 107.06 | 107.06 | 107.06 | 107.06 | startup, extracted |
| Q after trim, 25.2 to 30.8 | 27.40 | 27.53 | 27.30 | 27.33 | startup, extracted |
| code found | 16 | 16 | 14 | 15 | startup, extracted |
| Q at the other temperature extreme with that code, 25.2 to 30.8 | 26.90 | 26.58 | 28.47 | 28.01 | startup, extracted |
| Q before trim at code 16, printed | 27.33 | 27.49 | 26.58 | 26.87 | ringdown, extracted |
| f0 before trim, 10.6572 to 10.7428 MHz | 10.696 | 10.696 | 10.693 | 10.695 | ringdown, extracted |
| centre gain after trim, -1.5 to 1.5 dB | -0.23 | | | | gain, extracted |
| centre gain after trim, -1.5 to 1.5 dB | -0.21 | -0.19 | -0.58 | -0.36 | model |
| supply power, at most 5 mW | 1.50 | | | | gain, extracted |
| differential loop phase margin, at least 60 deg | 63.7 | 64.6 | 65.2 | 62.9 | dmloop, extracted |
| common-mode loop phase margin, at least 60 deg | 83.4 | 80.8 | 85.6 | 90.6 | cmloop, extracted |
| cascode booster loops' phase margin, at least 60 deg | 62.5 | 62.8 | 68.8 | 60.9 | booster, extracted |
| OTA DC gain, at least 50 dB | 69.7 | 72.6 | 55.4 | 60.4 | dmloop, extracted |
| readout step still to come at the end of its slot, at most 0.3% | 0.009 | 0.021 | 0.204 | 0.046 | settling, extracted |
| power-up settling, at most 2 us | 0.52 | 0.42 | 0.45 | 0.70 | powerup, extracted |
| output noise over 200 kHz, at most 200 uVrms (an estimate) | 128.5 | | 165.4 | 178.4 | noise, extracted |
| image of an 8.32 MHz tone, at least 50 dB below it, 8 mismatch samples | 52.1 to 58.8 | | | | image, model with paths from an extracted mismatch run |
| model Q against the transistor ring-down at code 16, at most 5% | 0.16 | 0.05 | 0.40 | 0.02 | model against ringdown, extracted |
| IM3 of two 0.3 Vpp tones 7.5 kHz either side of f0, at most 1% (stretch) | 0.26 | 0.56 | 0.66 | 0.65 | model |
| group delay variation over +-100 kHz, three sections, at most 1 us (stretch) | 0.50 | 0.48 | 0.54 | 0.53 | model |
| trimmed Q under mismatch, 25.2 to 30.8, 4 samples | 27.44 to 27.96 (codes 16, 16, 17, 16) | | | | calibration, model with comparator and OTA offsets on transistors |
| trimmed Q of the whole section under mismatch, 8 samples (outside CI) | 27.57 to 28.58 (codes 14 to 16) | | | | make mismatch, commit d55de58, OTA and bias extracted, trim array and switch schematic |
| OTA offset, within 6 mV at 3 sigma, 30 samples | -3.68 to 3.47 mV | | | -5.33 to 5.10 mV (outside CI, commit 4e3c28c, trim array and switch schematic) | ota_offset, extracted |
| comparator trip ratio, 0.4961 to 0.5175 | 0.5081 | 0.5081 | 0.5081 | 0.5081 | comparator_trip, extracted |
| comparator trip ratio under mismatch, 30 samples | 0.4996 to 0.5102, none of 30 outside | | | | comparator_trip, extracted |
| trim LSB at code 8, at most 2.1% of Q | 2.04 | 2.04 | 2.04 | 2.05 | trim, C1 by code, extracted |
| trim range below and above code 16, at least 20% and 40% | 20.8 / 41.3 | 20.7 / 40.9 | 20.7 / 40.9 | 20.9 / 41.7 | trim, C1 by code, extracted |
| switch settling against its budget, at most 1 | 0.33 | 0.42 | 0.46 | 0.33 | switch_ron, extracted |
| bootstrapped switch on-resistance, at most 1000 ohm | 283 | 360 | 387 | 276 | switch_ron, extracted |

The search logic, in Icarus and through the stock OpenROAD flow (logic and flow benches, CI 15): 0 failed checks on the RTL and on the routed netlist, 0 unknown outputs after reset, 0 latches, 0 routing violations, and a worst slack of 0.353 ns at the slow corner and 0.090 ns at the fast corner (hold, with a 5% derate).

## Curves

The plots are drawn by scripts/datasheet.tcl (`make datasheet`) from the bench folders of CI 15, the run of the table above.

![Model response](plots/response.png)

The model's response at tt, one section and three in cascade, on the output samples at phie fall. The shaded band is +-100 kHz around 10.7 MHz. The marker at 8.32 MHz gives the worst image of the image bench's eight samples.

![Ring-down after the search](plots/ringdown.png)

The ring-down after the search at each corner, extracted. The kick excites both resonances equally, so every fourth sample carries the signal.

![Q against trim code](plots/q_code.png)

Q against trim code from the capacitor ratio of C1 by code (model bench), with the transistor ring-downs at code 16 and after the search. The band is 25.2 to 30.8. The transistor points sit 2 to 6% below the ratio, from the OTA's loss per pass and the readout's one-slot leak.

![OTA loop gain](plots/ota_loop.png)

The OTA's differential loop gain and phase in the readout configuration at each corner, extracted, with the heavy load of the capture phase.

![OTA layout](ota_layout.png)

The drawn OTA, 15,698 um2 of drawn area (CI 15).

![Trim array layout](trim_array_layout.png)

The drawn damping trim array, 2,626 um2 (CI 15), with a grounded TopMetal1 shield between every two columns of different bits.

## The model

model/curlew_if.sv is a real-number SystemVerilog model of one section with the ports of the SPICE cell (less supplies and ibias), for a chip-level testbench in Icarus. It takes the phases, the search logic's controls and a real differential input, and gives the output and the comparator's decision. Each instance reads a parameter file (the PARAMS parameter or `+curlew_if_params=PATH`) with C1 by code, each path's C1 and C2 banks and sampling instant, the summing-node capacitance, the OTA's gain, settling leak, offset and cubic, the kick, vocm and the comparator's ratio and offset. The model bench writes that file from block simulations at its corner (scripts/lib/model_params.tcl). Drive the input in steps of 0.1 ns or finer, because the model interpolates it to each path's sampling instant.

The model's readout has two terms, a one-slot leak and a loss per pass, read from the two modes of a kicked block ring-down of the resonator with its OTA, bias block, phase decoder and track-and-hold at the corner, at the search's amplitude and at a small one (benches/model/readout_ringdown.sp). The rise of the loss with amplitude becomes the model's cubic, so its IM3 at 125 C carries the amplitude-dependent settling. Nothing is fitted to the ring-down that the Q row compares against. The model's Q is within 0.4% of the transistors' at every corner in CI 15. The image and calibration benches leave the block ring-down out to save time, and their model then reads Q about 2% high at tt.

## Not met

- CI's wall time and CPU time (README, CI run), and the simulator tolerance term of the Q budget (README, Q budget).

The calibration row under mismatch has only four samples, to keep CI's CPU time down, so it shows the offsets at work rather than a yield.
