# Section: whole-circuit benches far over their time budget

## Cause
The first startup deck asked for a 20 ps print step, which ngspice also takes as its largest internal step, and ran at reltol 1e-4. With about 1,600 transistors in the section and 450 more in the next section's input, 140 ns of simulation took 163 s (1,264 timepoints and 5.2 iterations each), so the 7.4 us start-up run would have taken over an hour. The decks then moved to a 0.5 ns step, method trap and reltol 1e-3, but in the first whole run startup still took 14.4 to 24.6 min and gain 16.8 min with eight runs on the machine.

We profiled the first microsecond of the start-up deck at tt (a copy of the deck that signoff writes, with `rusage all`, while other runs shared the machine). Three quarters of the time goes into loading the transistor models, about 8 ms for each Newton iteration, and the matrix factor takes most of the rest. The logic co-simulation and the saved vectors cost nothing that shows. The 0.5 ns maximum step sets most of the 125 timepoints in each slot, and the rest crowd the clock edges.

| Setting (1 us of startup at tt) | Timepoints | Newton iterations | Time |
|---|---|---|---|
| first: default solver, reltol 1e-3, chgtol 1e-13, 0.5 ns step | 3,578 | 17,477 | 195 s |
| KLU (factor time 32 s to 6 s) | 3,581 | 17,425 | 184 s |
| 1 ns step | 2,783 | 15,191 | 178 s |
| gear | 4,288 | 18,669 | 205 s |
| KLU, 2 ns step | 2,414 | 14,131 | 166 s |
| KLU, 1 ns step, reltol 2e-3 | 2,427 | 13,291 | 130 s |
| KLU, 2 ns step, reltol 2e-3, chgtol 1e-14 | 3,936 | 19,994 | 185 s |
| KLU, 2 ns step, reltol 2e-3, chgtol 3e-14 | 2,756 | 14,991 | 164 s |

The fastest settings stall at ss_cold (doc/failures/powerup-bench-timestep.md), so the charge floor went back to the kit default, which costs about 13% against chgtol 3e-14.

## Fix
Every whole-section deck includes benches/common/transient.sp (KLU, reltol 2e-3, chgtol 1e-14) and runs with a 2 ns maximum step, except the power-up deck, which keeps 0.5 ns across the supply ramp (doc/failures/powerup-bench-timestep.md). The power-up deck keeps 2 us of record after the ramp, so that it can measure settling up to the 2 us limit.

The start-up deck now ends at 4.6 us instead of 4.95 us, which saves 7%. On the tt record of the 4.95 us run, the ring-down after done read Q 28.126 up to 4.9 us and 28.133 up to 4.55 us (17 samples), so the shorter deck moves Q by 0.03%.

The ring-down at tt with the first-cut OTA is the Q check of the settings, against a tight run with reltol 1e-4 and a 0.5 ns step. The first two rows are copies of the deck that signoff writes, and the last two are `signoff sim` runs, all with KLU and the same netlist:

| Ring-down at tt, code 16 | q | f0_mhz | Time |
|---|---|---|---|
| reltol 1e-4, 0.5 ns step, chgtol 1e-13 | 26.217 | 10.6977 | 446 s |
| reltol 2e-3, 2 ns step, chgtol 1e-13 | 26.281 (+0.24%) | 10.6984 | 181 s |
| reltol 2e-3, 2 ns step, chgtol 3e-14 | 26.131 (-0.33%) | 10.6977 | 212 s |
| reltol 2e-3, 2 ns step, chgtol 1e-14 (chosen) | 26.094 (-0.47%) | 10.6976 | 229 s |

The chosen settings read Q 0.47% low at tt, over the 0.3% that we aimed for. The only faster setting within 0.3% (chgtol 1e-13) is the one that stalls. The gain bench was not compared against a tight run, because a reltol 1e-4 gain run takes about 35 minutes.

With the gain-boosted OTA (commit 042632c), `signoff sim` took these times while other simulations shared the 8-core machine (load average 6 to 11):

| Bench | tt | ss_cold | ss_hot | ff_hot | Aim |
|---|---|---|---|---|---|
| startup | 13.0 min | 13.8 min | 14.0 min | 14.5 min | 10 min |
| ringdown | 4.1 min | 3.9 min | 4.0 min | 3.7 min | 5 min |
| powerup | 5.1 min | 8.1 min | 7.4 min | 7.4 min | 3 min |
| gain | 16.3 min | | | | 10 min |

The power-up run at tt used a 2 ns step and chgtol 1e-14 (commit 042632c), and the others the 0.5 ns step and chgtol 3e-15 of commit f821bf0, with the machine busier still (load average 11). The start-up, ring-down and power-up runs finish within 15 minutes, and the ring-down meets its aim. The gain run at tt took 16.3 minutes and misses the 15-minute limit on a machine this busy. The power-up bench misses its 3-minute aim, because it simulates 2.5 us of clocked section to show 0.5 us of settled record after a settling time of up to 2 us. Start-up misses its 10-minute aim at every corner, because three quarters of each run is model evaluation at about 2,800 timepoints per microsecond, and the search alone needs 3.75 us.
