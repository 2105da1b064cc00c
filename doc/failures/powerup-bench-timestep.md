# Power-up bench: ngspice stalls on a clock edge

## Cause
The power-up bench stopped with 'timestep too small, trouble with node phi1' at ss_cold and ss_hot, and a ring-down at ss_cold with code 10 stopped the same way. The node in that message is not the culprit. ngspice names the first node in its list that fails the convergence test, and the clock nodes come first because the clock sources are the first lines of every deck. With the clock lines moved below the section, the same power-up deck at ss_cold stopped at the same instant (1.176 us instead of 1.177 us) and named vdd instead.

The stops come 0.6 to 1.6 ns after a clock edge, where a dozen bootstrapped switches turn on or off together. ngspice allows each charge an error of reltol times the larger of the charge and a floor (chgtol), and the floor was 1e-13 C. A booster gate node holds about 30 fC when boosted and almost none when it starts an edge, and the internal nodes of the standard cells hold a few fC, so the floor set their tolerance. ngspice crossed the 0.1 ns booster edges in steps of 0.3 ns (seen at ss_cold just before the stop at 1.177 us). Newton then found no solution from the point it had accepted, however short the next step. These runs at ss_cold show it. Each is a copy of the deck that signoff writes, run with reltol 2e-3, method trap and KLU unless the row says otherwise.

| Deck | Change | Result |
|---|---|---|
| power-up | chgtol 1e-13 | stops at 1.177 us |
| power-up | chgtol 1e-13, clock lines moved below the section | stops at 1.176 us, names vdd |
| power-up | first deck (gear, reltol 1e-3, default solver), with or without 100 Newton iterations per step (itl4) | stops at 1.315 us both times |
| power-up | chgtol 1e-13, 0.5 ns maximum step | stops at 1.597 us |
| power-up | chgtol 1e-13, gmin 1e-10 | stops at 1.107 us |
| power-up | chgtol 1e-13, vntol 1e-4 | stops at 0.653 us, as the comparator's enable latch resolves during the ramp |
| power-up | chgtol 3e-14 | no stop up to 1.8 us |
| power-up | chgtol 1e-14 | no stop up to 1.6 us |
| ring-down, code 16 | chgtol 3e-14 | stops at 1.509 us, just after a phie rise |
| ring-down, code 16 | chgtol 3e-14, abstol 1e-12 and vntol 1e-6 | stops at 1.509 us |
| ring-down, code 16 | chgtol 3e-14, reltol 1e-3 | stops at 1.472 us |
| ring-down, code 16 | chgtol 1e-14 | runs to the end, 4.2 min |

Tighter Newton tolerances stop at the same instant, because they leave the accepted steps as they were. Only a lower charge floor, which shortens the steps across the booster edges, has let every run through so far. At 3e-14 C the floor still sets the tolerance of every node below a boosted gate's charge.

The earlier stall near 0.75 V of supply during the ramp came where the vntol 1e-4 run stops, as the comparator's enable latch (hold2 and hold2b) resolves from its power-up state. With the gain-boosted OTA and chgtol 1e-14, the power-up deck stopped there again at ss_cold (0.625 us, 0.71 V of supply). Nothing moves during the ramp, so ngspice had grown its step to the 2 ns maximum and crossed the latch flip in one step.

## Fix
The whole-section decks include benches/common/transient.sp, which sets chgtol back to the kit default of 1e-14 C together with KLU and reltol 2e-3. The power-up deck keeps a 0.5 ns maximum step, so that the latch flip during the ramp is crossed in short steps. Gear and the 1e9 ohm node shunt came out of the power-up deck, and the clock sources keep their 100 ohm and the 50 fF line loads. The clock drive was never the problem.

With these settings and the gain-boosted OTA, every start-up and ring-down run at the four corners ran to the end, and so did the power-up runs at tt, ss_hot and ff_hot (doc/failures/bias-vsum-settling.md). The power-up deck at ss_cold still stopped with that setting, at 2.472 us on a clock edge after the ramp. The attempts:

1. First cut: clock line loads of 50 fF, gear and a 1e9 ohm node shunt. Stops at 1.315 us at ss_cold and ss_hot.
2. chgtol 3e-14 with a 2 ns step. Power-up runs through at ss_cold and ss_hot with the first-cut OTA, but the ring-down at ss_cold stops at 1.509 us.
3. chgtol 1e-14 with a 0.5 ns step. Every deck runs through except the power-up deck at ss_cold with the gain-boosted OTA (2.472 us).
4. chgtol 3e-15 in the power-up deck alone, with the 0.5 ns step. A copy of the ss_cold deck runs to the end and reads settle_us 0.45, and so does one with chgtol 1e-14 and reltol 1e-3. Both took 8.6 min on a heavily shared machine.

The deck now carries the fourth setting, and `signoff sim` of it on commit f821bf0 ran to the end at ss_cold, ss_hot and ff_hot (settle_us 0.45, 0.45 and 0.77). At tt it was last run with the third setting.

The ring-down at the other temperature extreme, which the startup bench runs with the code of its search, stopped the same way at ss_hot with the gain-boosted OTA: ss devices at -40 C with code 14 stopped at 1.543 us with chgtol 1e-14, and also with a 0.5 ns maximum step. A copy of that deck with chgtol 3e-15 ran to the end in 5.1 min and read Q 28.78 (schematic, on the section of the four-corner startup run of commit b267755). The ring-down deck therefore carries chgtol 3e-15 as well.

With chgtol 3e-15 a 2 ns maximum step also ran through the latch flip and the clocked part at all four corners, and it took 12% less time (doc/failures/section-bench-run-time.md, second pass). It moved the ff_hot figure, though. settle_us read 0.733 there against 0.873 in CI 2, while vsum ended only 0.3 mV higher (0.6247 V against 0.6244 V). A slow tail near the edge of the 5 mV band would make the figure this sensitive, but we did not trace it further. The deck therefore keeps the 0.5 ns step.
