# Comparator: offset under mismatch far above its share of the Q budget

## Cause
The trip ratio must stay within 0.4961 to 0.5175, the 3.1% of Q that the budget gives the comparator offset (2.6%) and the divider ratio (0.5%) around D = 0.507. In the fixed-seed mismatch run of comparator_trip at tt (30 samples, `signoff sim signoff/curlew_if.toml comparator_trip --corner tt --samples 30`, schematic) the first cut had 20 samples outside the band, and 11 of them ended at an edge of the bisection window (0.4911 or 0.5229). A development run of the same samples with a wider window (0.485 to 0.530 in five steps) gave a sigma of at least 0.0154, still with 10 samples at its edges. The band needs a sigma near 0.003.

The kit draws a threshold shift for each device, so a pair differs by the square root of 2 times A_VT/sqrt(WL). In the first cut the StrongARM sat directly on the held nodes. Its 16 x 2 um input pair alone is 0.55 mV at the held nodes, and only 0.61 of a change in V2 reached them through the divider. The cross-coupled pairs added more. Moving one device's gate by 10 mV in a development copy of the deck at tt moved the trip ratio by 0.048 for the input pair, 0.021 for a cross-coupled pMOS and 0.012 for a cross-coupled nMOS, which with their kit sigmas gives 0.0026, 0.0064 and 0.0091 of trip ratio, 0.0114 together.

## Attempts
Attempts 1 to 4 were judged from the same 10 mV gate steps in a development copy of comparator_trip at tt with the section's reltol of 1e-3, the shift times the pair's kit sigma. Their trip ratios carry about 0.003 of numerical error from that reltol.

| Attempt | Trip ratio at tt | Sigma | Decision after the phie fall at tt |
|---|---|---|---|
| First cut, measured on 30 samples at reltol 1e-4 | 0.5038 | 0.0154 (measured) | 1.83 ns |
| 1. Input pair 64 x 2 um, cross-coupled pMOS 16 x 0.26 um, nMOS 8 x 0.26 um, tail 16 um | 0.5023 | 0.0088 (estimate) | 2.08 ns |
| 1. The same with a 4 um tail | 0.5051 | 0.0065 (estimate) | 2.97 ns, too slow for ss_cold |
| 2. Double-tail latch, the integrating drains holding the outputs high | 0.5051 | 0.030 from the latch nMOS alone (estimate) | 1.61 ns |
| 3. Static preamplifier with a 64 x 2 um pMOS pair on the held nodes, gain near 9 | no trip | | |
| 4. Integrating preamplifier fired by delay cells ahead of the StrongARM | 0.5065 | above 0.02 (estimate) | 1.44 to 1.82 ns |
| 5. Static preamplifier with a 128 um^2 pair, tripled divider, parked plates, clock detect (built) | 0.5081 | 0.0026 (measured, 30 samples) | 2.04 to 2.15 ns |
| 6. The same with the cross-coupled nMOS at 8 x 0.35 um | 0.5081 | 0.0032 (measured, 30 samples) | 2.77 ns at ss_hot against 3.18 ns |

Attempts 5 and 6 were each run once on the row's 30 samples at tt (`--samples 30`, four bisection steps of 0.0021), and neither had a sample outside the band. Attempt 6 shortened the decision at ss_hot by 0.4 ns but widened the spread, so attempt 5 was kept.

In the double-tail latch the latch nMOS still decided almost as early as the input, so 10 mV on it moved the trip ratio by 0.056 against 0.063 for the input pair. The integrating preamplifier had too little gain when the StrongARM fired, so 10 mV on any StrongARM device still moved the trip ratio by more than 0.05.

### Why attempt 3 did not trip
Attempt 3's netlist was not kept, so it was rebuilt in a development copy (the same pair, a tail near 100 uA, rppd loads) and run in the trip deck at tt. Four things added up.

1. The nodes start far from vrst. The deck starts from an operating point with phie low, so the nodes float, and the large pair's gate leakage lifts them to 0.82 V (0.10 V with the StrongARM alone). At ss_cold the operating point can also leave the hold latch set, so the nodes are not reset before the V1 slot at all.
2. That charge and the V1 plate step go into a small, high-impedance reservoir. The bottom plates float while the nodes reset, follow them below ground (about -0.17 V), and then step by 0.7 to 0.9 V in the V1 slot. vrst rose from 0.30 V to 0.49 V at the first reset and to 0.64 V in the V1 slot, and its 22 kohm divider recovers in 80 to 110 ns, longer than a slot.
3. With vrst near 0.6 V the 4 um nMOS reset switches have almost no overdrive at ss_cold, so the nodes no longer settle in the slot (58 mV left between them in a later copy).
4. A pMOS common-source stage inverts, and the rebuild with uncrossed outputs decided the wrong way at 0.49 and at 0.52. Attempt 3 may have had the same inversion, which alone reads as "no trip" in a bisection.

With the nodes started at 0.10 V (.ic) the rebuilt circuit kept vrst at 0.27 to 0.35 V, as in the first cut, so the preamplifier itself was not at fault.

## Result
Met at tt on 30 samples. Attempt 5 is the circuit in ip/comparator.sp.

- A static pMOS preamplifier (128 x 1 um pair, about 17 uA tail, 1 x 160 um rppd loads) sits between the held nodes and the StrongARM, with its outputs crossed. Its DC gain at the reset level is 8.74 at tt, 9.78 at ss_cold, 6.36 at ss_hot and 7.46 at ff_hot.
- The StrongARM is smaller (input 8 x 0.5 um, cross-coupled pMOS 4 x 0.5 um, nMOS 8 x 0.5 um), because its offset is now divided by that gain.
- The divider is three times the first cut (three Ca and six Cb units a side), so the pair's 0.67 pF of gate still leaves Cb / Ctot near 0.5. D is unchanged.
- vrst comes from 7.5 kohm units with a 3.7 pF reservoir, and the reset switches are 16 um wide.
- Both plates are parked on vocm whenever the nodes are reset outside the V1 slot, and B stays on vocm from the V1 slot until the V2 slot begins.
- A clock detect holds the hold latch, the V2 latch and the evaluation flop clear until the first phie, so the nodes are reset and the plates parked at power-up. Without it the operating point came up with the hold latch set at ss_cold (vrst 0.53 V in the V1 slot, 0.43 V at the release, 1.3 mV between the nodes) and metastable at tt. With it vrst stays at 0.285 V at ss_cold.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| comparator_trip, four steps | 0.5081 | 0.5081 | 0.5081 | 0.5081 |
| comparator bench, eight steps, trip ratio | 0.5070 | 0.5070 | 0.5070 | 0.5070 |
| comparator bench, 16-slot droop | 0.096 mV | 0.164 mV | 0.211 mV | 0.161 mV |
| decision after the phie fall, 0.0003 to 0.0005 from the trip | 2.04 to 2.15 ns | 2.43 to 2.57 ns | 2.92 to 3.08 ns | 1.97 to 2.08 ns |
| decision, about 0.0001 from the trip | | 2.63 to 2.85 ns | 3.08 to 3.18 ns | |
| supply current between edges (V1 slot) | 76 uA | 64 uA | 63 uA | 93 uA |
| preamplifier and its bias alone | 34 uA | 27 uA | 27 uA | 43 uA |

The mismatch row (30 samples at tt, four bisection steps of 0.0021) read 0.4996 to 0.5102, mean 0.5061 and sigma 0.0026, with no sample outside the band. That sigma includes the bisection step. Only tt is sampled. The StrongARM's share grows as the preamplifier gain falls, by 8.74 / 6.36 = 1.37 at ss_hot, which was not sampled.

The decision takes longest at ss_hot, about 3.2 ns against a phie low time near 3.5 ns, so a ratio much closer to the trip than 0.0001 can still be undecided when the StrongARM resets. That band is far inside the offset spread. The decision times, the supply current and the preamplifier gain come from development copies of the decks at one corner each, without mismatch.

The section and bootstrapped switch benches were not rerun with the tripled divider, which loads the section outputs with about 2.7 pF a side in the V1 and V2 slots. The comparator's static current rises from about 9 uA to about 76 uA at tt, most of it in the preamplifier (34 uA) and the reset divider (about 40 uA).
