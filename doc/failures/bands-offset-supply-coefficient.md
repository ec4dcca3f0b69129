# Bias: an offset that follows the process took the supply coefficient to -638 MHz/V at ff

## Symptom
An NMOS with its gate at 0.4 of AVDD, drawing current out of the offset diode of tapro_bias, met
band_drift_low and band_drift_high at tt, ss and ff in the vco bench. The same runs gave a supply
coefficient of -181, +49 and -638 MHz/V at tt, ss and ff, against +124, +218 and -39 MHz/V before,
and Kvco/f of 0.45 to 0.53 /V at ss and 0.71 to 0.78 /V at ff.

## Cause
The device was chosen because its gate does not follow the threshold. It sits below its zero
temperature coefficient point at ss, where its current rises hot, and above it at ff, where it
falls. The same gate follows AVDD, so the current taken away carries a negative supply term. In a DC
sweep of the bias and bands alone it moved the unit current's relative supply coefficient by -0.37
/V at ss and by -0.96 /V at ff, the corner where the ring's own term is already negative. Its size
also differs by about three and a half times between ss and ff, so the offset that is left, and with
it Kvco/f, spreads across the process.

## Fix
The change was not kept, and tapro_bias is as it was. The attempt, its figures and the netlist lines
are recorded as attempt 3 in Attempts at the band drift rows. A gate reference that follows neither
the threshold nor AVDD, or a ring that its starving devices control at ss, is needed before a term
of this kind can go into the tuning current.
