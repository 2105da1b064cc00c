# OTA: CMFB loop gain of 1.5 dB at ff_hot with long, wide loads

## Cause
Loads of 96 um by 1 um put 1.7 pF of gate capacitance on the CMFB node against 0.3 pF of sense and refresh capacitors, so only 18% of the output common mode reached the load gates. The common-mode loop gain was 6 dB at tt and 1.5 dB at ff_hot.

## Fix
The loads went to 48 um by 1 um and the sense capacitors to 220 fF, which gives a common-mode crossover of 19 to 78 MHz over the corners with at least 94 degrees of margin.
