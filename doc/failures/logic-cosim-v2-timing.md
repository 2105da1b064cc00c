# Search logic co-simulation: every decision came out zero

## Cause
The bench stand-in for the section output switched from V2 to the next value as soon as the logic dropped sv2, 0.2 ns after the phie fall. The comparator keeps its V2 switches on until it has decided, so it compared the next slot's value and answered 0 in every trial (code 16, 8, 4, 2, 1, 0 for a target of 11).

## Fix
The stand-in now moves at the slot start, 2.9 ns after the search outputs, as the OTA readout does, and the search settles on the target (16, 8, 12, 10, 11). The section output must hold V2 for at least 2.6 ns after the phie fall, which the readout phase gives.
