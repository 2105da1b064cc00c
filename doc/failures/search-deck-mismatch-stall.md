# Search deck: two mismatch samples stop at 2.417 us

## Cause
In `make mismatch` on commit 5fba0f9 (OTA extracted, search decks with xtrtol 3 and the charge floor chgtol 1e-14 of benches/common/transient.sp), samples 2 and 3 stopped with "Timestep too small; time = 2.41697e-06, timestep = 2.5e-21: cause unrecorded". A rerun of samples 1 to 3 alone stopped both at the same instant, so the stop follows from the deck and its draw, not from load on the machine. xtrtol sets the time-step tolerance that ngspice uses in place of its default of 7, which it lowers to 1 in a deck with XSPICE devices (doc/failures/section-bench-run-time.md). At 3 it lets ngspice take a step across an edge from which Newton then finds no solution, as the charge floor did in the power-up deck (doc/failures/powerup-bench-timestep.md).

We ran copies of the deck that signoff wrote for each sample, with ngspice alone and one thread, four at a time next to three `signoff sim` runs on the 8-core machine (wall time from `/usr/bin/time`):

| Sample | Change | Result | Wall |
|---|---|---|---|
| 1 | none (xtrtol 3, chgtol 1e-14) | code 16, q 27.65 | 10.7 min |
| 2 | none | stops at 2.417 us | |
| 3 | none | stops at 2.417 us | |
| 1 | chgtol 3e-15 | code 16 | 13.7 min |
| 2 | chgtol 3e-15 | code 10 | 13.8 min |
| 3 | chgtol 3e-15 | code 14 | 13.8 min |
| 2 | xtrtol 2 | code 10, q 30.92 | 11.7 min |

The lower charge floor runs through but costs 28% of the search's time. xtrtol 2 runs through at about 9% more time than xtrtol 3.

## Fix
The start-up and gain decks set `xtrtol=2`. With it, these `signoff sim` runs on the OTA extracted (the other blocks schematic) ran through, eight at a time on the 8-core machine, as in CI. Wall time is from the time stamps of each run's files.

| Run | Corner | Wall | Figures |
|---|---|---|---|
| startup | tt | 15.8 min, search 12.1 min | code 14, q 28.59, q_drift 28.01 at 125 C |
| startup | ss_cold | 16.6 min, search 12.9 min | code 16, q 27.64, q_drift 26.63 at 125 C |
| startup | ss_hot | 16.0 min, search 11.9 min | code 14, q 27.43, q_drift 28.65 at -40 C |
| startup | ff_hot | 15.5 min, search 11.7 min | code 14, q 28.06, q_drift 28.73 at -40 C |
| gain | tt | 12.1 min | code 14, gain_db -0.137, power_mw 1.367 |
| search, review/mismatch.toml, samples 1 to 3 | tt | 12.1 to 12.5 min | codes 16, 10, 14, q 27.64, 30.92, 28.49 |

No deck stopped. The search at tt now ends on code 14 instead of 16, in the start-up and in the gain deck alike: the OTA is extracted and the time steps differ, and the last decisions at tt are near ties (doc/failures/section-bench-run-time.md). Sample 2 trims to Q 30.92, above the 30.8 limit, because of the comparator's offset under mismatch (doc/failures/comparator-mismatch-offset.md); it stays in as a listed miss. The start-up bench takes 15.5 to 16.6 minutes with the machine full, over its 15-minute limit, and stays on signoff/pending (bench_time).
