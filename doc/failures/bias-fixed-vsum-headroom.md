# Bias: a fixed vsum of 0.3 V leaves no room above the OTA outputs at ff_hot

## Cause
In a telescopic OTA with a pMOS pair the pair drain must stay below its gate plus |Vth|, so the output can rise no further than about vsum + |Vth| - 0.15 V. With vsum fixed at 0.3 V and |Vth| near 0.27 V at ff_hot, that limit is about 0.42 V, below the 0.55 V output common mode, and the cascode sat in triode with the gain near 27 dB.

## Fix
vsum now comes from a replica of an input device hung 0.15 V below vdd, so it follows the pMOS threshold (0.36 V at ss_cold, 0.48 V at tt, 0.63 V at ff_hot) and the tail keeps 0.15 V in every corner. The pMOS cascode gate comes from a replica hung 0.35 V below vdd, and vocm moved down to 0.43 vdd, the middle of the range that is left.
