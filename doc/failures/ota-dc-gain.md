# OTA: DC gain of 37 to 47 dB against 50 dB

## Cause
The lv devices have an intrinsic gain of only 15 to 25 at the 0.15 to 0.3 V that a telescopic stack can give each device at 1.14 V, so each cascoded side reaches only 100 to 300 times the input gm. Longer and wider devices raised the gain by 2 to 3 dB at the cost of headroom and CMFB strength.

At ss_hot the operating point showed where the gain went. Looking down from the output, the nMOS side gave about 74 kohm (cascode gm/gds of 20 over a load in triode at 0.17 V), and looking up, the pMOS side gave about 350 kohm (cascode gm/gds of 53 over a pair of 6.6 kohm near the edge of saturation). Boosting only the nMOS side would have left the pMOS side's 350 kohm, about 51 dB at ss_hot before any loss in the booster, so both sides had to be boosted. A wider input pair made things worse (36 dB at ss_hot), because vsum is set for the present pair and a wider one pushes the tail into triode.

## Fix
Both cascode pairs are gain-boosted. Each side has one folded-cascode booster that serves both halves: two signal inputs on the cascode sources share the tail with a reference input of twice their width, and the reference branch sets the output mirror. A plain five-transistor booster cannot work here, because at ss_cold the nMOS cascode gates sit at 0.57 V while a pMOS input on a 0.16 V source node has its own source near 0.56 V; the folded output reaches the gate levels at every corner. The references that the boosters hold on the cascode sources are copies of the bias block's load and pMOS cascode replicas, made inside the OTA from vtail, vcascn, vload and vcascp, so the bias block is unchanged.

The DC gain from dmloop (`signoff sim signoff/curlew_if.toml dmloop --corner CORNER`, schematic) is now:

| Corner | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| DC gain before (dB) | 43.3 | 46.7 | 37.5 | 37.9 |
| DC gain now (dB) | 71.0 | 72.8 | 59.3 | 63.1 |

The boosters draw about 0.5 mA more: the OTA and bias block take 0.90 mA at tt instead of 0.39 mA (operating point of the loop bench, schematic), about 0.6 mW more at 1.2 V against the 5 mW limit. The main branch still carries about 150 uA per side.

## Output range
The range was measured with a development copy of the loop bench that steps the output common mode in 20 mV steps and reads the differential gain at 10 kHz at each level (schematic). With the range taken where the gain stays within 6 dB of its peak, the unboosted OTA gave:

| Corner | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| before, 6 dB below the peak (V) | 0.285 to 0.731 | 0.250 to 0.681 | 0.328 to 0.640 | 0.334 to 0.781 |
| now, 6 dB below the lower of the peak and 50 dB (V) | 0.199 to 0.788 | 0.182 to 0.737 | 0.259 to 0.646 | 0.261 to 0.830 |
| now, 6 dB below the peak (V) | 0.279 to 0.676 | 0.249 to 0.605 | 0.312 to 0.577 | 0.330 to 0.755 |

A boosted stage droops slowly from 70 dB towards the top of its range, so 6 dB below its own peak is still 54 to 71 dB there, far more gain than the unboosted OTA had at its centre. Measured against the same floor (6 dB below 50 dB, or below the peak where that is lower), the new range is wider at both ends in every corner. By the stricter peak-relative reading the top end is 25 to 75 mV lower than before, which matters if vocm and the kick taps are moved up.
