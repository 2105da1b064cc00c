# Phase decoder: 0.40 ns gap between cma and cmb at ff_hot

## Cause
A single sg13g2_dlygate4sd3_1 in each arm of the cross-coupled NOR pair gave a gap of 0.44 ns at tt and 0.40 ns at ff_hot, short of the 0.5 ns that the CMFB switches need.

## Fix
Each arm now has a sg13g2_dlygate4sd2_1 after the sd3 cell, which gives 0.56 ns at ff_hot and 0.75 ns at ss_cold. The longer gap at the slow corners shortens cmb inside the 3.7 ns low time of phie.
