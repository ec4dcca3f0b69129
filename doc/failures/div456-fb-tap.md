# div456: fb taken from one flop gave a 5-count period on a modulus change

## Symptom

The first cut of tapro_div456 took fb straight from q0 of the Johnson count through two inverters. The steady counts were right, but the divider bench's modulus sequence at tt showed periods of 6 6 6 5 4 4 on the change from N = 12 to N = 8, and 4 4 5 6 6 on the change back, so div456_switch_ok read 0.

## Cause

The terminal state 001 (q0 q1 q2) loads 110 for divide-by-4, 100 for divide-by-5 and 000 for divide-by-6. q0 rises on the load for the first two but only one state later for divide-by-6, so the fb rising edge sat one clock later in a divide-by-6 period than in the others. The load itself was clean, but a change between 6 and 4 or 5 moved the edge by one clock and made one period a count short or long.

## Fix

fb is now q0 or not q2, decoded by a NOR and the output inverter. It is high in every state that the terminal count can load and low in the two states before it, so fb rises on the load edge whatever the modulus. Both inputs change in the same direction on that edge, which keeps the decode free of glitches. The duty cycle became 50, 60 and 67% for N = 8, 10 and 12.
