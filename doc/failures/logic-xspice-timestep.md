# Search logic co-simulation: timestep too small at a phie fall

## Cause
With the d_cosim instance and its bridges in the deck, ngspice stopped with "timestep too small" (trouble with the supply branch) at a phie fall about 2 us into the run, at a time when no logic output changed. The failure moved with the input thresholds, which points at the event scheduling of the XSPICE bridges rather than at the circuit.

## Fix
The first decks ran with a maximum step of 0.2 ns (`tran 0.1n 3.95u 0 0.2n`), and the search then ran to the end at tt. The start-up and gain decks later took a 0.5 ns print step, which ngspice also used as the maximum step, and they ran through at every corner in the first whole run and in the clean-clone CI run. They now set that 0.5 ns maximum step explicitly. With a 2 ns maximum step the start-up deck stopped at tt at 1.716 us, 1.4 ns after a phie fall, with 'timestep too small' and no node or device named (signoff sim at tt with benches/common/transient.sp). The decks without the logic run with a 2 ns maximum step.
