# OTA: DC gain of 37 to 47 dB against 50 dB

## Cause
The lv devices have an intrinsic gain of only 15 to 25 at the 0.15 to 0.3 V that a telescopic stack can give each device at 1.14 V, so each cascoded side reaches only 100 to 300 times the input gm. Longer and wider devices raised the gain by 2 to 3 dB at the cost of headroom and CMFB strength.

## Fix
Not fixed. The gain is 43 dB at tt, 47 dB at ss_cold and 37 to 38 dB at 125 C, a static error of 0.5% to 1.5% at a feedback factor of 0.86. Gain boosting of the nMOS cascodes is the next step if the section needs more.
