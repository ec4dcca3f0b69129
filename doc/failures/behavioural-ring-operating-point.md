# Behavioural loop: no operating point with the transistor oscillator

## Symptom

With tapro_bias, tapro_bands and tapro_ring as transistors and the other leaves behavioural, the first run of the closed-loop bench stopped before the transient. Newton failed at the operating point, gmin stepping and source stepping failed in turn, and the divide-by-4/5/6 stand-in reported a singular matrix and values near 1e83 in its B sources.

## Cause

A five-stage ring has only a metastable operating point, with every phase near mid-supply, and Newton did not reach it from the bench's preset of vctrl alone. The fallback steps then swept the supplies through values where the stand-in latches, which regenerate with a gain of five, have no stable solution, and their products overflowed.

## Fix

A transistor ring gets `.ic v(xpll.ph0)=0` beside the vctrl and filter presets. The operating point then converges at once, the ring starts from a defined state, and fb ran at 607 MHz / 12 in the pump-off run at band 3 and 0.6558 V (tt). The transistor loop bench presets ph0 the same way.
