# CI over its CPU budget once the OTA was extracted

## Cause
The clean-clone CI run of commit b086bb5 (CI 3) was green and took 21.5 minutes on 8 cores, but `signoff run` of the section took 9,801 s of user time (163 CPU-minutes), over the 150 CPU-minutes that keep CI within two hours on a 2-core machine. CI 2, with the OTA as a schematic, took 8,409 s. Every whole-section deck had grown slower: the power-up runs from 4.6 to 5.0 minutes to 6.0 to 6.7, the ring-down runs from 3.6 to 4.0 to 4.7 to 5.7, and each start-up run took 19.3 to 20.3 minutes.

Magic extracts every gate finger as a device of its own, so signoff's extracted OTA has 325 MOS instances against the schematic's 60, and the section's decks spend most of their time in the transistor models. Two `signoff sim` ring-down runs at tt on commit b086bb5, side by side on an otherwise idle machine, took 4.87 minutes with the OTA as a schematic (`--schematic`) and 5.77 minutes extracted, 18% more.

## Fix
scripts/ota_pex.tcl runs Magic's own flat extraction of the drawn OTA and merges the fingers of each device back into one instance, written as the schematic writes it: the total width with ng set to the number of fingers. Fingers merge when they share model, gate, bulk, width and length and the same pair of source and drain nets, and the merged instance takes the sums of their junction areas and perimeters, which the kit's model reads as the device's totals. The totals stay Magic's (654.47 pm2 of junction area and 3,982 um of perimeter, the same as signoff's own extraction), and every extracted capacitance is kept: 1,907.7 fF against 1,904.2 fF in signoff's extraction. layout/ota.tcl now labels every net on its trunk, so that the netlist keeps the schematic's net names, which the loop decks name in their node sets. Both configurations set `extracted` to this netlist, and signoff's lvs and pex pass on it. tests/test_ota_pex.tcl checks the merge on small netlists with known sums, with the swapped finger first and last.

The first version (commit 3af90dc) merged the fingers into one instance with m set to their count and the mean areas. CI 4 ran it, and ota_offset failed at 6.02 mV (3 sigma, 30 samples) against 6 mV. The kit's mismatch draws the width and length deviations once for each instance, and with m those of all the fingers move together, where on the schematic's device of the total width they average out. With the total width and ng, ota_offset read -4.78 to 5.93 mV in `signoff sim signoff/curlew_if.toml ota_offset dmloop` (sigma 1.79 mV, against 1.71 mV in CI 3 on signoff's own extraction), and dmloop read pm_deg 70.53, 73.76, 74.12 and 68.17 deg at tt, ss_cold, ss_hot and ff_hot, 1.3 deg below the 71.86, 75.03, 75.39 and 69.47 deg of signoff's extraction in CI 3, with the same DC gain within 0.05 dB. The light-load unity-gain frequency is 2 to 3% lower merged. We have not found which part of the transistor model makes a device of ng fingers differ this much from as many single-finger devices.

Copies of the ring-down deck that signoff wrote at tt, six at a time (three with signoff's extraction and three with Magic's own merge of the same layout into instances with m), took 455 to 459 s with the fingers apart and 398 to 399 s merged, 13% less, and read q 27.595 and 27.565.

The ring-down decks (the ringdown bench and the drift ring-down of startup) now end at 1.4 us instead of 1.7 us, with a window of 0.75 to 1.35 us (17 samples). On the CI 3 records, the shorter window moved Q by at most 0.05% and f0 by at most 0.002%:

| Record of CI 3 | q to 1.65 us | q to 1.35 us |
|---|---|---|
| ringdown tt | 27.5950 | 27.5963 |
| ringdown ss_cold | 27.6658 | 27.6665 |
| ringdown ss_hot | 26.6322 | 26.6459 |
| ringdown ff_hot | 27.1555 | 27.1632 |
| drift after tt (125 C) | 28.0067 | 28.0183 |
| drift after ss_cold (125 C) | 26.6322 | 26.6459 |
| drift after ss_hot (-40 C) | 28.6491 | 28.6494 |
| drift after ff_hot (-40 C) | 28.7315 | 28.7289 |

A trial of a 0.3 ns maximum step in the comparator_trip deck (against 0.1 ns) moved the trip ratio at ss_cold from 0.5059 to 0.5208 and stopped one mismatch sample, so that deck keeps its step.

The machine's own speed moves as well. comparator_trip, whose deck did not change, took 19.0 CPU-minutes in CI 3 and 25.9 in CI 4, and CI 4's section run took 12,103 s of user time in all, with the ring-down decks already shortened.
