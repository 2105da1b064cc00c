# Image bench: the path deck's operating point

## Cause
Once the command benches kept ngspice's stderr in a file of its own, the notes of every run could be read apart from the figures. In CI 12 (commit 067f277) the path deck of the image bench (benches/image_paths.sp) found its operating point in all 8 samples only through the transient fallback: dynamic gmin stepping, true gmin stepping and source stepping failed first, with a singular matrix reported on an internal node of a logic-input buffer. The runs of CI 9 carry the same notes. Every sample still finished and met the image row (58.9 to 77.0 dB).

## Attempts
1. An operating-point-only copy of sample 1's deck with the ring-down deck's bias nodesets (vtail, vcascp, vcascn, vload, vocm, vsum, vkp, vkn): the same failures and the same transient fallback.

## Fix
Not fixed. The deck holds the summing nets and outputs through sources in place of the OTA, and its capacitor plates behind open switches are set at DC by leakage alone, as the settling deck's were before its bank plates were bridged (doc/failures/ota-booster-settling-hot.md). That is the next thing to try.
