# CI over its CPU budget once the OTA was extracted

## Cause
The clean-clone CI run of commit b086bb5 (CI 3) was green and took 21.5 minutes on 8 cores, but `signoff run` of the section took 9,801 s of user time (163 CPU-minutes), over the 150 CPU-minutes that keep CI within two hours on a 2-core machine. CI 2, with the OTA as a schematic, took 8,409 s. Every whole-section deck had grown slower: the power-up runs from 4.6 to 5.0 minutes to 6.0 to 6.7, the ring-down runs from 3.6 to 4.0 to 4.7 to 5.7, and each start-up run took 19.3 to 20.3 minutes.

Magic extracts every gate finger as a device of its own, so signoff's extracted OTA has 325 MOS instances against the schematic's 60, and the section's decks spend most of their time in the transistor models. Two `signoff sim` ring-down runs at tt on commit b086bb5, side by side on an otherwise idle machine, took 4.87 minutes with the OTA as a schematic (`--schematic`) and 5.77 minutes extracted, 18% more.

## Attempts
1. Fingers merged with m (commit 3af90dc). A script ran Magic's own flat extraction of the drawn OTA and merged the fingers of each device into one instance with m set to their count and the mean junction areas, so that the totals stayed Magic's (654.47 pm2 of junction area and 3,982 um of perimeter, as in signoff's extraction) with every extracted capacitance (1,907.7 fF against 1,904.2 fF). Both configurations named it as their `extracted` netlist, and signoff's lvs and pex passed on it. Copies of the ring-down deck that signoff wrote at tt, six at a time, took 455 to 459 s with the fingers apart and 398 to 399 s merged, 13% less, and read q 27.595 and 27.565. In CI 4, the clean-clone run of that commit, ota_offset failed at 6.02 mV (3 sigma, 30 samples) against 6 mV. The kit's mismatch draws the width and length deviations once for each instance, so with m those of all the fingers move together, where on the schematic's device of the total width they average out.
2. Fingers merged into one device of their total width with ng fingers, as the schematic writes it, with the summed junction areas and perimeters (commit cfb41fb). ota_offset read -4.78 to 5.93 mV (sigma 1.79 mV, against 1.71 mV in CI 3), and dmloop pm_deg 70.53, 73.76, 74.12 and 68.17 deg at tt, ss_cold, ss_hot and ff_hot, 1.3 deg below the 71.86, 75.03, 75.39 and 69.47 deg of signoff's extraction in CI 3. In CI 5, the clean-clone run of that commit, the ring-down deck at ss_cold found no operating point and the power-up deck at ss_cold stopped at 2.26 us on a clock edge, where both run through with signoff's extraction. CI 5's section run took 10,942 s of user time.
3. A 0.3 ns maximum step in the comparator_trip deck (against 0.1 ns) moved the trip ratio at ss_cold from 0.5059 to 0.5208 and stopped one mismatch sample, so that deck keeps its step.

The ring-down decks (the ringdown bench and the drift ring-down of startup) now end at 1.4 us instead of 1.7 us, with a window of 0.75 to 1.35 us (17 samples). A transient is the same up to its end whatever its length here, since the maximum step is set, so this moves only the window. On the CI 3 records the shorter window moved Q by at most 0.05% and f0 by at most 0.002%:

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

The machine's own speed moves as well. comparator_trip, whose deck did not change, took 19.0 CPU-minutes in CI 3, 25.9 in CI 4 and 17.8 in CI 6 (commit 7410d9d).

## Fix
Not mended. The configurations simulate signoff's own extraction again, and the shorter ring-down decks are the only saving kept. CI 6, the clean-clone run of commit 7410d9d, was green in 20.3 minutes, and its section run took 9,201 s of user time (153.3 CPU-minutes): startup 72.9, powerup 25.9, comparator_trip 17.8, ringdown 17.0 and gain 14.4 CPU-minutes, every other bench 3.9 together, and the planted fault's reruns the rest. The ring-down figures were those of the table above. CI's CPU time stays on signoff/pending (ci_cpu_time) with the figure of the last run. Meeting the budget needs fewer transistors in the whole-section decks, or a merged OTA netlist that the kit's models treat as they treat the per-finger one.

## CI 9
CI 9, the clean-clone run of commit dc42620, took 57.8 minutes on 8 cores, and the section's signoff run took 16,912 s of user time (281.9 CPU-minutes) and 56.2 minutes of wall time. The planted trim fault now reruns a trim bench of about 1 CPU-minute instead of the model bench, and the faults took 86 s. Against that, the model bench's block ring-down adds about 3.5 CPU-minutes a corner, the preamplified comparator's trip deck is slower (30 samples and four corners), the settling and booster benches are new, and the settling deck ran into signoff's 30-minute time-out at ff_hot. Not mended.
