# Search logic co-simulation: timestep too small at a phie fall

## Cause
With the d_cosim instance and its bridges in the deck, ngspice stopped with "timestep too small" (trouble with the supply branch) at a phie fall about 2 us into the run, at a time when no logic output changed. The failure moved with the input thresholds, which points at the event scheduling of the XSPICE bridges rather than at the circuit.

## Fix
The transient runs with a maximum step of 0.2 ns (`tran 0.1n 3.95u 0 0.2n`), and the search then runs to the end at tt. Every deck that includes benches/common/logic.sp should set the same maximum step.
