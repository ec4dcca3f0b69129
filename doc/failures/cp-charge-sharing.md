# Pump: charge sharing sets the gain near lock

## Symptom

The pfd bench measures far more charge per picosecond of phase error than the pump current gives. With the first switch sizes, at tt and trim code 3, the pump current is 12.9 µA, yet the bench printed pd_gain_near_ua = 130 (over ±10 ps about the zero crossing) and pd_gain_far_ua = 229 (over ±200 ps). The frequency detector's sign is set by the same extra charge.

## Cause

While a switch is open, the node between the current-source legs and the switch runs to the rail: up to AVDD through the PMOS legs and down to vss through the NMOS legs. The legs are wide so that they stay saturated at vctrl 0.95 V with AVDD at 1.14 V, and their drains load that node with about 100 fF. When the switch closes, this node empties into vctrl. A conventional detector fires both switches near lock, so the two dumps largely cancel. The reset-free detector fires only one, so each dump adds to the net charge.

A pump driven by ideal pulses of known width (vctrl held at 0.6 V, tt, code 3) shows how the extra charge grows with the pulse width. An ideal pump would give 0.13 fC at 10 ps and 2.6 fC at 200 ps.

| Up pulse width | 10 ps | 20 ps | 50 ps | 100 ps | 200 ps |
|---|---|---|---|---|---|
| First sizes (switches 2 µm and 1 µm) | 1.74 fC | 5.1 fC | 14.5 fC | 28.8 fC | 49.9 fC |
| Legs at half width | 1.66 fC | 4.8 fC | 12.4 fC | 20.6 fC | 29.1 fC |
| Switches at half width (adopted) | 0.88 fC | 2.6 fC | 7.6 fC | 15.6 fC | 30.1 fC |

The dn side gives the same figures within 10% with the opposite sign. For a short pulse the node charge is not the limit. The switch closes with the full rail-to-vctrl voltage across it, so it runs at its saturation current, hundreds of µA, for as long as the pulse lasts. Narrower legs therefore shrink only the charge of wide pulses, while a narrower switch lowers the rate itself.

## Fix

The up switch is now 1 µm wide and the dn switch 0.5 µm. This halves the extra charge of pulses up to 100 ps and keeps the UP/DN match over vctrl 0.25 to 0.95 V at 4.0% at ss and 3.9% at ff. At ss the worst case is now code 7, from the larger drop across the narrower switch. Narrower legs were tried and dropped, because they cut the charge of a 10 ps pulse by only 5% and raised the mismatch to 4.9% at ss and 7.2% at ff.

## Status

Reduced, not cured. The pfd bench now gives pd_gain_near_ua = 79 at tt (from 130), 52 at ss and 122 at ff, still six, five and eight times Icp, with gain_ratio 0.56, 0.55 and 0.60. To keep it within 30% of Icp, a 10 ps pulse could carry no more than about 0.04 fC of extra charge. A node that swings by hundreds of millivolts against vctrl cannot meet that through any practical switch. The node behind each switch would have to sit at vctrl while the switch is open, which needs a unity-gain buffer or current steering. The other route is a detector that fires both switches near lock. Each of these changes the architecture and needs the same design review as any other change to it.
