# Comparator: latch kickback through unequal plate switches

## Cause
With the V2 switches closed during the evaluation, the common-mode kick of the StrongARM input pair (about 0.1 V on the held nodes) flows back through the B plate switches. Their on-resistance differs between the sides by the body effect, because V2 sits 0.17 V apart on vip and vin, so the kick left about 1 mV of differential error and the trip ratio fell to 0.500 with one switch per side.

## Fix
Four bootstrapped switches in parallel carry V2 onto each B plate, which cuts the resistance difference by four. The trip ratio is then 0.505 at tt and ss_cold and 0.503 at ff_hot. A slower tail (1 um) gave the same gain but pushed the decision to 4 ns at ss_cold, past the slot start.
