# MOS capacitance on the band legs' filtered line

This was met in the schematic redesign of the oscillator core, whose netlists are kept in the history (commit 230822a) and are not in the tree yet, because the drawn cells have not been redrawn for them.

The band legs' gate line is filtered by a high-ohmic rhigh resistor, so any DC current into that line drops across the resistor and moves the legs' gate voltage. The first filter used a PMOS capacitor of about 10 pF from the line to avdd. Its gate leakage, about 9 pA per square micron at a source-gate voltage of 0.7 V at tt, put about 0.6 nA per pF of capacitance through the resistor. For a 10 kHz corner that is 10 mV on the gate, about 5% of the legs' current, and the leakage falls by half at ss and rises at ff, so the offset moved with the corner. With the filter's capacitance tripled the current at band 3 fell by 8%.

The same capacitor also added noise. In a .noise run at tt the model's gate current noise of the capacitor reached the tune node about as strongly as the resistor's thermal noise, 1.5 ps of the jitter estimate against 1.4 ps, so a larger MOS capacitor bought little.

The line's capacitor is therefore a cap_cmim of about 12 pF, beside the legs' own gates. The legs' gate leakage still flows through the resistor, and with 1.5 Mohm it moves the line by about 4 mV at tt. The trial runs are scratch .noise and .op decks of bias and band legs at tt, ss and ff on the schematic.
