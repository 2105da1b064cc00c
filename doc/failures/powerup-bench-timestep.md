# Power-up bench: ngspice stalls on a clock edge

## Cause
The first power-up deck ramped the supply in 0.5 us with the clocks and the search logic running from time zero. At ss_cold ngspice stopped with 'timestep too small' near 0.75 V of supply, and after the clocks were held until the ramp ended it stopped on a phi1 edge instead ('trouble with node phi1'), at ss_cold and once at tt. The 100 ohm clock sources drive the decoder's input inverters with nothing else on the node, and the output common mode rippled by more than the 5 mV band inside every slot, so the raw waveform never settled either.

## Fix
Partly fixed. The settling time is now judged on the samples at phie fall, and the deck ramps the supply in 1 us, starts the clocks when the ramp ends, runs gear with a 1e9 ohm node shunt, puts 50 fF of line load on each clock node and drives the logic's reset levels through the section's own buffers. It then gives 0.42 us at tt and 1.78 us at ff_hot, but still stops on a phi1 edge at ss_cold and ss_hot, and a ring-down at ss_cold with code 10 stopped the same way. The cause is not found yet; driving the clock nodes from standard-cell buffers instead of 100 ohm is the next thing to try.
