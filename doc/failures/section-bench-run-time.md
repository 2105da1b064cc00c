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
Every whole-section deck includes benches/common/transient.sp (KLU, reltol 2e-3, chgtol 1e-14) and runs with a 2 ns maximum step. The power-up deck keeps 2 us of record after the ramp, so that it can measure settling up to the 2 us limit.

The start-up deck now ends at 4.6 us instead of 4.95 us, which saves 7%. On the tt record of the 4.95 us run, the ring-down after done read Q 28.126 up to 4.9 us and 28.133 up to 4.55 us (17 samples), so the shorter deck moves Q by 0.03%.

The ring-down at tt is the Q check of the settings, against a tight run with reltol 1e-4 and a 0.5 ns step. The first two rows are copies of the deck that signoff writes, and the last two are `signoff sim` runs, all with KLU and the same netlist:

| Ring-down at tt, code 16 | q | f0_mhz | Time |
|---|---|---|---|
| reltol 1e-4, 0.5 ns step, chgtol 1e-13 | 26.217 | 10.6977 | 446 s |
| reltol 2e-3, 2 ns step, chgtol 1e-13 | 26.281 (+0.24%) | 10.6984 | 181 s |
| reltol 2e-3, 2 ns step, chgtol 3e-14 | 26.131 (-0.33%) | 10.6977 | 212 s |
| reltol 2e-3, 2 ns step, chgtol 1e-14 (chosen) | 26.094 (-0.47%) | 10.6976 | 229 s |
