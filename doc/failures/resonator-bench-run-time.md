# Resonator: per-bank capture switches made the section slow to simulate

## Cause
The first netlist gave every C2 bank its own store, clear and kick switches, 30 bootstrapped switches and 18 more decoder gates. With the OTA and a 0.1 ns step limit the switch network took 624 s for 1.2 us at tt, which puts a 7 us start-up run far beyond 15 minutes.

## Fix
The capturing bank now reaches outn, vkp or its partner plate through one bootstrapped select per bank and a capture bus per side, with one store, kick and clear switch on the buses. That removes 13 boosters (about 200 transistors) and 16 decoder gates. With a 1 ns step limit the same run takes 240 to 340 s at tt, ss_cold and ff_hot, and about 400 timepoints per slot remain, almost all within 2 ns of a clock edge.
