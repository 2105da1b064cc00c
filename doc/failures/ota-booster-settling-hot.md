# OTA: slow readout settling at 125 C

## Cause
The settling deck (benches/settling.sp) reads a readout step through the resonator's readout switches at the phie fall of its slot, against the output three slots later. Its first run, with the 96 um by 1 um nMOS cascodes, gave at ss_hot 1.10% for a 28 mV step and 3.2% up and 8.9% down for 0.34 V, close to the figures of the design review. Three things were behind them.

The first was the deck. It held the summing nodes and the CMFB node through 1 Gohm resistors, as the model's settling deck does. At 125 C the leakage of the open switches beats 1 Gohm, the CMFB servo saturates and the output common mode sits near 0.28 V, with the nMOS cascodes in triode. With the same nodes held through inductors, which carry their operating-point current through the transient and nothing more, the common mode sits at vocm and ss_hot read 0.24% for 28 mV and 0.51% for 0.34 V going up. The model's deck holds its nodes the same way, so its 125 C leak may carry the same fault.

The second was the nMOS booster. On the 0.34 V step np - nn jumped by 21 mV and recovered with a time constant near 12 ns, because the booster drove about 0.3 pF of cascode gate.

The third was the main loop itself. With the input pair at 32 um by 0.35 um, each input device ran at 152 uA with a gm of 1.0 mA/V at ss_hot (gm/Id of 6.6, so the pair is in strong inversion at 125 C). The output then settled as a single exponential with a time constant of 5.6 ns, which leaves only 5.6 time constants between the read edge and the phie fall. Every step at ss_hot read 0.23% to 0.38%, with the steps away from zero the worst.

## Attempts
All at ss_hot. Rows marked schematic are development copies of the deck with the schematic OTA, and the rest are signoff runs with the OTA and bias block extracted.

| Change | 28 mV step | 0.34 V step, worst |
|---|---|---|
| none (inductor servos), schematic | 0.24% | 0.51% |
| output capacitors xcop and xcon cut to the smallest cap_cmim, schematic | 0.20% | 0.44% |
| tail and loads 1.5 times wider, schematic | no result, the transient stopped at t = 0 | |
| nMOS cascodes 48 um by 0.5 um, same W/L, schematic | 0.20% | 0.21% |
| as above, with booster output capacitors of 0.11 and 0.25 pF, schematic | 0.19% | 0.23% |
| booster capacitors 0.2 and 0.34 pF and the CMFB refreshed in its own phases, extracted | 0.25% | 0.38% |
| input pair 64 um by 0.35 um, schematic | 0.059% | 0.069% |
| input pair 64 um by 0.35 um, extracted | 0.078% | 0.119% |

The shorter cascodes quarter the gate that the booster drives, so it no longer leaves a tail on large steps. The faster boosters then had too little margin of their own (booster deck, schematic): 22 degrees in the pMOS booster's common-mode loop and 43 in the nMOS one at tt. A cap_cmim on every booster output brought each loop to 61 degrees or more. The extracted OTA lost 3 to 5 degrees, so the capacitors are now 0.2 pF and 0.34 pF.

Doubling the input pair's width at the same tail current raises gm to 1.31 mA/V at ss_hot (gm/Id of 7.8), and the settling error falls by a factor of three to four. The price is phase margin, because the pair's drain and gate capacitance sit on the non-dominant poles. The light-load margin of the differential loop fell from 68.0 to 70.9 degrees to 61.8 to 64.8 degrees (dmloop, extracted), and the DC gain at ss_hot from 58.4 to 55.5 dB. The boosters keep 60.8 to 68.9 degrees, the lowest in the pMOS booster's common-mode loop at ff_hot, and the output noise at ff_hot rose to 183.4 uV. Every one of those rows is still met at every corner it is run at.

## Fix
The input pair is 64 um by 0.35 um in 16 fingers, drawn as four pieces of four fingers a side. The deck also holds the bank plates at DC (below), so that each bank starts with the charge that the resonator leaves on it.

| Corner | Small step | Large step | settle_error_pct | Worst step | Common mode at slot 3 | CPU time | Operating point |
|---|---|---|---|---|---|---|---|
| tt | 28.01 mV | 340.1 mV | 0.0058% | 28 mV down | +0.08 mV | 222 s | dynamic gmin stepping |
| ss_cold | 27.98 mV | 339.7 mV | 0.0054% | 0.34 V up from the negative level | -0.38 mV | 221 s | dynamic gmin stepping |
| ss_hot | 27.93 mV | 338.8 mV | 0.119% | 0.34 V down from zero | +0.29 mV | 213 s | source stepping |
| ff_hot | 28.04 mV | 340.4 mV | 0.034% | 28 mV up | -6.2 mV | 218 s | dynamic gmin stepping |

These are signoff runs with the OTA and bias block extracted, against the budget of 0.3%. Fixed.

## Deck notes
At reltol 1e-4 ngspice finds no operating point at tt, and at 1e-3 the transient stops at t = 0, so the deck runs at 2e-4. It also runs at chgtol 3e-15, as the whole-section decks do, and has a 100 fF wire load on the bias pin.

The deck refreshes the CMFB in its real phases. The readout loop takes the phase decoder's CMFB gates (cross-coupled NOR gates, delay cells and buffers), driven from phie, when it is given refresh=1, so cma is high while phie is high and cmb while it is low. The small-signal decks keep the default refresh=0, which holds the gate input low and leaves the CMFB in its amplifying phase. The CMFB node's servo has a gain of 1 from the output common mode, the gain of the switched-capacitor loop, so the operating point is the one that the refreshed CMFB keeps.

With every readout switch open at t = 0, the plates of C1, C2, the capture bank, the next section's C1 and the idle trim units were set by leakage alone. ngspice then found no operating point at tt and ss_cold and fell back to a transient one, which failed at tt. The first read also shared the plates' leakage charge with the summing nodes, so at ss_hot their common mode sat 38 mV above vsum, the tail had 0.12 V across it instead of 0.15 V, and the output common mode sat 14 to 31 mV below vocm. A 1 Gohm resistor now bridges each of those switches. It sets the plate at DC and moves it by a few microvolts at most in a slot. The readout loop bridges its idle trim units itself, because the offset deck met the same fault. With the 64 um pair one of its 30 mismatch samples at tt found no operating point, and with the trim units bridged all 30 converge. The output common mode now sits within 6.2 mV of vocm at every corner.

The servo inductors were 1e8 H. With the plates bridged, the transient stopped within 2e-16 s of t = 0 at ss_cold, on the summing-node servo, in two of three development runs. At such short steps the history term of a 1e8 H inductor swamps the node voltages. At 1e5 H every corner starts cleanly in the signoff runs and in eight development runs with other time steps, and the servo current moves a summing node by well under 1 uV in the run.

With the default solver the first time step after the operating point was cut to below 1e-16 s at every corner, although the operating point matched the one that Newton's method found from exact nodesets to within 0.1 mV. The deck now uses KLU, which starts every corner at 1e-13 s, and the figures moved by under 0.001% against the default solver (0.0059%, 0.0054%, 0.119% and 0.035%, with CPU times of 268, 285, 224 and 227 s).

The operating point still comes from dynamic gmin stepping at tt, ss_cold and ff_hot and from source stepping at ss_hot. At tt, Newton's method alone converged only from nodesets on every OTA, bias, logic and top-level node at its exact value, and those values differ by corner. The bias nodesets of the whole-section decks did not help. With them the operating point came from source stepping and, before the plates were bridged, the transient stopped within 2 ps on the ibias node at ss_hot and within 0.1 ps at ff_hot.

## CI 11
The clean-clone CI run of commit d55de58 read the same settle_error_pct at every corner (0.0058%, 0.0054%, 0.119% and 0.034%), with every loop, gain, offset, booster and noise row met. The wider pair leaves the thinnest margins at ff_hot: pm_differential 61.8 degrees and booster_margin 60.8 degrees, and at the slow_cold_bcs crossing pm_differential reads 60.2 degrees.
