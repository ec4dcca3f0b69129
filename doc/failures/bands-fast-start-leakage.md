# Bands: leakage into the filtered line after the fast start

The static band legs take their gates from a line, `ps`, that is filtered from the reference diode's node `pd` by about 750 kohm and 18 pF, so it moves with a time constant of about 20 us. For the first few hundred nanoseconds after en rises a boost pair, 24 times the reference, drives the line with the filter shorted, so that the line is at its value before BAND's first count about 1 us after en.

## Symptom
In a scratch transient of bias and band legs on the schematic, run on to 20 us after en at ff and 125 C with AVDD at 1.26 V and DVDD at 1.14 V (band 3, vctrl at 0.6 V), the line moved by 30.3 mV between 0.9 and 20 us after en. At 1 us it sat 36.4 mV below its DC value, and the tune current was 13.0% high. No bench had run past 190 ns after en, at ff and 125 C together, or with the two supplies apart.

## Cause
Once released, the boost pair still hung on `pd`. Its 336 um NMOS, with its gate at 0 V, leaked a large part of the reference's current out of the diode at ff and 125 C, and the off boost PMOS pushed current back. `Xpos`, the line's pull-up, had its gate on en, which comes from DVDD. With DVDD 0.12 V below AVDD it was not quite off and leaked about 170 nA through the filter's resistor. `Xnse` in the V-to-I and the power-down devices on `pd` and `pv` also took en at DVDD level.

Two smaller terms remained after these were removed. The PMOS half of the bypass switch had its well at avdd, so its junctions on the line leaked about 3 nA into it at 125 C. The legs' own gate leakage, 3 to 7 nA, also flows through the filter's resistor. Both drops are part of the line's DC value, but the fast start leaves the line at the reference diode's voltage, and the filter needs its full 20 us to add them.

## Fix
The boost pair now sits on its own node, `boost`. An NMOS switch joins it to `pd` only while `fast` is high, and a PMOS parks it at avdd afterwards. Off, the switch has its gate about 0.5 V below both of its sides, so the boost's leakage goes to the rail. `Xpos` is removed, and with en low the line reaches avdd through the resistor from `pd`. en is inverted twice in the cell, and this AVDD-level copy, `active`, gates `Xpod`, `Xpov` and `Xnse` and feeds the timer, so the release time no longer depends on DVDD. With the timer fed from en instead, the release at ff and 125 C with DVDD 0.12 V above AVDD came at 171 ns and the line then moved by 4.6 mV after 0.9 us. The bypass PMOS has its well on `pd`. The release also snaps over now (see the note on the release firing twice), which keeps the bypass from being half open for 30 ns.

The operating point of the settled cell gives the legs' leakage drop that is left.

| Corner | Drop across the filter, well at avdd | Well at pd |
|---|---|---|
| ff, 125 C, 1.26 V | 6.3 mV | 4.7 mV |
| ff, 125 C, 1.14 V | 6.7 mV | 5.1 mV |
| ff, -40 C, 1.26 V | 3.7 mV | 3.7 mV |
| tt, 27 C, 1.2 V | 3.6 mV | 3.5 mV |
| ss, 125 C, 1.14 V | 4.7 mV | 1.9 mV |
| ss, -40 C, 1.14 V | 2.0 mV | 2.0 mV |

The scratch transient, run on to 20 us after en, then gave these figures. The release comes 208 to 361 ns after en.

| Corner | AVDD | DVDD | Movement of ps from 0.9 to 20 us | ps against its DC value at 1 us | Tune current against DC at 1 us |
|---|---|---|---|---|---|
| ff, 125 C | 1.26 V | 1.14 V | 2.15 mV | -2.65 mV | +0.87% |
| ff, 125 C | 1.14 V | 1.26 V | 2.16 mV | -2.65 mV | +0.86% |
| ss, -40 C | 1.26 V | 1.14 V | 0.62 mV | -1.36 mV | +0.61% |
| ss, -40 C | 1.14 V | 1.26 V | 1.15 mV | -2.57 mV | +1.15% |

## What is left
The line still moves by up to 2.2 mV after BAND's first count, against about 1 mV wanted, and the tune current is up to 1.15% off its settled value at 1 us, against 0.5% of frequency wanted. What is left is the legs' gate leakage. Its drop is the filter's time constant times the leakage over the line's capacitance, so at a corner of 8 to 10 kHz it stays near 3.5 to 5 mV at ff whatever the resistor is, and the fast start's own charge at release moves the line by about 2 mV more or less at different corners. Reaching 1 mV at the same corner frequency needs about four times the line's capacitance, some 90 pF more of MIM, or a line whose leakage is compensated. A small capacitor from `fastb` onto the line, kicking it up as the release comes, was tried and dropped. Its effect changed with the timing of `fast` against `fastb` from corner to corner. A 25 um2 capacitor moved ps at 1 us by 0.4 mV at ff and 125 C but by 1.7 mV at ss and 125 C, and a 49 um2 one by 1.6 to 3.3 mV.

With the boost pair on its own node, the vco bench's operating point at ss and -40 C fails to converge in its drift scan. Gmin and source stepping both fail, and the pseudo-transient that follows does not finish (a copy of that run with only the drift scans, on this netlist, stopped at band 5 after 5 of 16 scans, where the netlist of commit 26bb2e5 finished all 16). Removing the join, holding the boost node on its own diode instead of the park PMOS, removing the hysteresis, narrowing the V-to-I again or moving the bypass PMOS's well back to avdd did not help, and only putting the boost pair back on `pd` did. A lone operating point of the same circuit at -40 C, band 5 and vctrl 0.6 V converges by source stepping, so the circuit has its solution there and the trouble is in reaching it.

The vco bench's decks now carry a shunt of 1 Tohm on every node, which gives those off nodes a path, and with it the bench met every row at ss on the extraction (`doc/failures/vco-bench-operating-point.md`).
