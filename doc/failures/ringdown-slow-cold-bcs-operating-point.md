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
The ring-down decks (benches/ringdown.sp and the model's block ring-down) now carry nodesets at the bias block's levels (vtail, vcascp, vcascn, vload, vocm, vsum and the kick taps). From that guess KLU's dynamic gmin stepping converges, with the OTA and the bias block both extracted, at tt, ss_cold, ss_hot, ff_hot and slow_cold_bcs. Without the nodesets the same operating points needed source stepping at ff_hot, and with the bias block extracted the block ring-down at ss_cold fell back to a transient operating point. The ring-down at slow_cold_bcs (`signoff sim review/crossings.toml ringdown --corner slow_cold_bcs`, commit d62d041 with the bias nodesets) ran through with KLU and read q 27.50 and f0 10.698 MHz. The first fix, an .ic at the outputs and summing nodes, sent the tt operating point to a transient one once the bias block was extracted, so it was dropped.

## Nodesets dropped again
In CI 9 the ring-down deck at tt fell back to a transient operating point with the new OTA and comparator (pending row ringdown_operating_point), which took 55 s of the run. The guesses had been taken near the ss_cold levels, and at tt the bias block sits well away from them (vtail 0.666 V against 0.55 V, vcascp 0.415 V against 0.3 V). We ran copies of the deck that stop after the operating point, one ngspice run each, on commit 1a63c19:

| Nodesets | tt | ss_cold | ss_hot | ff_hot | 125 C at tt | -40 C at ff | slow_cold_bcs |
|---|---|---|---|---|---|---|---|
| as committed (near ss_cold) | transient, 55 s | gmin, 10 s | | | | | |
| at the tt levels | gmin, 9 s | fails | gmin | gmin | gmin | gmin | |
| halfway between | gmin | fails | gmin | gmin | gmin | gmin | |
| none | gmin, 9 s | gmin, 12 s | gmin, 17 s | gmin, 14 s | gmin, 15 s | gmin, 12 s | gmin, 10 s |

"gmin" is dynamic gmin stepping, which converged with no further fallback. Without nodesets it converges at every corner and at the other temperature extremes of the drift ring-downs, so the deck no longer carries any. The first `signoff sim` run at tt read q 27.6083 and f0 10.69788 MHz against 27.6111 and 10.69790 MHz from the transient operating point (doc/failures/ci-cpu-time-extracted-ota.md).

## Nodesets back, with the wider input pair
In the clean-clone CI run of commit 71a575c (CI 10), the first with the OTA's 64 um input pair, the ring-down deck without nodesets found no operating point at ss_cold: dynamic and true gmin stepping and source stepping failed, and the transient operating point stopped with a singular matrix on the comparator's floating divider plate (xcomparator.ban). The ringdown and model benches gave no figure there. We ran copies of that run's ss_cold, tt, ss_hot and ff_hot decks that stop after the operating point, also at the drift runs' temperatures (125 C after tt and ss_cold, -40 C after ss_hot and ff_hot), one ngspice run each:

| Nodesets | tt | ss_cold | ss_hot | ff_hot | tt at 125 C | ss_cold at 125 C | ss_hot at -40 C | ff_hot at -40 C |
|---|---|---|---|---|---|---|---|---|
| none | gmin | fails | gmin | gmin | gmin | gmin | fails | gmin |
| the rppd string's levels only | gmin | fails | gmin | gmin | gmin | gmin | fails | gmin |
| the OTA's bias levels only | gmin | gmin | gmin | gmin | gmin | gmin | gmin | gmin |
| both, as before CI 10 | gmin | gmin | gmin | gmin | gmin | gmin | gmin | gmin |

The OTA's bias levels alone left slow_cold_bcs to the transient operating point and slow_hot_bcs to source stepping. With both sets, the crossings run of commit afcb281 converged by dynamic gmin stepping at four crossings and by source stepping at slow_hot_bcs. The deck carries both sets again. With the 32 um pair the same guesses had sent tt to a transient operating point, so this start depends on the OTA's sizes and must be checked whenever they change.
