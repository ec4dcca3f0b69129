# Logic bench: output edges counted over 99.5 reference cycles

## Symptom
band_override and band0_fast_n8 reported 1194 and 796 output edges in 100 reference cycles,
although the model's fb stayed phase-locked to the reference.

## Cause
The count began at a falling reference edge, where the register reads leave the bench, and ended
at the hundredth rising edge, so the window held 99.5 cycles.

## Fix
The count now starts at a rising reference edge.
