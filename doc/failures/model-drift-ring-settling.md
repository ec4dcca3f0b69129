# Model bench: reading the ring's local slope at the temperature ends

## Symptom

The first version of the drift runs read each point over three periods, from 5 ns after the ring's kick or 3 ns plus 20 ns/V after a vctrl step. Runs of the same deck on the schematic at tt with each level held for 40 to 200 ns showed that this was too soon and too short. In band 0 at 0.3 V and 125 C the mean period from 10 to 20 ns after the kick still lay 400 ppm below its settled value. In band 3 at 0.6 V and -40 C the period wandered by up to 2.5 ps (0.15%) from one period to the next, fell quiet for some tens of nanoseconds and then wandered again, and means over three periods spread by up to 2400 ppm. Between points 50 mV apart the frequency moves by about 3%, so such errors reach 10% or more of a local slope.

## Cause

After the kick the ring takes about four periods to reach its steady amplitude, and at low current a period lasts up to 3 ns. The wander at -40 C is not settling. It comes back after quiet stretches with vctrl held, so only a longer window averages it out.

## Fix

Each run now waits a number of the ring's periods, not a fixed time. It waits five after the kick and three after each 50 mV step, at 0.85 of the estimated frequency. A band's choice and its tap counts read three periods, and each of the three points about a lock voltage reads six. On the block figures of the model bench at tt on commit 26bb2e5 (schematic), six and eight periods a point gave local slopes within 3.3% of each other, and the lowest bandwidth came out at 0.672 and 0.691 MHz.
