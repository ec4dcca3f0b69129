# Band switches moving the band legs' filtered line

This was met in the schematic redesign of the oscillator core, whose netlists are kept in the history (commit fdc8fbd) and are not in the tree yet, because the drawn cells have not been redrawn for them.

## Symptom
The model bench at ff stopped at its kick run. The run holds vctrl at the lock voltage that the oscillator runs' band curves give (0.6087 V in band 3), starts from the operating point with en high, and the ring ran there at 656.8 MHz instead of near 600 MHz. The band curves and the kick run thus saw different tuning currents at the same vctrl and band.

## Cause
Each static leg had its band switch at its source. When a switch closed, the leg's source rose from about one threshold above the line to avdd, and the leg's gate-source capacitance of up to 1 pF pushed that charge onto the filtered line. A scratch transient of bias and band legs at ff, with the band code stepped as the oscillator runs step it, moved the line by about 10 mV a unit: 11 mV when b0 closed and 21 mV when b1 did, so band 3 sat 31 mV above its DC value. The 5 kHz filter keeps such an error for tens of microseconds, far longer than any bench runs, so every band curve taken after a band change ran slow and the kick run, which starts from the DC state, ran fast.

A second, smaller difference comes from the legs' gate leakage, a few nA, which drops across the filter's resistor. The drop is part of the line's DC value, but the fast start leaves the line at the reference diode's voltage, and the filter reaches the DC value only after tens of microseconds. With 1.5 Mohm this was 9 mV at ff, 7.5 mV at tt and 5.5 mV at ss.

## Fix
The static legs now always conduct behind switches that only en opens, and the band code steers each leg's drain to tune or to vss through a pair of NMOS switches. The leg's gate and source then stay where they are, and only its small gate-drain overlap sees the drain move. The same transient moved the line by under 1 mV a band step.

The filter's resistor fell to about 750 kohm and its MIM capacitor rose to about 18 pF, so the corner stays near 8 kHz and the leakage difference is under 5 mV at ff. A larger capacitor could not be charged before the first band curve is taken, 110 ns after en rises. The fast start was lengthened to about 250 ns so that it spans the bias's own start and the filter's charging.

At band 3 and vctrl 0.6 V the scratch transient at ff then left the tune voltage within 1.6 mV of its DC value 2 us after en rose, about 1% of the tune current. The static legs steered to vss add about 0.5 mA at band 3, and up to about 1 mA at band 0.
