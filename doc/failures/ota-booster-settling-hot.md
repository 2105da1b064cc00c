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

With the OTA extracted the deck gives no figure at ss_cold and ff_hot, because the held CMFB lets the common mode walk 60 to 70 mV off vocm, and at ss_hot the transient stops at its first point. At tt it read 0.04% with the common mode 44 mV off. With the final 0.2 and 0.34 pF capacitors the schematic run at ss_hot stopped at its first time point, so the settling of the final sizing has no figure yet. The deck needs the CMFB refresh and a sturdier start before it can judge the OTA, so the row is not met. Not fixed.

## Deck notes
At reltol 1e-4 ngspice finds no operating point at tt, and at 1e-3 the transient stops at t = 0, so the deck runs at 2e-4. Clocking cma and cmb from phie, as the phase decoder does, stopped the transient at the refresh edges, so the CMFB stays in its amplifying phase. The common mode then walks by about 20 mV over the first slots, and the deck gives no figure when it is more than 50 mV off vocm.
