# Power-up bench: ngspice stalls on a clock edge

## Cause
The power-up bench stopped with 'timestep too small, trouble with node phi1' at ss_cold and ss_hot, and a ring-down at ss_cold with code 10 stopped the same way. The node in that message is not the culprit. ngspice names the first node in its list that fails the convergence test, and the clock nodes come first because the clock sources are the first lines of every deck. With the clock lines moved below the section, the same power-up deck at ss_cold stopped at the same instant (1.176 us instead of 1.177 us) and named vdd instead.

The stops come 0.6 to 1.6 ns after a phi edge in the first clock periods after the ramp, where a dozen bootstrapped switches turn on or off together. Each booster gate node holds about 30 fC when boosted, and the charge floor of the truncation-error test (chgtol) was 1e-13 C, about three times that. ngspice therefore judged those nodes by the floor and crossed their 0.1 ns edges in steps of 0.3 ns. Newton then found no solution from the point it had accepted, however short the next step. These power-up runs at ss_cold show it. Each is a copy of the deck that signoff writes, run with reltol 2e-3, method trap and KLU unless the row says otherwise, and stopped at 1.6 to 1.8 us where it did not stall.

| Change | Result |
|---|---|
| none | stops at 1.177 us |
| clock lines moved below the section | stops at 1.176 us, names vdd |
| first deck (gear, reltol 1e-3, default solver), with or without 100 Newton iterations per step (itl4) | stops at 1.315 us both times |
| 0.5 ns maximum step | stops at 1.597 us |
| gmin 1e-10 | stops at 1.107 us |
| vntol 1e-4 | stops at 0.653 us, as the comparator's enable latch resolves during the ramp |
| chgtol 3e-14 | no stop |
| chgtol 1e-14 | no stop |
| reltol 1e-3 | no stop |

The earlier stall near 0.75 V of supply during the ramp came where the vntol 1e-4 run stops, as the comparator's enable latch (hold2 and hold2b) resolves from its power-up state. With vntol 1e-5 and trap, no run has stopped there.

## Fix
The whole-section decks include benches/common/transient.sp, which sets chgtol to 3e-14 C together with KLU and reltol 2e-3. Gear and the 1e9 ohm node shunt came out of the power-up deck, and the clock sources keep their 100 ohm and the 50 fF line loads. The clock drive was never the problem. The power-up, ring-down and start-up runs at every corner, and the ring-down at ss_cold with code 10, now run to the end. The runs and their figures are listed in doc/failures/section-bench-run-time.md.
