# refbuf: the 100 ps reference edge set most of the delay

## Symptom

The first tapro_refbuf used plain inverters of 0.5/1 um and 1.5/3 um (nmos/pmos). Its rising delay from refin to ref was 110 ps at tt, which would have taken more than the whole static phase error budget of 80 ps.

## Cause

The input edge from 50 ohm takes 100 ps, and a balanced first stage only starts to switch near mid-supply, so its output moved slowly and late. Widening both stages evenly helped little, and the delay stayed above 65 ps at tt even with 3/6 um stages.

## Fix

Only the rising edge of ref is timed by the PFD, so both stages are skewed towards it. The first stage has a 6 um nmos and a 2 um pmos, which puts its threshold low on the rising input, and the second has an 8 um pmos and a 2 um nmos. The rising delay is now 51 ps at tt, 62 ps at ss and 39 ps at ff in the divider bench. The falling edge is about twice as slow, near 130 ps at tt, which is harmless for the logic that samples on it.
