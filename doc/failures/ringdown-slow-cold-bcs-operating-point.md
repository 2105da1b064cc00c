# Ring-down: no operating point at slow_cold_bcs with the extracted OTA

## Cause
`make crossings` on commit a866d69, the first run with the OTA extracted from its layout, stopped the ring-down deck at slow_cold_bcs (ss, 1.14 V, -40 C, bcs passives) before its first time step. KLU found no operating point: dynamic gmin stepping, true gmin stepping (singular matrix at xdut.vcascn) and source stepping all failed, and the transient operating point ended with every node at nan. The same deck with the OTA's schematic (`signoff sim review/crossings.toml ringdown --corner slow_cold_bcs --schematic`) ran through with q 27.681. The extracted netlist draws every finger as its own device with its drain and source areas, and that start is one that KLU's pivoting does not get through at this corner.

Copies of the deck that stop after the operating point showed which settings converge:

| Setting added to the deck | Operating point |
|---|---|
| none (KLU) | fails |
| itl1=500, gminsteps=50, srcsteps=50 | fails |
| pivrel=0.1, or pivtol=1e-10 | fails |
| abstol=1e-11 | fails |
| gmin=1e-11 | converges, but adds 10 pA per volt to every junction, which the comparator's held nodes would see |
| the default solver instead of KLU | converges |

With the default solver the whole deck ran through at slow_cold_bcs with q 27.532 and f0 10.698 MHz. At ss_cold the two solvers read the same Q (27.6658 with KLU, 27.6654 without), and the default solver took 5.8 minutes against 5.0 for KLU.

## Fix
Not mended. Dropping KLU from every whole-section deck would add about 17% to their run time, and CI is already over its 150 CPU-minutes (signoff/pending, ci_cpu_time), so the decks keep KLU and the case is listed in signoff/pending (crossing_ringdown_slow_cold_bcs). In the clean-clone CI run of commit 7410d9d every deck at the signed-off corners found its operating point with KLU.
