# OTA: CMFB switches of 17 kohm at mid-supply at ss_cold

## Cause
The first CMOS switches (nMOS 2 um, pMOS 4 um, minimum length) reached 17 kohm at 0.6 V at ss_cold, where neither half is well on. The refresh time constant with 125 fF was then close to the 3 ns that the refresh phase leaves.

## Fix
Both halves are twice as wide, for at most 7.7 kohm at 0.6 V at ss_cold and below 2.7 kohm at 0.5 V and 0.7 V.
