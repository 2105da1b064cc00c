# Resonator: a bus switch held on never boosts its gate

## Cause
In the first bus netlist the store switches followed the search controls directly, so in normal filtering they were on from the operating point onwards. A bootstrapped switch only charges its boost capacitor while it is off, so these gates sat near vdd with about 0.6 V of drive, the capture was incomplete and the ring-down ratio spread from 0.64 to 0.96 with a strong fs/8 mode.

## Fix
The store, clear and kick drives are now gated with phie, so every bus switch is off for 3.7 ns in each slot and recharges. The search controls move only while phie is low, so a bus never changes mode while a bank uses it.
