# Model: the pump's static current was a constant bleed

## Symptom

An operating-point sweep of tapro_cp alone at ss (AVDD 1.14 V, 125 C, code 5, pump_en high, both switches open, vctrl and zero together) gave +2022 nA into the filter at 0.25 V, +788 nA at 0.30 V, -17 nA at 0.40 V, -89 nA at 0.60 V, -473 nA at 0.90 V and -1617 nA at 0.95 V. With pump_en low it gave +870 nA at 0.30 V and -381 nA at 0.90 V. The model drew a constant bleed of about -89 nA at that code with pump_en high and nothing with pump_en low. No row saw the difference, because the loop locks between 0.54 and 0.67 V at every corner, where the current is the bleed.

## Cause

The model bench measured the bleed once, at AVDD/2 and code 3, and the model scaled it by Icp. The transistor pump draws much more near the ends of the range. An open output device, its source clamped to its own gate line, conducts backwards once vctrl lies below vbn or above vbpu, and the assist legs do the same on zero. The bias lines move with the code, so that current does not scale with Icp either. The lock voltage moves over 0.3 to 0.9 V after a temperature swing, and there the static phase error grows well past the bleed's 100 to 150 ps.

## Fix

The model bench's static run now sweeps the open pump at every code, with pump_en high and low, over 0.25 to 0.95 V, and tapro_analog carries the currents into vctrl and into zero as tables of vctrl in place of the bleed (`doc/model.md`, Static current of the open pump). The detector table has the static current at its held vctrl taken out, and the near-lock gain, the jitter budget and the dither take the static current at the lock voltage. The own row `model_static_phase_error` holds the model's static phase error to 200 ps with the lock point at each of 0.3 to 0.9 V.

On the pump of commit 4181792 the model bench (`signoff sim signoff/tapro.toml model --corner ss` on commit a366134, schematic pump) gives 1108 ps at 0.3 V and 636 ps at 0.9 V at ss, so the row misses there. The sweep above is that run's static table at code 5. The pump itself has to stop its open outputs conducting, and the model will carry whatever current the new pump gives.
