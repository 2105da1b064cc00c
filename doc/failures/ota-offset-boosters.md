# OTA: offset above its budget once the cascodes are boosted

## Cause
benches/ota_offset.sp servos the OTA's summing nodes in the readout configuration until the output difference is gone and prints the offset with the sign of a source in series with the p input (5 mV planted there reads 5.000 mV). In the fixed-seed mismatch run at tt (30 samples, `signoff sim signoff/curlew_if.toml ota_offset --corner tt --samples 30`, schematic) the first-cut OTA gave a sigma of 1.40 mV, -4.04 to 4.37 mV at 3 sigma. With the gain-boosted cascodes (merge of 9b43adf) the sigma is 2.09 mV and the 3-sigma range -6.40 to 6.13 mV, just outside the 6 mV budget.

Moving one device's gate by 10 mV at tt shows where it comes from. The product of that shift and the pair's kit sigma gives each pair's share:

| Pair | Shift for 10 mV (mV) | Pair sigma (mV) | Share of the offset sigma (mV) |
|---|---|---|---|
| loads xldp, xldn | 14.6 | 0.80 | 1.16 |
| input pair xinp, xinn | 10.0 | 0.93 | 0.93 |
| nMOS booster fold sources xbnsp, xbnsn | 4.3 | 1.59 | 0.68 |
| pMOS booster inputs xbpip, xbpin | 1.2 | 2.76 | 0.33 |
| pMOS booster mirror xbpmp, xbpmn | 1.1 | 2.76 | 0.31 |
| nMOS booster inputs xbnip, xbnin | 1.6 | 1.56 | 0.25 |
| pMOS booster fold sources and nMOS booster loads | 2.2 and 1.5 | 0.78 and 1.1 | 0.17 each |

The boosters add about 1 mV of sigma, most of it from the nMOS booster's 12 x 1 um fold sources. The loads count 1.46 times their own offset because their gm is larger than the input pair's.

## Fix
Not fixed here, since the OTA is being redesigned. Larger fold sources in the nMOS booster and longer loads with less gm are the levers. Through the ring-down (0.27 Vos) the 6.4 mV at 3 sigma costs 1.4% of Q against the 1.3% budget.
