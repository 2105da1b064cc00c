# Model settling leak: the OTA's slow tail at 125 C

## Cause
The first benches/model/ota_settle.sp put a readout step of 0.26 V on the OTA's summing nodes and read the share of the step still to come at the end of the slot against the output three slots later. At tt and ss_cold that share was about -2e-4. At 125 C the gain-boosted OTA settles most of the step within 15 ns and then creeps on with a tail of about 8% of the step and a time constant of tens of nanoseconds (a rerun of the CI deck at ss_hot: -0.250 V at 50 ns, -0.263 V at 67 ns, -0.272 V at 172 ns). The deck read 5.3% at ss_hot and 3.2% at ff_hot. The model took that as a one-slot leak of the previous output sample, which cost Q far more than the transistors lose. In the clean-clone CI run of commit 1861aa4 the model's Q at code 16 was 17.88 at ss_hot against 26.65 on transistors, its search ran to codes 0 and 5 at ss_hot and ff_hot, and its centre gain read -5.50 and -3.35 dB there.

A signal of 10.7 MHz changes sign from one readout to the next, so a tail that spans several slots mostly cancels, while the one-slot leak assumes it all lands on the next sample. A single step says little about what the ring-down loses.

## Fix
The step deck is gone. benches/model/readout_ringdown.sp kicks the resonator with its OTA, bias block, phase decoder and track-and-hold (input at rest, next section as the load, no comparator) once at code 16 and lets it ring. Both modes of the ring-down are read in two windows of 17 slots, from the first kicked readout (near 0.34 V, the search's V1) and from 1.0 us (near 0.08 V). A one-slot leak moves the two modes apart and a loss per pass lowers both, so each window gives both terms (model_params::readout_terms). The model takes the leak and the loss at the small amplitude, and reads the rise in loss towards the large amplitude as a cubic on the readout value. With both modes ringing at once that cubic can read up to 1.5 times too large, which errs towards more distortion. Nothing is fitted to the ringdown bench's record, which q_model_agreement compares against.

The model bench at each corner (`signoff sim signoff/curlew_if.toml model`, OTA and bias block extracted, the other blocks schematic) read:

| Corner | leak | loss per pass | cubic (1/V^2) | q model | q transistors | q_fs8 model | q_fs8 transistors | gain_db |
|---|---|---|---|---|---|---|---|---|
| tt | 0.089% | 0.067% | +0.0072 | 27.591 | 27.596 | 9.266 | 9.300 | -0.137 |
| ss_cold | 0.091% | 0.050% | +0.0077 | 27.669 | 27.659 | 9.293 | 9.295 | -0.125 |
| ss_hot | 0.255% | 0.294% | -0.147 | 26.653 | 26.649 | 9.102 | 9.051 | -0.512 |
| ff_hot | 0.171% | 0.093% | -0.043 | 27.171 | 27.155 | 9.197 | 9.149 | -0.272 |

At 125 C the loss rises with amplitude (at ss_hot 0.35% near 0.07 V and 0.64% from 0.34 V), so the model's cubic there is about thirty times that of the OTA's DC transfer, and its im3 reads 1.27% at ss_hot and 0.42% at ff_hot, against 0.08% at tt and ss_cold. im3 is a stretch row, so the miss at ss_hot is printed and gates nothing. The figures are for today's OTA. The deck measures whatever the OTA does, so they must be read again once the boosters settle faster.

## Cost
The block ring-down adds about 3.5 CPU-minutes to the model bench at each corner. Timed with bash `time` on `signoff sim`, the model bench took 6.6 CPU-minutes at tt and 6.1 at ss_hot before (commit 7bfa443), and 10.6, 11.3, 9.6 and 9.2 at tt, ss_cold, ss_hot and ff_hot after. The image and calibration benches run their mismatch samples at tt, where the ring-down reads a leak and a loss near 0.1%, so they leave it out. The trim rows and the planted trim_unit_wrong_plate fault moved to the trim bench, which runs the capacitor deck alone in 0.3, 0.6, 0.2 and 0.2 CPU-minutes, where the fault used to rerun the whole model bench at every corner.
