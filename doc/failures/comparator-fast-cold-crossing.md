# Comparator: stuck decision at the fast and cold crossing

## Cause
Not found yet. `make crossings` (commit 0f01218, schematic) ran the 16-slot comparator bench at fast_cold_wcs (ff, 1.26 V, -40 C, wcs passives). Every one of the eight bisection runs decided high, so the trip ratio ended on the low edge of the search at 0.4502, against 0.5032 to 0.5051 at the other four crossings and 0.4961 to 0.5175 for the row. At the end of the V1 hold the held nodes sat at 0.640 V (p) and 0.596 V (n), where the node reset to vrst (vdd / 4, about 0.32 V) leaves them near 0.17 to 0.27 V at every other crossing. The held nodes therefore never reached the reset level or lost it before the hold, and the p node stayed 44 mV above the n node whatever V2 was.

A single run of the same deck at V2/V1 = 0.55 that saved the reset path shows what happens in the first V1 slot. vrst starts at 0.41 V (0.315 V once settled), the node reset (rstx) is on, and when the V1 plate switches close at 35 ns the held node xp jumps to 0.99 V and xn to 0.90 V. The reset switches do not pull them back to vrst. Instead the reset reservoir is pumped up to 0.65 V, and when the reset opens near 100 ns the nodes are left at 0.640 and 0.596 V, where the pMOS input pair has little drive. vrst recovers to 0.316 V by 400 ns through its resistor string, after the nodes have been released. So the reset path is too weak for the plate step at this corner, and the bench starts the V1 slot before vrst has settled from its operating point.

The suspects are the blocks that set the reset window and that power up undecided: the holding latch (xholdq, xholdqb) and the enable latch of the V2 switches (xhold2, xhold2b), which the power-up bench also saw resolve late during the supply ramp, and the reset switches xrstp and xrstn, whose gate drive is highest here.

## Fix
None yet. The case is listed in signoff/pending as crossing_comparator_fast_cold. The next steps are a stiffer vrst (a lower-resistance string or a larger reservoir), reset switches with more drive at a source near 0.6 V, and a bench that starts the V1 slot only after the operating point has settled, each checked at fast_cold_wcs and at the signed-off corners.
