# OTA: noise bench settles on a false operating point at tt

## Cause
With the boosted cascodes the noise bench printed 464 uVrms at tt against the 200 uVrms limit, while ss_hot gave 197 and ff_hot 125 (`signoff sim signoff/curlew_if.toml noise --corner CORNER`, schematic; the ss_hot run was made on the first boosted sizing). Printing the operating point of the same deck at tt showed both outputs at 1.07 V, the nMOS cascode sources near 0 V and the CMFB node servoed to 13 V, so the figure comes from a state with the output stage in triode, not from the OTA's noise. Node sets for np, nn, dp, dn and the booster outputs did not move it. The noise bench sets its DC with behavioural-source servos, while the loop benches use controlled sources with the same gains and find the right point at every corner.

## Fix
Not fixed in the noise bench. A development copy of the deck with the three behavioural servos replaced by the loop benches' controlled sources (edmp, edmn and ecm with its averaging resistors) found the right operating point at tt (outputs at vocm, 0.516 V) and gave 120 uVrms of whole-band readout-phase output noise at tt, against 110 uVrms for the unboosted OTA in the same deck (schematic). That is the input to the estimate, before folding and the kT/C terms.

On the committed sizing the noise bench gives 56.3 uVrms at ss_cold, 111.9 at ss_hot and 125.3 at ff_hot, each on a correct operating point, against 93.3 at ss_hot and 103.7 at ff_hot for the unboosted OTA in the first whole run (estimates, schematic).
