# Buffer: its input threshold turned avdd ripple into a quadrature supply term

This was met on the schematic redesign of the oscillator core (the netlists of commit fdc8fbd), whose cells have not been redrawn yet.

## Symptom

With the gate lines of the rebuilt ring and tuning chain held to the rails of their sources, the supply bench still read 12.8 to 15.6 ps against the row of 12 ps. The in-phase term at 100 MHz had come within reach of its row, but a quadrature term of about -205 to -230 MHz/V stayed at every corner. Earlier probes had put about -140 MHz/V of it in the ring itself and about -70 MHz/V in the buffer, and neither a capacitor nor a resistor from avdd into tune cancelled it.

## Cause

The ring's gate lines were not the source. In probes of the ring and buffer alone, with an ideal current into the tune diode, tune and vp moved by less than 0.5 mV away from their rails' ripple, and clkout still showed -210 MHz/V in quadrature at tt. With the buffer on a clean supply it showed +64 MHz/V, and with only the input stage's PMOS on avdd it showed -208 MHz/V again.

ph4 falls through its NMOS starve, which leaves saturation below about 0.6 V, so the fall slows to about 1.1 V/ns near 0.4 V, where the input stage of 1 by 2 um switches. That threshold follows the stage's PMOS supply, and 10 mV of ripple on it moved the clkout edges by about 7 ps. A delay that follows the supply directly reads as a quadrature term. Changing the stage's ratio hardly helped, because a lower threshold meets a slower part of the fall. The ring's own term of -140 MHz/V came from timing ph0's fast rising edge at a fixed level, and the ring's falling edge at the level the buffer reads gives a small positive term instead.

## Fix

The input stage's PMOS runs from its own node, fed from avdd through about 1.4 kohm of rppd and held by about 2.7 pF of MOS capacitance to vss, a corner near 45 MHz. At 100 MHz the node carries about 0.4 of the ripple, 66 degrees behind it, so the stage's remaining effect lands mostly in phase, where it offsets part of the ring's negative in-phase term. The PMOS is 4 um instead of 2 um, which raises the threshold to where ph4 falls faster.

## Results

Supply bench on the schematic, `signoff sim build/schematic.toml supply --corner C` on commit 2dd90e5 with the core of commit fdc8fbd. The figures before the change are those of attempt 14 in `doc/attempts/supply_edge_deviation.md`.

| Corner | edge_pp_ps, before | after | in phase, before | after | quadrature, before | after |
|---|---|---|---|---|---|---|
| tt | 13.34 ps | 0.71 ps | -88.4 | -11.5 | -218.1 | +4.3 |
| ss | 12.79 ps | 6.76 ps | +48.5 | +125.7 | -227.7 | +28.3 |
| ff | 15.63 ps | 6.21 ps | -192.6 | -118.0 | -204.0 | -10.8 |

The wider PMOS adds about 4 fF to ph4, and the vco bench at ss on commit d2e9bf9, with the same input stage, read f(7, 0.6 V) at 745.9 MHz against 748 MHz before.
