# OTA: single-finger pMOS wider than about 20 um carries the wrong current

## Cause
With the pair drawn as one finger of 32 um, the source sat 56 mV higher at 160 uA (tt) than with one finger of 16 um, which is the wrong way round. The lv pMOS model in this kit gives implausible currents for single fingers much wider than 10 um.

## Fix
Every wide device in the OTA and its replicas is split into fingers of 4 um (ng = W / 4 um), after which the gate voltage falls with width as it should.
