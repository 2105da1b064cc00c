# Section: no operating point for the whole circuit

## Cause
The first whole-section run stopped at time zero. Gmin and source stepping both failed, and so did the transient operating point, because the boost capacitors, the C2 plates behind open switches and the comparator nodes have no DC path at all. With the KLU solver the operating point failed the same way.

## Fix
The section's configuration sets rshunt to 1e12 ohm, which gives every node a path to ground that leaks less than 3 uV from a 100 fF node over a 16-slot hold. The operating point now ends in a transient one, so the phase decoder and the comparator latch start from whatever state it leaves, which they tolerate.
