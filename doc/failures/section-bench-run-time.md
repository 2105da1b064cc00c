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

The fastest settings stall at ss_cold (doc/failures/powerup-bench-timestep.md), and a 2 ns step stalls the decks with the logic (doc/failures/logic-xspice-timestep.md).

## Fix
Every whole-section deck includes benches/common/transient.sp (KLU, reltol 2e-3, chgtol 3e-14). The ring-down and power-up decks run with a 2 ns maximum step and the start-up and gain decks with 0.5 ns. The vsum fix (doc/failures/bias-vsum-settling.md) does not shorten the power-up run, which keeps 2 us of record after the ramp so that it can measure settling up to the 2 us limit.

The ring-down at tt moved Q by less than the 0.3% that we allow against a tight run (reltol 1e-4, 0.5 ns step, KLU), in copies of the signoff deck:

| Ring-down at tt, code 16 | q | f0_mhz | Time |
|---|---|---|---|
| reltol 1e-4, 0.5 ns step, chgtol 1e-13 | 26.217 | 10.6977 | 446 s |
| reltol 2e-3, 2 ns step, chgtol 1e-13 | 26.281 (+0.24%) | 10.6984 | 181 s |
