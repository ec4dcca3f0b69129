# Jitter budget: the kick run read drift as phase

## Symptom

The first kick run started the ring from en, like the model's oscillator run, and let it settle for 80 ns before 32 kicks of 2 fC on ph0. The shifts read from it scattered by several picoseconds between kicks at nearly the same phase, and one fit of the whole run left residuals of about 3 ps (kick run at tt on the schematic, band 3 at 0.584 V).

## Cause

After en the bias lines take well over 100 ns to settle. At 80 ns the ring's period still moved by about 0.2 ps a cycle, which a line through the edges before a kick turns into an error of a picosecond or more after it. A quadratic drift fitted over the whole run did not follow the tail either. A second error came from the edge that fell inside the next kick's pulse, which was taken as settled.

## Fix

The kick run now starts from the operating point with en high, and one larger kick of 20 fC at 0.5 ns moves the ring off its balanced point. The period then settles within a few femtoseconds in about 20 cycles, so the kicks start at 40 ns. Each kick is read from its own fit, a line with a step through up to four settled edges on each side, and edges within 5% of a cycle of any kick are left out. The worst residual of these fits was 11 fs in the model bench at tt on commit 6a019f0, against shifts of up to 5.7 ps.
