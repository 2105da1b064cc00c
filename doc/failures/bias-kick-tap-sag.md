# Bias: the kick gives V1 of 0.23 V instead of 0.34 V

## Cause
The kick taps were held by about 1 pF of reservoir each, less than the 1.81 pF bank that the kick charges, and the 120 kohm string behind them left about 15 kohm at each tap. vkp and vkn sagged by charge sharing at the kick, the kicked bank held about 0.28 V instead of 0.4 V, and V1 came out at 0.23 V. The search compares the ratio V2/V1, so it still worked, but the comparator offset counted 1.5 times as much in Q.

Restoring the taps alone would not do. vocm sat at 0.43 vdd (0.49 V at ss), and a 0.17 V swing per side on top of that reaches 0.66 V, beyond the upper end of the OTA output range at ss_cold.

## Fix
The string now draws 150 uA through 8 kohm, so each tap has under 2 kohm behind it and recovers within the slot. A hand estimate of the charge sharing with the 1 pF reservoirs and a 500 ohm switch gives 99% of the tap voltage on the bank after one 31 ns phie pulse, against 67% with the old string.

vocm now sits at 0.40 vdd, and the taps stay vdd/6 above and below it (0.40 V differential at 1.2 V). The position comes from the output range of the first-cut OTA, taken as the output swing about a given common mode at which the DC gain has fallen 3 dB from its peak. A DC sweep of the OTA and bias block at fixed common modes of 0.40, 0.45 and 0.49 V, with the inputs servoed about vsum and the load gates servoed to the common mode, gave these per-side limits (schematic, first bias block, a fixture deck that was not kept because it does not converge with the gain-boosted OTA):

| Corner | Peak DC gain | Lower limit | Upper limit | Midpoint |
|---|---|---|---|---|
| tt, 1.20 V | 44.7 dB | 0.30 V | 0.66 V | 0.48 V |
| ss_cold, 1.14 V | 46.7 dB | 0.26 V | 0.67 V | 0.46 V |
| ss_hot, 1.14 V | 37.2 dB | 0.32 V | 0.61 V | 0.47 V |
| ff_hot, 1.26 V | 37.0 dB | 0.32 V | above 0.64 V | above 0.48 V |

At 0.40 vdd, vocm is 0.48 V at tt, 0.456 V at ss and 0.50 V at ff, within 15 mV of the measured midpoints. The range is narrowest at ss_hot, where it spans 0.29 V against the 0.34 V that each output covers for V1, so V1 there was taken partly outside the 3 dB range. The range of the gain-boosted OTA has not been measured, because the fixture does not converge with it. Its start-up runs below show the swing that the section actually uses.

The start-up bench now prints V1 as the comparator samples it (v1_v, the smallest of the five trials), the output extremes while the comparator holds V1 or V2 (out_max_v, out_min_v) and the summing-node common mode over the search (sum_cm_min, sum_cm_max). With the gain-boosted OTA:

| Corner | v1_v | out_max_v | out_min_v | sum_cm_min | sum_cm_max | Code | Q |
|---|---|---|---|---|---|---|---|
| tt | 0.333 V | 0.654 V | 0.293 V | 0.320 V | 0.731 V | 16 | 27.74 |
| ss_cold | 0.316 V | 0.628 V | 0.285 V | 0.209 V | 0.643 V | 16 | 27.78 |
| ss_hot | 0.317 V | 0.602 V | 0.220 V | 0.147 V | 0.534 V | 14 | 27.92 |
| ff_hot | 0.355 V | 0.665 V | 0.222 V | 0.392 V | 0.763 V | 14 | 28.34 |

The figures are from `signoff sim signoff/curlew_if.toml startup` at each corner on commit 042632c, schematic. The taps follow vdd, so the kick is 0.38 V at 1.14 V and 0.42 V at 1.26 V, and V1 follows it. The output extremes include the readout edges at the start of each slot, and the summing-node common mode includes the switching steps on those nodes, so both lie a little outside the settled samples.
