# Bootstrapped switch layout: wiring on the boosted node takes a fifth of the boost

## Cause
Once the section's decks simulated the drawn switch (commit d79291e), its extracted wiring put about 17 fF on gate (3.4 fF to ctl, 3.8 to top, 2.1 to mid, 2.9 to vss, 1.6 to enb and 1.5 to enb_late) and about 7 fF more on top, which is one node with gate while the switch is on. The 100 fF boost capacitor then lifted the gate only 0.76 to 0.78 V above a 0.8 V input, against 0.99 V on the schematic at tt. switch_ron read track_ron 577, 956, 777 and 451 ohm at tt, ss_cold, ss_hot and ff_hot, against 277, 347, 375 and 274 ohm on the schematic, and switch_settling 0.86 at ss_cold. The settling bench at ss_hot read ota_settling 0.428% against its 0.3% row, because the readout switches are bootstrapped too. Worse, the wiring on ctl, enb and enb_late falls while the gate rises, so it pulls against the boost.

## Attempts
Boost is the gate's rise above its source with a 0.8 V input, from a short ngspice run on copies of the generated switch_ron deck. The other figures are switch_ron's.

| # | Change | track_ron tt / ss_cold | switch_settling tt / ss_cold | Boost tt / ss_cold | Area | Wiring |
|---|---|---|---|---|---|---|
| 0 | as drawn before (d79291e) | 577 / 956 ohm | 0.533 / 0.858 | 0.78 / 0.76 V | 1,464 um2 | 80.8 fF |
| 1 | devices on gate at the right end of each band, gate and top tracks beside mid and en only, gate and top trunks first | 379 / 536 ohm | 0.399 / 0.547 | 0.88 / 0.85 V | 1,464 um2 | 79.3 fF |
| 2 | 1 with the pMOS band shifted right to end with the nMOS band (commit 3d97bff) | 374 / 527 ohm | 0.396 / 0.540 | 0.88 / 0.86 V | 1,455 um2 | 77.7 fF |
| 3 | 2 with the boost capacitor 10 um square instead of 8 um | 285 / 365 ohm | 0.336 / 0.420 | 0.97 / 0.94 V | 1,518 um2 | 78.7 fF |
| 4 | 3 with the charger 1.5 um instead of 1 um and the bottom-plate reset 2 um instead of 1 um (commit 4141b12) | 283 / 360 ohm | 0.334 / 0.417 | 0.98 / 0.94 V | 1,518 um2 | 79.3 fF |

Attempt 2 cut gate's wiring from 16.9 to 10.2 fF, and its coupling to ctl, enb and enb_late from 6.5 to 0.6 fF, but left the switch 35 to 52% above the schematic. A top trunk at the right end lowered the total wiring to 75.9 fF but raised top's capacitance to the supplies, so it was not simulated. Boost capacitors of 9 and 9.5 um, set in the extracted netlist, gave 417 and 385 ohm at ss_cold. With the 10 um capacitor alone, the capacitor took 2.28 ns to recharge within 1% at ss_cold and the bottom plate dipped to -0.12 V at turn-on, which attempt 4's wider charger and reset mend.

## Fix
Attempt 4. switch_ron with the drawn switch read track_ron 282.9, 360.2, 387.4 and 275.8 ohm and switch_settling 0.334, 0.417, 0.456 and 0.327 at tt, ss_cold, ss_hot and ff_hot, within 4% of the 8 um schematic. The gate reaches 90% in 0.32 to 0.57 ns, and the boost capacitor is back within 1% of vdd 1.3 ns after en falls at tt and 1.9 ns at ss_hot, inside the 3 ns that phie is low. The largest gate-source voltage in switch_ron's stress copy is 1.255, 1.235, 1.194 and 1.290 V at the four corners, at the switching edges. The settling bench at ss_hot read 0.192%, and comparator_trip at tt 0.5081. drc and lvs pass (`signoff run signoff/ota.toml --only drc,lvs,pex`).

The switch's schematic now has the larger capacitor without the wiring, so it reads 239 to 326 ohm, and the discharge cascode's turn-off transient on the schematic reaches 1.40 V at ss_cold, against 1.21 V on the drawn switch that every deck simulates.
