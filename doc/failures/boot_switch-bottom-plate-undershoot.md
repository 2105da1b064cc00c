# Boot switch: bottom plate pulled below ground at turn-on

## Cause
The first booster released the bottom-plate reset with the same inverter that starts the turn-on. While the gate charged from the boost capacitor, the floating bottom plate followed the top plate down to -0.27 V at tt before the input device reconnected it, which put vdd + 0.27 V across the ctl pull-down.

## Fix
The bottom-plate reset now has its own inverter with a weak 2 um long pull-down, so it lets go about 0.2 ns later, once the gate is up. The largest gate-source or gate-drain voltage in the booster is now 25 to 70 mV above vdd, at the switching edges only.
