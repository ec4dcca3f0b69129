# Vco bench: plateaus held for a fixed time

## Symptom

The vco bench held each vctrl plateau for 3 ns plus 20 ns/V of its step and then took the frequency over the plateau's last five periods. A slower tuning path would have given a wrong frequency with no sign of it, because nothing in the bench checked that the ring had stopped moving. In a run of band 0 at tt with long plateaus, the windows of the tuning curve already sat up to 700 ppm below the frequency that each plateau reached after 30 ns.

## Cause

Two things were measured as one. The tuning path of the redesigned core settles with a time constant of about 1.4 ns and a tail that is slower after a start-up or a large step, so after a 0.1 V step in band 0 the frequency over four periods was still 500 ppm low 15 ns after the step (short decks at tt on the schematic, relative tolerance 1e-4). The bench's 40 ps time step also gave the ring about 30 to 60 time points a period. With it, the frequency over four periods wandered by 0.1% at 585 MHz and by up to 0.7% in band 7 at 0.9 V, and it sat 0.2 to 0.5% below a run with a 10 ps step. Band 3 at 0.6 V read 584.91 MHz with the 40 ps step, 586.03 MHz with 20 ps, 586.66 MHz with 10 ps and 586.78 MHz with the 40 ps step and a relative tolerance of 1e-4. The scatter alone moved Kvco/f over 0.55 to 0.65 V by up to 0.1 between neighbouring bands.

## Fix

Each plateau is now measured settled. The post takes the frequency over the last two windows of four periods on each plateau and fails unless they agree within 300 ppm. The deck makes the same check after every staircase, with `meas` on edges that it counts by vector arithmetic, and runs the staircase again with the settling time of each plateau that failed doubled, three times at most. If a plateau is still drifting then, the table's `settled` column is 0 and the post stops with a message that names it. The plateaus run at a relative tolerance of 1e-4, about 100 time points a period, where the scatter of the four-period frequency fell to about 50 ppm. The switching run keeps the default tolerance.

In ngspice 45 a `continue` inside the deck's `foreach` loop ends the loop instead of moving to the next item. The old deck used it to skip a band that already had a curve, which would have dropped the remaining targets' curves whenever two targets shared a band. The deck now wraps the run in an `if`.
