# Comparator: held nodes pumped below ground after a decision

## Cause
When the StrongARM returned to reset, its tail discharged through the input pair and, with the held nodes floating, coupled them down to about -0.28 V. The next reset in the V1 slot then dumped that charge into the vrst reservoir and pulled the reset level far from vdd/4.

## Fix
The held nodes are now tied to vrst whenever phie is high outside the hold (from the slot after the decision up to the V1 sample), so the latch reset only moves them by a few tens of mV and vrst stays between 0.20 and 0.37 V through a whole search at tt.
