# Comparator: floating StrongARM tail drags the held nodes

## Cause
Between evaluations the tail of the pMOS input pair floated and leaked down through the pair into the reset drains. At ff_hot it fell by 5.5 mV over the 16-slot hold and pulled both held nodes down by about 0.4 mV through the gate-source capacitance of the 32 um^2 pair.

## Fix
A small nMOS holds the tail at vss while the latch is in reset. The held nodes now drift by at most 0.22 mV over the hold at ff_hot.
