# Comparator: stuck decision at the fast and cold crossing

## Cause
At fast_cold_wcs (ff, 1.26 V, -40 C, wcs passives) the first V1 slot of each bench trial moves the plates several times further than at the other corners, and the 1 um node reset switches lose their gate drive before the held nodes settle. Each trial of comparator_trip and comparator starts from the DC operating point, where the held nodes and the divider plates float and take whatever level leakage gives them. At this corner the arming flop comes up set, so the StrongARM sits in evaluation with its tail at vdd, and the held nodes settle at 0.94 V (0.06 V at tt). The first phie rise resets them to vrst and drags the floating bottom plates down by the same 0.5 V, to about -0.3 V where the junctions clamp them, and the plates are still at -0.23 V when the V1 slot starts. When the V1 switches close at 35 ns the A plate then moves by 0.95 V and the B plate by 0.78 V, against 0.32 and 0.13 V at tt.

The node reset then has to carry up to 0.7 pC from each node into the 2 pF reservoir, which pumps vrst from 0.41 to 0.65 V. That leaves the 1 um nMOS 0.61 V of gate drive with 0.65 V of source-body bias, so at ff and -40 C it still had 0.14 V to remove from the p node 25 ns into the slot. When the reset opened at 67.2 ns the nodes were still settling, at 0.737 V (p) and 0.682 V (n), so the p node held a 54 mV head start whatever V2 was. Every bisection run then decided high.

Two development runs of the first-cut circuit, in the eight-step copy of the deck described under Fix, show that the plate start level alone decides the outcome. With the plates set to 0 V and the held nodes to vrst by `.ic` (near where a power-up from 0 V leaves them) the trip ratio is 0.5055, and with the plates at 0.55 V (where a previous trial leaves them) it is 0.5041. The holding latch and the V2 enable latch, suspected at first, come up in their reset states here and play no part.

The section does not reach this start in normal running, but it could if the sample clock stopped for long in the evaluation window. We therefore mend the circuit and keep the bench as it is, so it still checks the worst plate start.

## Fix
The reset switches xrstp and xrstn are now 4 um wide instead of 1 um. With the same pumped vrst (0.71 V at most) the nodes settle within the V1 slot and are released 0.1 mV apart at 0.647 V. The wider switch costs no area to speak of. At the signed-off corners it keeps the trip ratio within one bisection step and the decision time within 0.02 ns.

The development runs below show why this size was chosen. They use a copy of comparator_trip at fast_cold_wcs with an eight-step bisection over 0.45 to 0.57, so a trip ratio outside the row's window can still be read.

| Development run | Change | Trip ratio |
|---|---|---|
| t8_fcw_rst2 | reset switches 2 um | 0.4662 |
| t8_fcw_crst2 | reservoir 51 x 51 um | 0.4990 |
| t8_fcw_rst2crst2 | both of the above | 0.5065 |
| t8_fcw_crst4 | reservoir 72 x 72 um | 0.5055 |
| t8_fcw_rst4 | reset switches 4 um (the fix) | 0.5065 |
| t8_fcw_ic0 | first cut, plates start at 0 V | 0.5055 |
| t8_fcw_icvcm | first cut, plates start at 0.55 V | 0.5041 |

A larger reservoir works too, but the 4 um switch needs none of the extra 3900 um^2 of MIM. A lower-resistance vrst string would cost static current, so it was not tried.

## Results
Every figure is from the schematic. The before runs are on commit e4db668 and the after runs on the commit that brings this note. Each run was made with `signoff sim CONFIG BENCH --corner CORNER --samples 0 --out /work/runs/cmp/NAME`, with signoff/curlew_if.toml at the signed-off corners and review/crossings.toml at the crossings. The before runs are named trip_CORNER_base and cmp_CORNER_base, and the after runs trip_CORNER_fix and cmp_CORNER_fix (cmp_ff_hot_rst4 and cmp_fcw_rst4 for the comparator bench at ff_hot and fast_cold_wcs). The comparator bench before the change at slow_cold_bcs and slow_hot_bcs is taken from the `make crossings` run on commit 0f01218 and was not repeated.

| Corner | comparator_trip before | comparator_trip after | comparator before (trip, droop) | comparator after (trip, droop) |
|---|---|---|---|---|
| tt | 0.5038 | 0.5059 | 0.5046, 0.139 mV | 0.5051, 0.136 mV |
| ss_cold | 0.5059 | 0.5059 | 0.5051, 0.142 mV | 0.5056, 0.140 mV |
| ss_hot | 0.5059 | 0.5059 | 0.5056, 0.180 mV | 0.5056, 0.176 mV |
| ff_hot | 0.5038 | 0.5038 | 0.4971, 0.212 mV | 0.4976, 0.249 mV |
| slow_cold_bcs | 0.5059 | 0.5059 | 0.5051, 0.15 mV | 0.5051, 0.150 mV |
| slow_hot_bcs | 0.5059 | 0.5059 | 0.5051, 0.19 mV | 0.5051, 0.189 mV |
| fast_hot_low | 0.5038 | 0.5038 | 0.5032, 0.221 mV | 0.5032, 0.299 mV |
| fast_hot_low_wcs | 0.5038 | 0.5038 | 0.5037, 0.200 mV | 0.5037, 0.324 mV |
| fast_cold_wcs | 0.4911, fails | 0.5059 | 0.4502, fails | 0.5056, 0.128 mV |

The before figure of 0.4911 from comparator_trip at fast_cold_wcs is the low edge of the row's bisection window, so the comparator trips lower still. The 0.450 quoted earlier for this crossing comes from the 16-slot comparator bench, which `make crossings` runs.

The comparator_trip row bisects in steps of 0.0021, so the move at tt is one step, and it brings the figure nearer D = 0.507. The printed droop is the largest drift of either held node or of their difference, and it rose at the three fast and hot corners. In the hold vrst sits about 0.1 V above the held nodes, and the wider switch leaks more from it, so both nodes now drift upward, by up to 0.20 mV (p) and 0.32 mV (n) at fast_hot_low_wcs. The difference between the nodes, which is what moves the decision, drifted less than before at those corners (0.15 against 0.22 mV at ff_hot, 0.15 against 0.23 mV at fast_hot_low and 0.12 against 0.20 mV at fast_hot_low_wcs). Every drift stays inside the 0.5 mV droop budget.

The fixed-seed mismatch run of comparator_trip at tt (`--samples 30`, runs trip_tt_mm30_base and trip_tt_mm30_fix) left 20 of 30 samples outside the band before the change, with a sigma of 0.0127 inside the clipped window, and 17 of 30 with a sigma of 0.0117 after it. The offset is no worse, and the comparator_trip_mismatch row stays unmet for the reasons in comparator-mismatch-offset.md.

The decision time at ss_cold, from the clkb fall to the done detector, was 2.11 ns (V2/V1 = 0.507) and 1.91 ns (0.52) before the change, and 2.13 and 1.90 ns after it (development runs s_ssc_base and s_ssc_rst4).

Nothing else was run. The section benches that contain the comparator (startup, gain, powerup) were not rerun with the wider switch.
