# Bands: the V-to-I left saturation at high vctrl

The band legs' tuning current has a static part from the filtered line and a part from vctrl. The second comes from a degenerated V-to-I, an NMOS `Xnv` with vctrl on its gate and about 1 kohm in its source, whose drain current a PMOS diode `Xdv` turns into the gate line `pv` of the V-to-I legs. The trim measures the gain as the secant from 0.3 to 0.9 V, so the local gain at every lock point from 0.35 to 0.85 V has to stay near that secant.

## Symptom
In band 7 at ss, 125 C and AVDD 1.14 V the tune current's relative slope fell from 0.60 /V at 0.6 V to 0.35 /V at 0.75 V and 0.16 /V at 0.85 V. The local slope over the secant from 0.3 to 0.9 V then spanned 0.38 to 1.31 between 0.35 and 0.85 V, and 0.32 to 1.34 at ff and 125 C. These figures come from a scratch DC deck of bias and band legs on the schematic, sweeping vctrl from 0.25 to 0.95 V in bands 7 and 0 at AVDD 1.14 V and reading `Xnv`'s Vds less the model's Vdsat.

## Cause
`pv` sits one PMOS Vgs below AVDD, 0.36 to 0.40 V at vctrl of 0.95 V. `Xnv`'s source rises with vctrl, so its Vds shrinks, and it left saturation at vctrl of 0.62 to 0.78 V depending on corner and temperature. Beyond that point the V-to-I's current depends on `pv` rather than on vctrl, and so on AVDD.

## Fix
`Xdv`, its switch and the V-to-I legs with their switches are three times as wide at the same length. The mirror ratios stay the same, and `pv` sits 0.10 to 0.19 V higher. Twice the width left the ratio at 0.67 at ff and 125 C, and four times moved the edge of saturation only about 40 mV further, with about 15% less bandwidth on `pv`.

The same DC deck then gives these figures in band 7. Band 0 agrees within 0.005 in the ratio.

| Process, temperature | Leaves saturation at, before | after | Local over secant, 0.35 to 0.85 V, before | after | Relative slope at 0.85 V, after |
|---|---|---|---|---|---|
| ss, 125 C | 0.66 V | 0.82 V | 0.38 to 1.31 | 0.86 to 1.10 | 0.46 /V |
| tt, 125 C | 0.64 V | 0.81 V | 0.34 to 1.33 | 0.89 to 1.09 | 0.49 /V |
| ff, 125 C | 0.62 V | 0.80 V | 0.32 to 1.34 | 0.86 to 1.08 | 0.53 /V |
| ss, -40 C | 0.78 V | 0.91 V | 0.60 to 1.27 | 0.56 to 1.17 | 0.50 /V |
| tt, -40 C | 0.76 V | 0.90 V | 0.52 to 1.23 | 0.77 to 1.11 | 0.53 /V |
| ff, -40 C | 0.74 V | 0.89 V | 0.44 to 1.22 | 0.87 to 1.08 | 0.57 /V |

An AC run of the same deck puts the pole of `pv` at 0.35 V of vctrl at 47 MHz at ss and 125 C, 52 MHz at tt and 29 MHz at ss and -40 C, against 81, 89 and 50 MHz before.

On the vco bench at tt (`signoff sim build/schematic.toml vco --corner tt`, schematic) the highest drift voltage fell from 0.889 V to 0.837 V, and the reach rows stayed met.

## What is left
`Xnv` still leaves saturation above about 0.8 V at 125 C. `pv` cannot rise above AVDD less a PMOS threshold, and eight times the width only moved the edge to 0.93 to 0.94 V. Inside the lock range the ratio keeps 0.86 or more at 125 C.

At ss and -40 C the ratio's low end, 0.56 at 0.35 V, does not come from saturation. There vctrl of 0.35 V is barely above `Xnv`'s threshold, so its gm is comparable to the resistor's conductance. The width of the PMOS side does not change this (0.60 before).
