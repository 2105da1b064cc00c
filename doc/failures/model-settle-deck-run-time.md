# Model settling deck: ten minutes for a 420 ns run

## Cause
The first benches/model/ota_settle.sp held the summing nodes and the CMFB node at their operating point through 1e8 H inductors, as the differential loop bench does for its AC runs. The operating point came out right, but in the transient the trapezoidal steps through those inductors crawled, and the run had not finished after 10 CPU-minutes at tt.

## Fix
The servos now reach the same nodes through 1 Gohm resistors. They set the operating point as before and hold each node with a time constant of milliseconds, so nothing moves over the run. The deck was also cut to one step up and one step down, each read at the phie fall of its slot and three slots later, and ends at 350 ns. It now takes about 23 s at tt.
