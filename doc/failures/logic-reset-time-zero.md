# Search logic reset test: every RTL output unknown for the first slot

## Cause
The reset test first held rst_n low through its declaration's initial value. That gives no event, so the RTL's `always_ff @(negedge clk or negedge rst_n)` did not run until the first phie fall, and every output stayed unknown for 31.85 ns. The routed netlist passed the same test, because the kit's flip-flop models reset on the level of RESET_B.

## Fix
The testbenches drive rst_n from unknown to 0 at time 0 in the inactive region (`#0`), after every process has started, which is the edge that a power-up reset gives. The RTL then holds its reset values from time 0. The same test also showed that Icarus 13's `$isunknown` missed unknown bits of a concatenation and of a variable bit select, so the benches test each value against 0 and 1, or an XOR reduction against x.
