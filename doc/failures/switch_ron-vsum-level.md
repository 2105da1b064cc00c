# Switch bench: summing-side switches measured at the wrong vsum

## Cause
benches/switch_ron.sp held the summing-side switches at a fixed 0.3 V, while the bias block sets vsum from the pMOS threshold, 0.36 V at ss_cold to 0.63 V at ff_hot. Every summing-side figure was taken with more gate drive than the circuit has.

## Fix
The bench now instantiates the bias block and measures every nMOS switch at its vsum and every bootstrapped switch at its vocm and at the ends of the output range, at every corner. It prints each time constant against its capacitor and a budget of the phase over 5.81 (0.3% settling): 5.37 ns for tracking and capture, which end at the phie fall 31.2 ns into the slot, and 5.82 ns for a readout. Two rows hold the largest share of a budget below 1 and the bootstrapped switch below 1 kohm.

Results of `signoff sim signoff/curlew_if.toml switch_ron --corner CORNER` on the schematic, on-resistance in ohm and time constants in ns:

| | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| vsum (V) | 0.479 | 0.361 | 0.399 | 0.631 |
| early, 10 um | 234 | 221 | 249 | 291 |
| track and C1 readout, 5 um | 534 | 509 | 558 | 655 |
| C2 readout and select, 8 um | 306 | 289 | 323 | 378 |
| capture, 16 um | 135 | 126 | 145 | 169 |
| trim bit 0 and 1, 0.3 um | 13740 | 14650 | 14840 | 15180 |
| trim bit 4, 2 um | 1577 | 1527 | 1626 | 1897 |
| bootstrapped, largest | 277 | 347 | 375 | 274 |
| tracking path with 200 ohm source, C1 at code 31 | 0.53 | 0.60 | 0.65 | 0.55 |
| trim bits, largest | 0.20 | 0.23 | 0.23 | 0.21 |
| C2 readout | 1.06 | 1.27 | 1.39 | 1.06 |
| capture path | 1.80 | 2.21 | 2.43 | 1.79 |
| largest share of its budget | 0.34 | 0.41 | 0.45 | 0.33 |

Every switch settles within its budget at every corner, with the capture path at ss_hot the closest (2.43 ns against 5.37 ns), so no switch was resized. The summing-side nMOS switches have 0.63 V of gate drive at ff_hot and 0.78 V at ss_cold, below the 0.8 V that Curlew-IF architecture (Voltages and switches) asks for, but their on-resistance still leaves a factor of two on settling.
