# Model settling leak: the OTA's slow tail at 125 C

## Cause
benches/model/ota_settle.sp puts a readout step of 0.26 V on the OTA's summing nodes and reads the share of the step still to come at the end of the slot against the output three slots later. At tt and ss_cold that share is about -2e-4. At 125 C the gain-boosted OTA settles most of the step within 15 ns and then creeps on with a tail of about 8% of the step and a time constant of tens of nanoseconds (a rerun of the CI deck at ss_hot: -0.250 V at 50 ns, -0.263 V at 67 ns, -0.272 V at 172 ns). The deck reads 5.3% at ss_hot and 3.2% at ff_hot. The model takes that as a one-slot leak of the previous output sample, which costs Q far more than the transistors lose. In the clean-clone CI run of commit 1861aa4 the model's Q at code 16 was 17.88 at ss_hot against 26.65 on transistors, its search ran to codes 0 and 5 at ss_hot and ff_hot, and its centre gain read -5.50 and -3.35 dB there.

## Fix
Not mended yet. A signal of 10.7 MHz changes sign from one readout to the next, so a tail that spans several slots mostly cancels, while the one-slot leak assumes it all lands on the next sample. The settling needs a second term in the model, a slow part with its own time constant, both measured by the same step deck. Until then gain_model and q_model_agreement are open at the two hot corners, and the figures at tt and ss_cold stand.
