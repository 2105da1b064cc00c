# Trim array and bootstrapped switch layouts: wiring lowers the untrimmed Q

## Cause
The trim array's switched nodes (node0 to node4, the top plates) see every wire on them. A node's capacitance to the plate adds to its bit, and its capacitance to anything else leaks an off bit into C1 through the bit's own units. The bootstrapped switch's extraction also lowers Q, although its a and b terminals are not the cause (see below).

The section's configuration lists the resonator as a cell, so a whole-section deck uses the resonator's schematic with the schematic trim array and switch inside it, even when those two are listed with their layouts. To see their effect, the ring-down bench was run at tt (`signoff sim -j 1 --samples 0 ... ringdown --corner tt`) on a copy in which the resonator was not listed and the ring-down deck included ip/resonator.sp. The copy with both cells as schematics read q = 27.611, the same as the committed configuration. The q_untrimmed row needs 25.2 to 30.8.

## Attempts
1. First trim array layout (commit 2602998). The switches stood at the left of the array, and the five node tracks ran over the whole width to trunks in a channel on the right, 0.56 um apart. Extraction put 221 fF of wiring on the cell, including 28.6 fF from node3 to node4 and 19.1 fF from node1 to node2. Ring-down at tt: q = 25.346 with the trim array extracted, 26.733 with the switch extracted, and 24.586 with both.
2. Switches under the middle of the array, each node on a bus no longer than its bit's spread and reached from its switch by a metal4 riser, with the nodes kept off the trunks. Wiring fell to 93 fF (node3 to node4 8.1 fF). q = 26.241 with the trim array extracted, and 25.441 with both. With the extracted node-to-plate capacitors removed from the netlist, q read 26.749, and with the node capacitors to other nets removed instead, 27.070, so the two groups account for about 0.5 and 0.8 of the drop.
3. Bit 4 columns grouped in pairs (bit 3 then at the array ends, next to the dummies) and buses 2 um apart instead of 1.2 um (commit 2a20f42). Wiring 91 fF, node3 to node4 4.7 fF, node4 to the plate 6.1 fF and to vss 5.0 fF. q = 26.540 with the trim array extracted, and 25.721 with both.
4. The bootstrapped switch's a and b tracks and trunks moved apart (commit fd05a5e), which cut a to b from 3.0 to 1.5 fF. q = 26.675 with the switch extracted and 25.668 with both, no better than before. Removing every extracted capacitor on a or b from the netlist raised q by only 0.05, to 26.725.

5. The switch's internal wiring was the cause. With its extracted capacitors on every other net scaled to 1%, q read 27.627. Scaling only those on gate, top, bot and ctl gave 27.352, and only those on the control nets (en, enb, enb_late, mid) 27.292. The switch's tracks were then drawn 0.9 um apart instead of 0.56 um, and its trunks 0.9 um apart instead of 0.4 um. Its wiring fell from 106 to 81 fF, and its area grew from 959 to 1,464 um2. q = 27.296 with the switch extracted, and 26.247 with both.

## Fix
Partly fixed. With both layouts extracted, the untrimmed Q at tt reads 26.25 against 27.61 on the schematics, inside the row's 25.2. The other corners were not run. Most of the trim array's remaining node wiring comes from the TopMetal1 columns beside each other and from the metal3 buses, which a two-row common-centroid array needs. The section's configuration still simulates both cells as schematics.
