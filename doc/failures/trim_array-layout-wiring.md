# Trim array and bootstrapped switch layouts: wiring lowers the untrimmed Q

## Cause
The trim array's switched nodes (node0 to node4, the top plates) see every wire on them. A node's capacitance to the plate adds to its bit, and its capacitance to anything else leaks an off bit into C1 through the bit's own units. The bootstrapped switch's extraction also lowers Q, although its a and b terminals are not the cause (see below).

The section's configuration listed the track-and-hold, the resonator and the comparator as cells, so every deck of the section used their schematics with the schematic trim array and switch inside them, although both were drawn. The model's block decks took the same cells, so the model agreed with a ring-down of the schematics and not with the circuit as drawn. The first five attempts below were run at tt on a copy in which the resonator was not listed and the ring-down deck included ip/resonator.sp (`signoff sim -j 1 --samples 0 ... ringdown --corner tt`). The copy with both cells as schematics read q = 27.611, the same as the configuration of the time.

## Attempts
1. First trim array layout (commit 2602998). The switches stood at the left of the array, and the five node tracks ran over the whole width to trunks in a channel on the right, 0.56 um apart. Extraction put 221 fF of wiring on the cell, including 28.6 fF from node3 to node4 and 19.1 fF from node1 to node2. Ring-down at tt: q = 25.346 with the trim array extracted, 26.733 with the switch extracted, and 24.586 with both.
2. Switches under the middle of the array, each node on a bus no longer than its bit's spread and reached from its switch by a metal4 riser, with the nodes kept off the trunks. Wiring fell to 93 fF (node3 to node4 8.1 fF). q = 26.241 with the trim array extracted, and 25.441 with both. With the extracted node-to-plate capacitors removed from the netlist, q read 26.749, and with the node capacitors to other nets removed instead, 27.070, so the two groups account for about 0.5 and 0.8 of the drop.
3. Bit 4 columns grouped in pairs (bit 3 then at the array ends, next to the dummies) and buses 2 um apart instead of 1.2 um (commit 2a20f42). Wiring 91 fF, node3 to node4 4.7 fF, node4 to the plate 6.1 fF and to vss 5.0 fF. q = 26.540 with the trim array extracted, and 25.721 with both.
4. The bootstrapped switch's a and b tracks and trunks moved apart (commit fd05a5e), which cut a to b from 3.0 to 1.5 fF. q = 26.675 with the switch extracted and 25.668 with both, no better than before. Removing every extracted capacitor on a or b from the netlist raised q by only 0.05, to 26.725.

5. The switch's internal wiring was the cause. With its extracted capacitors on every other net scaled to 1%, q read 27.627. Scaling only those on gate, top, bot and ctl gave 27.352, and only those on the control nets (en, enb, enb_late, mid) 27.292. The switch's tracks were then drawn 0.9 um apart instead of 0.56 um, and its trunks 0.9 um apart instead of 0.4 um. Its wiring fell from 106 to 81 fF, and its area grew from 959 to 1,464 um2. q = 27.296 with the switch extracted, and 26.247 with both.

6. Both blocks simulated from their layouts in the section's own configuration (commit d79291e). Only leaf blocks are listed as cells, and the decks include ip/th3.sp, ip/resonator.sp and ip/comparator.sp. At ss_hot the ringdown bench read q 25.01 and f0 10.689 MHz, against 27.03 on the schematics. The trim bench read trim_lsb 2.58, 2.54, 2.54 and 2.63% at tt, ss_cold, ss_hot and ff_hot against 2.1%, trim_range_down 19.47 to 19.51% against 20%, and C1 at code 16 346.7 fF at tt against 332.1 fF. The start-up bench at tt searched to code 12 and read q 28.06. The model bench at ss_hot read q_model 24.96 against q_transistor 25.01 (0.20%), because its capacitor and readout decks now take the drawn blocks as well. The model as it was, with its parameters from the schematics (model bench at ss_hot on commit db6c339: q_model 26.98), is 7.9% above the drawn circuit's 25.01, outside the 5% of q_model_agreement.
7. Copies of the extracted netlist with groups of wiring removed, in the trim deck at tt. Removing node-to-node capacitance gave trim_lsb 2.26%, node-to-plate 2.46%, node-to-sum 2.56%, node-to-vss 2.63%, node-to-node and node-to-plate together 2.14% (range_down 19.95%), and every capacitor on a node 2.09% (the schematic). With C1 near 332 fF at code 16, the LSB and range rows together need the steps equal within about 3%, a ratio of range_down to trim_lsb of at least 9.52, where the schematic has 9.78 and attempt 6 had 7.55. An off bit's node couples to a neighbour that is on, which sits at the summing plate, so a lone low bit looked up to 1.3 units large.
8. A vss TopMetal1 shield between every two columns of different bits, a switch piece for each group of columns, the two halves of bits 2 to 4 as separate nodes, 2.0 um units. By a calculation on the extracted capacitances, trim_lsb 2.12%, just over the row.
9. Units of 1.95 um and of 1.95 by 1.96 um with C1 resized. All four rows held at every corner (trim_lsb 2.056 to 2.079%), but LVS could not tell the two halves of a node apart, so the extracted nets were named by coordinates and the readout loop's node resistors would have reached nothing. Dropped.
10. One node per bit again, the halves joined by metal4 ties over the array with vss lines between the ties, and bit 1 as two side-by-side columns with bit 0 beside them. Node-to-node wiring fell from 13.3 to 0.09 fF in all, and node-to-sum to 0.08 to 0.74 fF.

## Fix
Attempt 10 with 1.96 um units (commit bf05a5d), and the fixed C1 shrunk from 12.355 to 12.275 um (228.0 fF) so that C1 at code 16 is 332.1 fF with the drawn array (commit 5df175c). Each step, with its wiring, is about 6.45 fF. The array grew from 1,893 to 2,626 um2 and its wiring from 91 to 144 fF, most of it to vss: the plate's rose from 7.3 to 21.2 fF, the summing plate's from 7.7 to 12.8 fF and node4's from 5.0 to 13.0 fF. The trim bench read:

| Corner | C1 at code 16 | trim_lsb | trim_range_down | trim_range_up | trim_falls |
|---|---|---|---|---|---|
| tt | 332.06 fF | 2.043% | 20.76% | 41.27% | 0 |
| ss_cold | 363.81 fF | 2.038% | 20.67% | 40.94% | 0 |
| ss_hot | 364.02 fF | 2.038% | 20.67% | 40.94% | 0 |
| ff_hot | 300.34 fF | 2.051% | 20.87% | 41.67% | 0 |

The planted trim fault used to change one unit of the schematic, which no longer reaches a deck. It now crosses the gates of bits 2 and 3 in the schematic and the layout alike (tests/faults/trim_gates_crossed.patch). The switch's boost was mended apart (doc/failures/boot_switch-layout-boost.md).

## Left open
CI 13 (commit 2780b8a) met every row with both blocks drawn, and showed three effects that no row judges:
- The split between the two modes rose from 1.2% to 1.9% (CI 11) to 3.8% to 4.6%, and the model's block ring-down reads a one-slot leak of 0.36% to 0.62%.
- The image bench's worst sample fell from 58.9 to 51.6 dB. Without mismatch (`signoff sim ... image --corner tt --samples 0`) it reads 68.5 dB on commit db6c339 (both blocks schematic), 55.6 dB on commit d79291e (both drawn, first switch layout), 57.5 dB on commit 3d97bff (switch wiring cut, 8 um boost capacitor) and 53.8 dB on the circuits of CI 13. With the drawn blocks path 1's C1 reads 0.4% to 0.7% above the other two in the path deck, and the fit residual rises from 0.0006 to 0.005. The cause has not been found.
- At ss_cold the ring-down deck, the model's readout ring-down and the settling deck reached their operating points only through ngspice's transient fallback, as the image path deck did in 6 of its 8 samples. This is mended by iteration limits in those decks (doc/failures/ss-cold-operating-point.md).
