# Drawn blocks: operating points at ss_cold through the transient fallback

## Cause
Once the trim array and bootstrapped switch were simulated from their layouts (CI 13, commit 2780b8a), four decks at ss_cold reached their operating points only through ngspice's transient fallback, after dynamic gmin, true gmin and source stepping had failed:
- the ring-down deck of the ringdown and model benches;
- the model's readout ring-down;
- the settling deck.

CI 14 (commit 6795a3c) showed the same. At t = 0 every path phase is low, so the OTA has no feedback at DC. In the ring-down decks its outputs rest at a rail, and the plates behind the open switches are set by leakage alone. With ngspice's default iteration limits, gmin and source stepping did not reach that point at ss_cold. The limits are itl1 (100) for the DC solve, and itl2 (50) for each gmin or source step. In the settling deck the fallback left the outputs 0.45 V apart (0.157 V and 0.612 V) at the start of the run.

## Attempts
We ran copies of each CI 14 deck that stop after the operating point or after 0.2 ns of transient, one ngspice run each. A result in op mode alone did not always hold in the transient's operating point.

| Deck | Setting | Result |
|---|---|---|
| ring-down, ss_cold | itl1=500 | dynamic gmin at all four corners, at the same outputs as before at tt, ss_hot and ff_hot |
| ring-down, ss_cold | itl2=500 | dynamic gmin |
| readout ring-down, ss_cold | itl1=500 | dynamic gmin at all four corners |
| settling, ss_cold | itl1=500, 2000 or 5000 | transient fallback |
| settling, ss_cold | srcsteps=20, gminsteps=20, noopiter | transient fallback |
| settling, ss_cold | outputs-only nodesets | op converges, but the transient's operating point failed outright, so the bench gave no figure |
| settling, ss_cold | rshunt=1e10 | transient fallback |
| settling, all four corners | itl2=500 | dynamic gmin at ss_cold, source stepping elsewhere, at the same outputs as before |

## Fix
- The two ring-down decks (benches/ringdown.sp and benches/model/readout_ringdown.sp) set itl1=500. The startup bench's drift ring-downs, which use the same deck at the other temperature extreme, still converge by dynamic gmin stepping at all four corners.
- The settling deck sets itl2=500.
- No circuit and no nodeset changed.

One bench at one corner, on the working tree:
- ringdown at ss_cold read q 27.488, against 27.50 in CI 13.
- settling at ss_cold read 0.021%, against 0.031% from the fallback's start.

Both converged by dynamic gmin stepping. The image bench's path deck is in doc/failures/image-paths-operating-point.md.
