# Bands: slow settling of the V-to-I

## Symptom
The first sweep read Kvco/f of 0.38 /V at ss, although the tuning current itself was right. The
frequency on each vctrl plateau was still moving when it was measured.

## Cause
A 16 um by 0.5 um V-to-I device on its 78 kohm degeneration resistor puts a time constant of about
5 ns on the source node, so a 50 mV step took over 20 ns to settle and the 0.55 and 0.65 V points
read too close together.

## Fix
The V-to-I device is 4 um by 0.5 um, which cuts the gate capacitance on that node by four, and the
bench leaves 8 ns of settling on each plateau before it counts cycles.
