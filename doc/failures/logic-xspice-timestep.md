# Search logic co-simulation: timestep too small at a phie fall

## Cause
With the d_cosim instance and its bridges in the deck, ngspice stopped with "timestep too small" (trouble with the supply branch) at a phie fall about 2 us into the run, at a time when no logic output changed. The failure moved with the input thresholds, which points at the event scheduling of the XSPICE bridges rather than at the circuit.

## Fix
The first decks ran with a maximum step of 0.2 ns (`tran 0.1n 3.95u 0 0.2n`), and the search then ran to the end at tt. The start-up and gain decks later took a 0.5 ns print step, which ngspice also used as the maximum step, and they ran through at every corner in the first whole run and in the clean-clone CI run. The maximum step turned out not to be what mattered. With chgtol at 3e-14 C the start-up deck stopped at tt at 1.716 us, 1.4 ns after a phie fall, with no node or device named, and it stopped at the same instant with a 0.5 ns and with a 2 ns maximum step. With chgtol at 1e-14 C (benches/common/transient.sp) and a 2 ns maximum step it ran to the end at tt in 13.6 min (signoff sim startup at tt, commit a2c2b30). The start-up and gain decks now set a 2 ns maximum step, like the ring-down deck.
