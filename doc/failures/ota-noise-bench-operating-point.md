# OTA: noise bench settles on a false operating point at tt

## Cause
With the boosted cascodes the noise bench printed 464 uVrms at tt against the 200 uVrms limit, while ss_hot gave 197 and ff_hot 125 (`signoff sim signoff/curlew_if.toml noise --corner CORNER`, schematic). Printing the operating point of the same readout configuration at tt showed both outputs at 1.07 V, the summing-side cascode sources near 0 V and the CMFB node servoed to 13 V, so the figure comes from a state with the output stage in triode, not from the OTA's noise. The noise bench sets its DC with behavioural servos and node sets for the unboosted OTA only. Adding node sets for np, nn, dp, dn and the four booster outputs did not move it at tt. The loop benches, whose servos are controlled sources with the same gains, find the right point at every corner.

An earlier sizing with 48 um by 0.5 um nMOS cascodes gave about 300 uVrms of whole-band output noise at ss_hot, against 119 for the unboosted OTA, and the spectrum at tt was dominated by flicker noise. Those runs were made before the false operating point was found, so they may carry the same error.

## Fix
Not fixed. The noise bench needs an operating point that holds the output common mode at vocm with the boosters active, for example a servo that limits the CMFB node to the supply range, before the tt figure can be trusted. The output noise of the boosters themselves, and whether the fold devices of the nMOS booster need more area, is still to be measured on a correct operating point.
