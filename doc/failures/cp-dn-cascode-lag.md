# Pump: the dn output's middle node delayed short dn pulses

## Symptom

With the first sizes of the switched-source pump (commit 22906a7), the pump bench gave pump_slope_dn = 0.883 at tt and 0.858 at ss, below the 0.9 limit, and DN's Q0 was -0.65 fC at tt and -0.92 fC at ss. DN pulses under about 50 ps moved almost no charge. UP, with a single output device, met its rows at the same time.

## Cause

The dn output is a self-cascode pair, a long lower device switched in its source and a wide upper device on vctrl, because a single NMOS of this kit loses or gains more than 10% of its current over vctrl 0.25 to 0.95 V. While the switch is open, the clamp holds the lower device's source at vbn and the lower device conducts backwards into the middle node, which creeps up towards vbn over the whole cycle. At the next pulse the lower device must first pull that node back down before the upper device conducts, so every DN pulse starts late. The upper device's width (16 um) made the middle node the largest capacitance in the dn path.

## Fix

The upper device is halved to 8 um (commit 9d56d4f). The pump bench then gave pump_slope_dn = 0.979 at tt, 0.969 at ss and 0.941 at ff, with DN's Q0 at -0.47, -0.56 and -0.24 fC. DN pulses are rare near lock, where the bleed makes every cycle an UP pulse, so DN's remaining Q0 is measured and carried by the model rather than trimmed further.
