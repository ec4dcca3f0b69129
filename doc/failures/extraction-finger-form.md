# Extraction: one device a finger doubled the oscillator benches' run time

## Symptom
With the drawn ring, band legs and bias in `signoff/tapro.toml`, the benches simulated Magic's extraction as it comes, with one device for every finger. The ring grew from 30 devices to 233, the band legs from 28 to 62 and the bias from 25 to 45. The supply bench took 6.2 CPU minutes at tt against 2.5 to 3.4 on the schematic, and the vco bench 22 to 26.5 a corner against about 13. Scaled over every bench that holds the oscillator, CI would have needed about 270 CPU minutes against its limit of 200.

## First fix and its fault
`layout/merge_parallel.py` merges the fingers of each device into one instance of the kit's multi-finger form (total w, ng fingers, summed junction areas and perimeters), which is how the schematics write them. It took the supply bench back to 3.0 CPU minutes at tt. With the extraction's `pre_layout=0` kept, however, the merged ring ran faster than its own schematic. Band 3 at vctrl = 0.6 V at tt gave these frequencies, from plain ngspice decks outside the repository (bias, band legs and ring, the buffer loaded by 44 fF, no estimated wire loads):

| Netlist of the ring | Band 3 at 0.6 V, tt |
|---|---|
| schematic, pre_layout=1 | 632 MHz |
| Magic's extraction, one device a finger, pre_layout=0 | 587 MHz |
| the same merged, pre_layout=0 | 718 MHz |
| the same merged, pre_layout=1 | 515 MHz |

A single inverter of 16 um devices showed the same order, with the per-finger form about 8% slower than the merged one. The kit's models treat a lone finger and one finger of a multi-finger device differently, and `pre_layout=0` drops the model's allowance for the parasitics inside a device, which Magic's capacitance extraction of the wiring does not replace. A drawn ring that runs 12% faster than its schematic would hide a missed row.

## Fix
The merged devices carry `pre_layout=1`, the kit's allowance, on top of Magic's wiring capacitance. That is the slowest of the four forms and the conservative one. The benches of `signoff/tapro.toml` simulate it (`extracted` keys, built by `make extracted`), and the drawn block's own sign-off in `signoff/tapro_osc.toml` keeps Magic's per-finger netlist, so the row extracted_reach_600 stands on the tool's own extraction.
