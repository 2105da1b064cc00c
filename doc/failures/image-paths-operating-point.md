# Image bench: the path deck's operating point

## Cause
Once the command benches kept ngspice's stderr in a file of its own, the notes of every run could be read apart from the figures. In CI 12 (commit 067f277) the path deck of the image bench (benches/image_paths.sp) found its operating point in all 8 samples only through the transient fallback: dynamic gmin stepping, true gmin stepping and source stepping failed first, with a singular matrix reported on an internal node of a logic-input buffer. The runs of CI 9 carry the same notes. Every sample still finished and met the image row (58.9 to 77.0 dB).

## Attempts
1. An operating-point-only copy of sample 1's deck with the ring-down deck's bias nodesets (vtail, vcascp, vcascn, vload, vocm, vsum, vkp, vkn): the same failures and the same transient fallback.
2. Copies of CI 14's eight sample decks (commit 6795a3c) that stop after the operating point, one ngspice run each:

   | Setting | Samples that converged without the fallback |
   |---|---|
   | none | 2 of 8 |
   | itl1=500 | 6 of 8 |
   | itl1=1000 | 7 of 8 |
   | itl1=3000 | 8 of 8 |
   | itl2=500 or 1000 | sample 3 still fell back |
   | rshunt=1e11 or 1e10 | 8 of 8, but it adds a leak to every node |
   | 30 bridges of 1 Gohm, from every C2 plate and C1 input plate to its summing net or output | sample 3 still fell back |

   Sample 3 was also run as a 0.2 ns transient with itl1=3000, and its operating point came by dynamic gmin stepping. All eight reach the same outputs (0.4921 V and 0.6079 V).

## Fix
The path deck sets itl1=3000, ngspice's DC iteration limit (100 by default). No circuit, bridge or nodeset is added. Why the sample decks need so many more iterations than the ring-down decks was not looked into. The image bench on the working tree (`signoff sim signoff/curlew_if.toml image`) reached every sample's operating point by dynamic gmin stepping, and read 52.1 to 58.8 dB, against 51.6 to 57.6 dB in CI 14 from the fallback's start. Operating points at ss_cold in the other decks are in doc/failures/ss-cold-operating-point.md.
