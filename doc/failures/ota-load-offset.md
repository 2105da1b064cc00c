# OTA: input offset of 6 mV at 3 sigma from the loads

## Cause
With loads of 48 um by 0.5 um the loads had about twice the gm of the pair, so their threshold mismatch counted double at the input. Thirty mismatch samples at tt gave a sigma of 2.0 mV.

## Fix
The loads are now 1 um long at the same width, which halves their mismatch and lowers their gm. Thirty samples give a sigma of 1.4 mV, about 4.2 mV at 3 sigma.
