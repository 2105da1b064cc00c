# OTA: readout settling error of 0.7% at ss_hot

## Cause
The first pair (24 um by 0.35 um) ran in strong inversion at ss_hot with only 0.15 V across it, so it sat in triode with its gm down to 0.8 mA/V. The loop crossed over at 31 MHz and a 0.66 V differential step was still 0.7% short after 30 ns.

## Fix
The pair is now 32 um by 0.35 um with 0.2 V across it (the cascode replica hangs 0.35 V below vdd instead of 0.30 V). The worst error for the same step is 0.12% at ss_hot.
