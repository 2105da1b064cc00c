# Model wave file: a false phie fall at time zero

## Cause
The wave writer of the model testbenches writes two rows at every phie edge, one at each level, so that the measurements find the edge exactly. At time zero phie goes from unknown to 0, and the first writer took that as a fall. The ring-down measurement then saw a sample instant at 0 ns, 32 ns ahead of the first real one, so its sample rate and the frequency of both resonances came out wrong (f0 read 10.721 MHz against 10.699 MHz).

## Fix
benches/model/wave.sv skips an edge from an unknown level, and at time zero writes both rows at the new level. The same parameters then read f0 = 10.699 MHz.
