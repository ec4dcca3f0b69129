# Behavioural loop: sharp stand-in edges snapped to the time step

## Symptom

In the first open-loop run of the stand-ins at a maximum step of 33 ps, the buffer output had 11 ps rms of period jitter and the divide-by-2 output 15 ps rms, although the ring phases themselves had 0.4 ps. In one run the divide-by-2 toggled twice in a cycle. The same deck at a 2 ps step gave under 0.1 ps. Such jitter alone would take up most of the 20 ps lock window.

## Cause

The first buffer and latches used thresholds 50 mV wide and RC delays of 20 ps on 20 fF. Their edges were a few picoseconds wide and fell inside one 33 ps step. A B source sets no breakpoint, and the truncation error of a small capacitor is too small to make ngspice reject the step, so each edge landed at whatever time point came next. Fixed-size capacitors do not help, because the step-size tolerance scales with the current as well as the charge.

## Fix

Every edge in the stand-ins now stays 50 ps or more wide. The buffer and reference squarer have a gain of 1.5 and no RC delay, the latch clock gates are soft, and the latch states sit on 10 pF with 20 ps time constants, so the truncation error check follows each transition. The output jitter fell to about 1 ps rms at the 33 ps step. A sharper buffer (gain 4) was tried and brought the jitter back to 4 ps rms.

The PFD reset also failed once at the coarse step, leaving DN high for a whole cycle, because its masters cleared no faster than its outputs. Its reset now clears the masters at twice the rate of the outputs and lasts 30 ps.
