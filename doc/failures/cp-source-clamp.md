# Pump: an NMOS clamp could not hold the up source node

## Symptom

In the first trial of the switched-source pump (a trial deck at tt driving the pump from inverters, not kept), the up output's source node stayed near AVDD for tens of nanoseconds after each pulse, falling only to 0.87 V by the end of the 20 ns cycle. The output device kept conducting after its switch had opened, so the charge of a pulse depended on the pulses before it.

## Cause

The clamp that holds the source node at the gate line vbpu while the switch is open was an NMOS gated by up. vbpu sits near 0.72 V at tt, so the NMOS had only about 0.48 V of gate drive against a threshold raised by 0.72 V of source-to-body bias. It was barely on. The dn side had the mirror-image fault with a PMOS clamp passing vbn at about 0.44 V.

## Fix

The up clamp is now a PMOS and the dn clamp an NMOS, each gated by an inverted copy of its pump input (upb and dnb, from small inverters inside the pump). Each now passes its gate line with full drive. The inverter delays the clamp by about 20 ps, which lengthens the tail after the switch opens, and that tail is part of the balance that sets Q0 (see `cp-charge-sharing.md`).
