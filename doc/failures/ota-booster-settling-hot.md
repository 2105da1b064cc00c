# OTA: slow readout settling at 125 C

## Cause
The settling deck (benches/settling.sp) reads a readout step through the resonator's readout switches at the phie fall of its slot, against the output three slots later. Its first run, with the 96 um by 1 um nMOS cascodes, gave at ss_hot 1.10% for a 28 mV step and 3.2% up and 8.9% down for 0.34 V, close to the figures of the design review. Two things were behind them.

The larger part was the deck. It held the summing nodes and the CMFB node through 1 Gohm resistors, as the model's settling deck does. At 125 C the leakage of the open switches beats 1 Gohm, the CMFB servo saturates and the output common mode sits near 0.28 V, with the nMOS cascodes in triode. With the same nodes held through inductors, which carry their operating-point current through the transient and nothing more, the common mode sits at vocm and ss_hot read 0.24% for 28 mV and 0.51% for 0.34 V going up. The model's deck holds its nodes the same way, so its 125 C leak may carry the same fault.

The rest is the nMOS booster. On the 0.34 V step np - nn jumped by 21 mV and recovered with a time constant near 12 ns, because the booster drove about 0.3 pF of cascode gate.

## Attempts
All at ss_hot, schematic, development copies of the deck unless named.

| Change | 28 mV step | 0.34 V step, worst |
|---|---|---|
| none (inductor servos) | 0.24% | 0.51% |
| output capacitors xcop and xcon cut to the smallest cap_cmim | 0.20% | 0.44% |
| tail and loads 1.5 times wider | no result, the transient stopped at t = 0 | |
| nMOS cascodes 48 um by 0.5 um, same W/L | 0.20% | 0.21% |
| as above, with booster output capacitors of 0.11 and 0.25 pF (settling deck) | 0.19% | 0.23% |

The shorter cascodes quarter the gate that the booster drives, so it no longer leaves a tail on large steps. The small-step error that is left follows the main loop's own time constant of about 5 ns.

The faster boosters then had too little margin of their own (booster deck, schematic): 22 degrees in the pMOS booster's common-mode loop and 43 in the nMOS one at tt. A cap_cmim on every booster output (0.11 pF on the nMOS gates, 0.25 pF on the pMOS gates) brought each loop to 61 degrees or more at every corner on the schematic, with crossovers of 58 to 175 MHz, above the main loop's crossover with the heavy load. The extracted OTA lost 3 to 5 degrees (56.1 at ss_cold), so the capacitors are now 0.2 pF and 0.34 pF, and the extracted booster loops keep 61.2 to 69.7 degrees.

## Fix
The nMOS cascodes are 48 um by 0.5 um, and each booster output carries its capacitor. With the 0.11 and 0.25 pF capacitors the worst readout step was 0.23% at ss_hot, 0.05% at ff_hot, 0.07% at ss_cold and 0.04% at tt (settling deck, schematic), against the budget of 0.3%.

With the OTA extracted the deck gives no figure at ss_cold and ff_hot, because the held CMFB lets the common mode walk 60 to 70 mV off vocm, and at ss_hot the transient stops at its first point. At tt it read 0.04% with the common mode 44 mV off. With the final 0.2 and 0.34 pF capacitors the schematic run at ss_hot stopped at its first time point, so the settling of the final sizing has no figure yet. With the CMFB refreshed in its own phases the deck now gives figures, and ss_hot reads 0.38% (below). Not fixed.

## Deck notes
At reltol 1e-4 ngspice finds no operating point at tt, and at 1e-3 the transient stops at t = 0, so the deck runs at 2e-4.

The deck now refreshes the CMFB in its real phases. The readout loop takes the phase decoder's CMFB gates (cross-coupled NOR gates, delay cells and buffers), driven from phie, when it is given refresh=1, so cma is high while phie is high and cmb while it is low. The small-signal decks keep the default refresh=0, which holds the gate input low and leaves the CMFB in its amplifying phase as before. The CMFB node's servo now has a gain of 1 from the output common mode, the gain of the switched-capacitor loop, so the operating point is the one that the refreshed CMFB keeps, and the inductor only carries its operating-point current through the transient. The deck also runs at chgtol 3e-15, as the whole-section decks do, and has a 100 fF wire load on the bias pin.

The bias nodesets of the whole-section decks did not help here. With them the operating point came from source stepping and the transient stopped within 2 ps on the ibias node at ss_hot and within 0.1 ps at ff_hot. The 100 fF on ibias let gmin stepping converge at ss_hot, but ff_hot still stopped at t = 0.

## Refreshed CMFB runs
OTA and bias block extracted, development copies of the deck with signoff's corner headers unless named.

| Corner | Deck | Small step | Large step | settle_error_pct | Common mode at slot 3 | CPU time |
|---|---|---|---|---|---|---|
| tt | signoff sim, bias nodesets, no ibias load; operating point failed, transient one used | 28.01 mV | 340.1 mV | 0.026% | -14.2 mV | 248 s |
| ss_hot | bias nodesets and ibias load | 27.94 mV | 339.2 mV | 0.380% (negative step going down) | -30.1 mV | about 245 s |
| ss_hot | no bias nodesets, no ibias load | 27.94 mV | 339.2 mV | 0.380% | -29.1 mV | 245 s |
| ss_cold | bias nodesets and ibias load | 27.96 mV | 339.6 mV | 0.119% (large step going up) | -31.3 mV | 267 s |
| ff_hot | bias nodesets and ibias load | no figure, the transient stopped at 0.06 ps on ibias | | | | |
| ff_hot | no bias nodesets, ibias load | no figure yet, the operating point came from source stepping and the transient had not finished after 11 min of CPU time, so it was stopped | | | | |

The refreshed CMFB holds the common mode within about 31 mV of vocm at every corner that ran. The ss_hot figure of 0.38% misses the budget of 0.3%. Its worst step is the 0.34 V step down to zero from the negative level, and every step there is at 0.23% to 0.38%, so the main loop's own settling is short at 125 C. The row ota_settling is not met. The committed deck has no bias nodesets and has the ibias load, and it has not yet run at tt, ss_cold or ss_hot in that form.
