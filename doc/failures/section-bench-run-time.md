# Section: whole-circuit benches far over their time budget

## Cause
The first startup deck asked for a 20 ps print step, which ngspice also takes as its largest internal step, and ran at reltol 1e-4. With about 1,600 transistors in the section and 450 more in the next section's input, 140 ns of simulation took 163 s (1,264 timepoints and 5.2 iterations each), so the 7.4 us start-up run would have taken over an hour.

## Fix
The whole-circuit decks use a 0.5 ns step with method trap and reltol 1e-3, which took the same 140 ns to 39 s. The ring-down at code 16 moved by 0.07% in Q between trap and gear at reltol 1e-3. The next section's input now takes its switch drives from the section's own decoder instead of a decoder of its own, and the start-up bench measures its ring-down on the search's last kick instead of a burst after done, which shortens it to 4.95 us.
