# The drawn core's extraction in the benches of signoff/tapro.toml

## Symptom
With the drawn ring, band legs and bias given their layout in `signoff/tapro.toml`, every bench that holds them simulated Magic's extraction with one device for every finger. The ring grew from 30 devices to 233, the band legs from 28 to 62 and the bias from 25 to 45. The supply bench took 6.2 CPU minutes at tt against 2.5 to 3.4 on the schematic, and the vco bench 22 to 26.5 a corner against about 13. Scaled over every bench that holds the oscillator, CI would have needed about 270 CPU minutes against its limit of 200.

## What was tried
A script merged the fingers of each extracted device into one instance of the kit's multi-finger form (total w, ng fingers, summed junction areas and perimeters), as the schematics write them. With the extraction's `pre_layout=0` kept, the merged ring ran faster than its own schematic. Band 3 at vctrl = 0.6 V at tt gave these frequencies, from plain ngspice decks outside the repository (bias, band legs and ring, the buffer loaded by 44 fF, no estimated wire loads):

| Netlist of the ring | Band 3 at 0.6 V, tt |
|---|---|
| schematic, pre_layout=1 | 632 MHz |
| Magic's extraction, one device a finger, pre_layout=0 | 587 MHz |
| the same merged, pre_layout=0 | 718 MHz |
| the same merged, pre_layout=1 | 515 MHz |

A single inverter of 16 um devices showed the same order, the per-finger form about 8% slower than the merged one. The kit's models treat a lone finger and one finger of a multi-finger device differently, and `pre_layout=0` drops the model's allowance for the parasitics inside a device. The form with `pre_layout=1`, the slowest and the conservative one, met every row of the vco bench at tt, ss and ff (band_drift_high included, 0.864 V at ss) and the model bench's rows at ff, in 17.5 to 19.8 CPU minutes a vco corner. The whole loop on it, however, took 38.1 minutes of ngspice at ss, with 104 settled cycles (`signoff sim signoff/tapro.toml loop --corner ss` on a copy of commit c26b4a4, 8 cores shared with six other runs). That is over the 30 minutes above which the specification wants the two-run pair, and three such corners do not fit CI's 200 CPU minutes.

## Where it stands
The benches of `signoff/tapro.toml` still simulate the three schematics with their estimated wire loads. The drawn block's own sign-off, `signoff/tapro_osc.toml`, simulates Magic's extraction as it comes and holds it to extracted_reach_600. Bringing the extraction into every bench needs the loop's two-run pair (a behavioural settling run and ten cycles on transistors) and a ring netlist whose speed the per-finger and merged forms agree on, and it is listed in `signoff/pending`.
