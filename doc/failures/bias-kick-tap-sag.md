# Bias: the kick gives V1 of 0.23 V instead of 0.34 V

## Cause
The kick taps are held by about 1 pF of reservoir each, less than the 1.81 pF bank that the kick charges, so vkp and vkn sag by charge sharing at the kick and the kicked bank holds about 0.28 V instead of 0.4 V.

## Fix
Not fixed yet. The search compares the ratio V2/V1, so it still works, but the comparator offset now counts 1.5 times as much in Q. Reservoirs of about 20 times C2, or a buffer on each tap, would restore the planned kick.
