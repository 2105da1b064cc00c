# Bias: vsum creeps for 2 us after the clocks start

## Cause
vsum hung from one 10 uA sink with a pMOS replica above it and 3 pF of reservoir. Once the clocks start, the early, capture and trim switches and the C1 transfers push close to 10 uA into vsum, so the replica is left nearly off and only the difference between the sink and that current pulls vsum back down. At ss_cold vsum jumped from 0.28 V to 0.47 V when the clocks started and crept back to 0.365 V, so the power-up bench read 1.82 us against the 2 us limit, all of it from vsum (a copy of the first power-up deck without its clock line capacitors, first bias block, reltol 1e-3). vocm settled in 0.14 us and the output common mode in 0.21 us in the same run.

## Fix
The vsum branch now runs at 40 uA, with four sinks, a replica four times as wide and a 3.75 kohm drop that keeps the replica 0.15 V below vdd. The switch current is then a quarter of the branch current. With the gain-boosted OTA the power-up bench gives:

| Corner | settle_us | vsum alone | output common mode alone | Deck |
|---|---|---|---|---|
| tt | 0.52 | 0.52 | 0.45 | 2 ns step, chgtol 1e-14, commit 042632c |
| ss_cold | 0.45 | 0.42 | 0.45 | 0.5 ns step, chgtol 3e-15, commit f821bf0 |
| ss_hot | 0.45 | | | 0.5 ns step, chgtol 3e-15, commit f821bf0 |
| ff_hot | 0.77 | | | 0.5 ns step, chgtol 3e-15, commit f821bf0 |

The first column is `signoff sim signoff/curlew_if.toml powerup` at each corner, schematic, and the other two are scripts/settle.tcl run on the records with one node each (at ss_cold on a copy of the same deck, which gave the same 0.45 us). vocm settles before the clocks start at every corner. The output common mode, which the switched-capacitor CMFB corrects by about a sixth in each slot, now sets the power-up time at most corners.
