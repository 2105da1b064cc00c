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

## Second pass: trtol in the search decks, and shorter records

### Cause
The start-up and gain decks ran with trtol 1, not the ngspice default of 7. ngspice lowers trtol to 1 in any circuit that holds an XSPICE device, and the d_cosim instance of the search logic and its bridges are such devices (the log says "Reducing trtol to 1 for xspice 'A' devices"). The ring-down and power-up decks drive the code from sources, hold no XSPICE device and have always run at 7. The control variable xtrtol sets the value that ngspice takes instead of 1.

We profiled the first microsecond of a copy of the gain deck that signoff writes at tt (`rusage all`, one thread, commit e4db668):

| Setting (1 us of gain at tt) | Timepoints (rejected) | Newton iterations | Time |
|---|---|---|---|
| as committed, trtol 1 | 5,189 (1,128) | 20,365 | 184 s |
| xtrtol 7 | 2,330 (217) | 12,531 | 117 s |
| print step 2 ns instead of 0.5 ns | 5,189 (1,128) | 20,365 | 161 s |

The print step moves nothing. Its run took the same timepoints and wrote the same record, and the shorter time is load on the machine.

With xtrtol 7 the search at tt ended on code 15 instead of 16, in the start-up and in the gain deck alike. The last decision of the search at tt is a near tie between these two codes, so any change in the time steps can tip it. With xtrtol 3 both decks end on code 16, and the start-up Q at tt moves by 0.014%.

The gain measurement fits the section's own build-up after done (samples::resonant_sine_fit), which needs at least 16 samples. We cut the 5.0 us record of the committed deck (run gain_base below, the same record as CI 2) at earlier times before shortening the deck. Done rises at 3.85 us.

| Record ends at | Samples | gain_db |
|---|---|---|
| 5.0 us | 30 | -0.0950 |
| 4.9 us | 27 | -0.0963 |
| 4.8 us | 25 | -0.0966 |
| 4.7 us | 22 | -0.0952 |
| 4.6 us | 19 | -0.0971 |
| 4.5 us | 16 | -0.0952 |
| 4.4 us | 13 | too few samples for the fit |

### Fix
The start-up and gain decks set `xtrtol=3` in their control blocks. The gain deck ends at 4.6 us, three samples above the fit's minimum, averages the supply current over 4.0 to 4.6 us and now prints the code that its search found. The power-up deck keeps its 0.5 ns maximum step. A 2 ns step ran through at every corner with chgtol 3e-15 and saved 12% at tt, but it moved settle_us at ff_hot from 0.873 to 0.733 (doc/failures/powerup-bench-timestep.md).

Every run below is `signoff sim signoff/curlew_if.toml BENCH --corner C --samples 0` on the schematic, except search_x3, which is a copy of the search deck of startup_base with `set xtrtol=3`, run by ngspice alone. Two other workers shared the 8-core machine (load average 1 to 7). Wall and CPU time are from bash `time`, and for search_x3 from `/usr/bin/time`. The search time of a startup run is taken from the time stamps of its files.

| Run | Deck and settings | Corner | Wall | CPU | Figures |
|---|---|---|---|---|---|
| gain_base | gain as committed (trtol 1, 5.0 us) | tt | 13.6 min | 13.6 min | gain_db -0.0950 (30 samples), power_mw 1.3592 |
| gain_x7_5u | gain, xtrtol 7, 5.0 us | tt | 9.1 min | 9.1 min | gain_db -0.1060, power_mw 1.3602 |
| gain_x7_46 | gain, xtrtol 7, 4.6 us | tt | 8.4 min | 8.4 min | gain_db -0.1053 (19 samples), power_mw 1.3601, code 15 |
| gain_x3_46 | gain, xtrtol 3, 4.6 us (chosen) | tt | 9.9 min | 9.9 min | gain_db -0.0906 (19 samples), power_mw 1.3592, code 16 |
| startup_base | startup as committed (trtol 1) | tt | 15.8 min, search 12.6 min | 15.8 min | code 16, q 27.7300, f0_mhz 10.69871, q_drift 27.308 |
| startup_x7 | startup, xtrtol 7 | tt | 11.7 min, search 8.4 min | 11.7 min | code 15, q 28.2044, f0_mhz 10.69878, q_drift 27.785 |
| search_x3 | search deck, xtrtol 3 | tt | 9.6 min | 9.5 min | code 16, q 27.7340, f0_mhz 10.69871 |
| startup_x3_tt | startup, xtrtol 3 (chosen) | tt | 14.0 min, search 10.1 min | 14.0 min | code 16, q 27.7340, f0_mhz 10.69871, q_drift 27.308 |
| startup_x3_sscold | startup, xtrtol 3 | ss_cold | 13.4 min, search 9.7 min | 13.4 min | code 16, q 27.7800, f0_mhz 10.69846, q_drift 26.926 |
| startup_x3_sshot | startup, xtrtol 3 | ss_hot | 13.4 min, search 9.6 min | 13.4 min | code 14, q 27.8191, f0_mhz 10.69461, q_drift 28.77 |
| startup_x3_ffhot | startup, xtrtol 3 | ff_hot | 13.5 min, search 9.7 min | 13.5 min | code 14, q 28.3198, f0_mhz 10.69831, q_drift 28.761 |
| powerup_base | powerup as committed, 0.5 ns step (kept) | tt | 4.2 min | 4.2 min | settle_us 0.4876, idle_ua 1134.3 |
| powerup_2n_tt | powerup, 2 ns step | tt | 3.7 min | 3.7 min | settle_us 0.4876, idle_ua 1134.3 |
| powerup_2n_sscold | powerup, 2 ns step | ss_cold | 3.7 min | 3.7 min | settle_us 0.4526, idle_ua 1068.7 |
| powerup_2n_sshot | powerup, 2 ns step | ss_hot | 3.5 min | 3.5 min | settle_us 0.4526, idle_ua 1076.1 |
| powerup_2n_ffhot | powerup, 2 ns step | ff_hot | 3.4 min | 3.4 min | settle_us 0.733, idle_ua 1200 |

In CI 2 the search found code 16 at tt and ss_cold and code 14 at ss_hot and ff_hot, with q 27.7741 at ss_cold, 27.7898 at ss_hot and 28.3123 at ff_hot, and the power-up deck with its 0.5 ns step read settle_us 0.4526 at ss_cold and ss_hot and 0.8732 at ff_hot. With xtrtol 3 the gain figure moves by 0.0044 dB, the start-up Q by 0.014% at tt, 0.02% at ss_cold, 0.11% at ss_hot and 0.03% at ff_hot, every corner keeps its code, and no f0 moves by more than 0.001%.

Against the committed decks on this machine, the gain run is 27% shorter and the search 20 to 24% shorter. CI 2 ran the committed gain deck in 18.8 min, 1.38 times our 13.6 min, and on that ratio the new gain deck would take about 13.7 min against its 15-minute limit, with little margin on a busier machine. On the ratio of the committed search (13.9 min at tt in CI 2), the new search would take about 10.6 min, still over its 10-minute aim. The power-up deck is unchanged and stays at about 4.2 min here and 4.6 to 5.0 min in CI, against its 3-minute aim. The search needs 3.75 us of clocked section and the power-up deck 1.5 us after its ramp, and we found nothing else in the benches' own elements that shortens either without moving a figure.
