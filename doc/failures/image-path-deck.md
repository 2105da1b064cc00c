# Image bench: path deck tolerance and the model's sampling delay

The path deck (benches/image_paths.sp) first ran 42 slots at reltol 1e-4 and chgtol 1e-15. At tt with mismatch, sample 2 of 8 stopped before its first time step with "timestep too small", after gmin stepping, source stepping and the transient operating point had all failed. The other samples took about 7 CPU-minutes each with eight of them on the machine at once.

The deck now runs at the whole-section decks' tolerances (reltol 1e-3, chgtol 1e-14). Sample 2 then runs through, and the 34 slots take about 90 s. On sample 1 the fitted C1 of a path moved by up to 0.13 fF (4e-4 of C1) and its sampling instant by up to 25 ps between the two tolerances. The deck prints the rms fit residual of each path (fit_residual_N, as a share of C1 times the largest input), which reads 3e-4 to 2e-3 at reltol 1e-3. A maximum step of 0.25 ns instead of 1 ns left the residual where it was. Without mismatch (tt, the same deck) the three paths read C1 within 0.04% of each other, and path 1 sampled 11 ps after paths 2 and 3, which is the floor of what the deck can tell apart.

The first two readouts of a run are left out of the fit. vsum comes out of the operating point about 0.8 mV above its settled level and settles within about 250 ns. The p and n capacitors of a path differ, so part of that common-mode step shows in the differential charge.

The model takes each path's sample t_sample after the phie fall by a delay, and it refuses a negative one. The measured instants are 12 to 67 ps before the phie fall, because the tracking time constant makes C1 follow the input with a lag. The bench therefore writes the instants less the earliest of the three, which only shifts the input in time, and prints the measured ones.
