# Model comparator deck: the bisection windows were too narrow under mismatch

## Cause
benches/model/comparator_split.sp finds the trip ratio at V1 = 0.34 V by five bisection runs over 0.490 to 0.524, and at V1 = 0.17 V over 0.0085 either side of the first result. Without mismatch both lie well inside. Under mismatch the comparator's offset moves the trip ratio at 0.34 V to between 0.482 and 0.529, and at 0.17 V by up to 0.017 from the first result, because the offset counts twice as much at half the V1. The deck then printed a result at a window edge, model_params::measure refused it as undecided, and the image bench stopped in 7 of its 8 samples and the calibration bench in all 4 (`signoff sim` of both at tt on the branch that built them).

## Fix
The first window is 0.440 to 0.580 and the second 0.04 either side of the first result, each with seven runs, so the step stays near 0.001 and 0.0006. `signoff sim ... calibration --corner tt --samples 2` then read codes 21 and 12 and Q 25.78 and 30.14, and `signoff sim ... image --corner tt --samples 2` read 76.16 and 58.76 dB. The image bench holds its search in reset, so it now leaves the comparator deck out, which saves about 85 CPU-seconds a sample.
