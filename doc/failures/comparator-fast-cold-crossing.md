# Comparator: stuck decision at the fast and cold crossing

## Cause
Not found yet. `make crossings` (commit 0f01218, schematic) ran the 16-slot comparator bench at fast_cold_wcs (ff, 1.26 V, -40 C, wcs passives). Every one of the eight bisection runs decided high, so the trip ratio ended on the low edge of the search at 0.4502, against 0.5032 to 0.5051 at the other four crossings and 0.4961 to 0.5175 for the row. At the end of the V1 hold the held nodes sat at 0.640 V (p) and 0.596 V (n), where the node reset to vrst (vdd / 4, about 0.32 V) leaves them near 0.17 to 0.27 V at every other crossing. The held nodes therefore never reached the reset level or lost it before the hold, and the p node stayed 44 mV above the n node whatever V2 was.

The suspects are the blocks that set the reset window and that power up undecided: the holding latch (xholdq, xholdqb) and the enable latch of the V2 switches (xhold2, xhold2b), which the power-up bench also saw resolve late during the supply ramp, and the reset switches xrstp and xrstn, whose gate drive is highest here.

## Fix
None yet. The case is listed in signoff/pending as crossing_comparator_fast_cold. The next step is a comparator run at fast_cold_wcs that saves vrst, rstx, holding and the held nodes over the first two slots.
