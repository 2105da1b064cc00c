# Comparator: offset under mismatch far above its share of the Q budget

## Cause
The trip ratio must stay within 0.4961 to 0.5175, the 3.1% of Q that the budget gives the comparator offset (2.6%) and the divider ratio (0.5%) around D = 0.507. In the fixed-seed mismatch run of comparator_trip at tt (30 samples, `signoff sim signoff/curlew_if.toml comparator_trip --corner tt --samples 30`, schematic) 20 samples fell outside the band, and 11 of them ended at an edge of the bisection window (0.4911 or 0.5229). A development run of the same samples with a wider window (0.485 to 0.530 in five steps) gave a sigma of at least 0.0154, still with 10 samples at its edges. The band needs a sigma near 0.003.

The kit draws a threshold shift for each device, so a pair differs by the square root of 2 times A_VT/sqrt(WL). The 16 x 2 um input pair alone is 0.55 mV at the held nodes. Only 0.61 of a change in V2 reaches the held nodes through the divider, so that is 0.9 mV at the output, against the 1 mV that the 3 mV (3 sigma) budget allows. The StrongARM's cross-coupled pairs add more. Moving one device's gate by 10 mV in a development copy of the deck at tt moved the trip ratio by 0.048 for the input pair, 0.021 for a cross-coupled pMOS and 0.012 for a cross-coupled nMOS, which with their kit sigmas gives 0.0026, 0.0064 and 0.0091 of trip ratio, 0.0114 together.

## Attempts
Each attempt was judged from the same 10 mV gate steps in a development copy of comparator_trip at tt with the section's reltol of 1e-3, the shift times the pair's kit sigma. The trip ratios in the table carry about 0.003 of numerical error from that reltol. None of the attempts is in ip/comparator.sp.

| Attempt | Trip ratio at tt | Estimated sigma | Decision after the phie fall at tt |
|---|---|---|---|
| First cut, measured on 30 samples at reltol 1e-4 | 0.5038 | 0.0154 (measured) | 1.83 ns |
| 1. Input pair 64 x 2 um, cross-coupled pMOS 16 x 0.26 um, nMOS 8 x 0.26 um, tail 16 um | 0.5023 | 0.0088 | 2.08 ns |
| 1. The same with a 4 um tail | 0.5051 | 0.0065 | 2.97 ns, too slow for ss_cold |
| 2. Double-tail latch, the integrating drains holding the outputs high | 0.5051 | 0.030 from the latch nMOS alone | 1.61 ns |
| 3. Static preamplifier with a 64 x 2 um pMOS pair on the held nodes, gain near 9 | no trip | | |
| 4. Integrating preamplifier fired by delay cells ahead of the StrongARM | 0.5065 | above 0.02 | 1.44 to 1.82 ns |

In the double-tail latch the latch nMOS still decided almost as early as the input, so 10 mV on it moved the trip ratio by 0.056 against 0.063 for the input pair. The static preamplifier pulled the reset level from 0.33 V to 0.57 V within the V1 slot, and the cause was not found before the attempt was stopped. The integrating preamplifier had too little gain when the StrongARM fired, so 10 mV on any StrongARM device still moved the trip ratio by more than 0.05.

## Result
Not fixed. The comparator keeps its first-cut sizes. The best figure is the first cut's measured sigma of at least 0.0154, with 20 of 30 samples outside the band. Without mismatch it trips at 0.5038 at tt and ff_hot and at 0.5059 at ss_cold and ss_hot, inside the band. The offset share can only be met with a comparator whose latch offsets are divided by a real gain ahead of the latch and whose input devices stay off while the nodes hold, or with the offset stored on the held nodes. Both change the comparator's architecture.
