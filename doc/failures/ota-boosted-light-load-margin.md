# OTA: light-load phase margin of 62 degrees with the boosters

## Cause
In the last 3 ns of a slot the capture bank and the next section's C1 are switched off, and the outputs carry only their wiring and the OTA's own CMFB capacitors. The differential loop then crosses over at 120 to 230 MHz instead of 40 to 60 MHz. The first boosted OTA (dmloop, schematic) kept 80 to 83 degrees with the heavy load but only 64 degrees at tt and 61.7 at ff_hot with the light one, against 73 to 76 degrees for the unboosted OTA. Tying the pMOS cascode gates back to vcascp brought the light-load margin back to 79 to 81 degrees, so the pMOS booster's doublet was the cause. Halving the main cascodes or doubling every booster current gained only 1 to 2 degrees.

## Fix
The pMOS booster's fold sources carry twice their first current, so its fold node is faster, and a 0.2 pF cap_cmim on each output lowers the light-load crossover to 110 to 170 MHz. The light-load margin is now 72 to 77 degrees and the heavy-load one 84 to 85 degrees (dmloop, schematic). The extra load costs little settling: a 0.7 V differential step in the readout configuration was within 0.003% after 30 ns at tt and ss_cold and 0.014% at ff_hot in a development transient run (schematic). The same run stopped on a timestep at ss_hot, so at ss_hot it was only seen on the first boosted sizing (main devices as before, no output capacitors, single fold current), at 0.06% after 30 ns.
