# Noise estimate: OTA term shaped as a captured sample

## Cause
The first estimate gave the OTA's sampled noise the gain a/(1-a) of the feedback path. The OTA noise on an output sample is also captured with it into C2, so it recirculates from the slot where it appears and its gain at f0 is 1/(1-a), 1.46 dB more. The estimate also took C1 at code 16 while the search ends at codes 10 to 14, and it added an unshaped 2kT/C2 for sampling the output, which no capacitor in the section holds.

## Fix
scripts/noise_estimate.tcl gives kT/C1 the gain b/(1-a), kT/C2 the gain a/(1-a) and the OTA term 1/(1-a), and averages the resonance over the 200 kHz band instead of taking its peak (the band is half the resonance width, so the peak alone reads 4% high in rms). C1 is taken at the trim code found at each corner by the startup bench in the first whole run (12 at tt, 14 at ss_cold, 10 at ss_hot and ff_hot), given to the script in the noise bench's post command. The output sampling term is dropped, because the next section's C1 counts that noise as its own C1 term and all other noise on an output sample is in the OTA term. tests/test_noise_estimate.tcl now checks each term against a charge recursion of the sampled section run in Tcl with fixed seeds, 131072 slots per source, which agrees within 1%.

The estimate from `signoff sim signoff/curlew_if.toml noise --corner CORNER` on the schematic, in uVrms:

| Corner | First formula | Corrected, peak gain | Corrected, band average | OTA term |
|---|---|---|---|---|
| tt | 85.8 | 96.7 | 92.8 | 80.7 |
| ss_hot | 93.4 | 105.2 | 101.0 | 87.4 |
| ff_hot | 103.9 | 117.1 | 112.4 | 97.5 |

The first column applies the first formula to the same bench output, which reproduces the first whole run within 0.2 uV. With the gain-boosted OTA (merge of 9b43adf) the corrected estimate is 103.2 uV at tt, 131.8 at ss_hot and 151.1 at ff_hot (OTA terms 92.4, 121.7 and 140.4), still within 200 uV. Every figure is an estimate from .noise of the readout phase plus the kT/C terms.

The bench's behavioural servos let the boosted OTA settle at an operating point with both outputs near 1.13 V, which gave 704 uV of readout noise at tt. The servos are now controlled sources as in the differential loop bench, and the bench writes no OTA noise line when the output common mode is more than 20 mV off vocm, so the estimate fails instead of reading a wrong operating point.
