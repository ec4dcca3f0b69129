# Loop bench: the transistor check did not start flat

## Symptom

The ten reference cycles on transistors started the whole loop at t = 0 from the settling run's vctrl and zero, kept the pump off while the reference ran, and enabled it a quarter period before a reference edge that fb lagged by 100 ps more than the settled phase. Before any UP pulse could act, the phase already stood off the planned lag, at 206.6 against 217.0 ps at tt, 186.8 against 200.1 ps at ss and 218.9 against 243.0 ps at ff (CI on commit 56b8c3b). The correction was the first phase less the tenth, so any drift of fb against the reference entered it, and the count of 12 held whether the loop was locked or not.

## Causes

Three effects set the phase moving before the step, each found with the check started from the settled state and no step (`signoff sim signoff/tapro.toml loop --corner tt` and runs of its decks, schematic, on commit 95843d9).

| Cause | Seen at tt |
|---|---|
| Raising pump_en puts charge onto vctrl | vctrl rose by 10.2 mV within 0.7 ns of pump_en's edge, about 10 fC on C2, and fb moved 78 ps earlier in the next cycle |
| The detector's state at the operating point | with pump_en high from the start and the reference low, DN was held until the first reference edge, and vctrl fell from 0.664 V to 0.49 V in 20 ns |
| The settling run's static phase is not the transistor loop's | with the reference 117.0 ps ahead of fb, as the settling run settled, the phase drifted by -1.30 ps a cycle, and 15 ps less lead gave +0.63 ps a cycle |

The pump_en step is the pump's own. While pump_en is low, the wide static enable devices are off and the nodes behind the output switches float, and they charge through the outputs as pump_en rises. In the product, pump_en rises once before lock, so the loop takes this charge in with the rest of its acquisition. The transistor ring's frequency error at the settling run's vctrl was small, -37.5 ppm, or about 0.75 ps a cycle of fb, and it was removed along the fitted gain.

## Fix

The check now runs the pump from the operating point, with the reference held high from the start until half a period before its first rising edge, so that the detector can set neither UP nor DN until then. The start vctrl and zero are the settling run's mean vctrl moved along the fit's local gain by the transistor ring's own frequency error there, from one short run with the pump off. A short run with the pump on and the reference held high gives fb's first edge. Two runs of the eight cycles before the step, with the reference's lead at the settling run's phase and 15 ps less, give the drift at each, and the check takes the lead where the line through them has none. Each check run then has two cycles to settle and six flat cycles before its step.

At tt this gave a drift of -0.37 ps a cycle over the six flat cycles, from a lead of 108.9 ps, and corrections of 89.1 ps after the 100 ps lag step and 102.5 ps after the 100 ps lead step (runs of the bench's functions on the tt netlist of commit 95843d9, schematic).
