# Vco bench: plateaus held for a fixed time

## Symptom

The vco bench held each vctrl plateau for 3 ns plus 20 ns/V of its step and then took the frequency over the plateau's last five periods. A slower tuning path would have given a wrong frequency with no sign of it, because nothing in the bench checked that the ring had stopped moving. In a run of band 0 at tt with long plateaus, the windows of the tuning curve already sat up to 700 ppm below the frequency that each plateau reached after 30 ns.

## Cause

Two things were measured as one. The tuning path of the redesigned core settles with a time constant of about 1.4 ns and a tail that is slower after a start-up or a large step, so after a 0.1 V step in band 0 the frequency over four periods was still 500 ppm low 15 ns after the step (short decks at tt on the schematic, relative tolerance 1e-4). The bench's 40 ps time step also gave the ring about 30 to 60 time points a period. With it, the frequency over four periods wandered by 0.1% at 585 MHz and by up to 0.7% in band 7 at 0.9 V, and it sat 0.2 to 0.5% below a run with a 10 ps step. Band 3 at 0.6 V read 584.91 MHz with the 40 ps step, 586.03 MHz with 20 ps, 586.66 MHz with 10 ps and 586.78 MHz with the 40 ps step and a relative tolerance of 1e-4. The scatter alone moved Kvco/f over 0.55 to 0.65 V by up to 0.1 between neighbouring bands.

## Fix

Each plateau is now measured settled. The post takes the frequency over the last two windows of four periods on each plateau and fails unless they agree within 300 ppm. The deck makes the same check after every staircase, with `meas` on edges that it counts by vector arithmetic, and runs the staircase again with the settling time of each plateau that failed doubled, three times at most. If a plateau is still drifting then, the table's `settled` column is 0 and the post stops with a message that names it. Each staircase runs with a time step of a 75th of the period that the deck estimates at its top level, about 80 points a period. In the short decks a 20 ps step gave band 3 about 85 points a period and a four-period frequency within 211 ppm from end to end over 20 windows. A relative tolerance of 1e-4 did better, within 119 ppm, but took a full run past signoff's 30 minutes at tt. The switching run keeps the 40 ps step.

In ngspice 45 a `continue` inside the deck's `foreach` loop ends the loop instead of moving to the next item. The old deck used it to skip a band that already had a curve, which would have dropped the remaining targets' curves whenever two targets shared a band. The deck now wraps the run in an `if`.

## Result

At tt on the schematic of commit 26bb2e5, Kvco/f at 0.6 V now falls smoothly from 0.601 in band 0 to 0.551 in band 7, where the fixed plateaus read 0.520 to 0.620 in no order. The reach rows moved by at most 5.1 mV (0.6311, 0.5221 and 0.6408 V against 0.6330, 0.5265 and 0.6459 V) and the drift rows by up to 18.5 mV (0.4827 and 0.8705 V against 0.4871 and 0.8890 V). One staircase ran three times before every plateau settled. The bench took about 25.6 CPU minutes against 5.9, and the table below gives the cost of each part.

| Part | Before | After |
|---|---|---|
| time points a period at 600 MHz | about 40 | about 100 |
| periods a plateau after settling | 7 | 10 |
| plateaus at tt | 79 | 113 |
| CPU minutes at tt | 5.9 | 25.6 |
