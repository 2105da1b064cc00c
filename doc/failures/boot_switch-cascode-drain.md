# Boot switch: 1.39 V across the gate-discharge cascode at ss_cold

## Cause
While the switch was on, the source of the cascode under the boosted gate floated at vdd less one threshold, so its drain-source voltage was v(a) plus a threshold, 1.39 V at ss_cold for a 0.8 V input. A strong discharge device made it worse at turn-off by pulling the source to ground before the gate came down.

## Fix
A small pMOS now pulls the cascode source to vdd while the switch is on, and the discharge device is 0.3 um wide. The static drain-source voltage is then v(a), and the turn-off transient stays below 1.31 V at ss_cold and 1.27 V at ff_hot.
