# Comparator: V2 plate switches opened before the decision

## Cause
The first cut opened every V2 plate switch at the phie fall and let the StrongARM evaluate afterwards. The bootstrapped switches on vip and vin turn off from gate levels 0.17 V apart, so their charge injection differed between the sides and left about 5 mV of differential error on the held nodes (the plates float, so the held nodes follow them). Evaluating while the switches were still closing was no better, and the trip ratio came out at 0.493 against 0.507.

## Fix
The V2 switches now stay on past the phie fall until the latch has decided (an SR latch set by sv2 and phie, cleared by the XOR of the StrongARM outputs), so any injection lands after the decision. vip and vin must therefore hold V2 until the decision, which takes at most 2.6 ns at ss_cold.
