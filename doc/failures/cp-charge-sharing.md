# Pump: charge sharing sets the gain near lock

## Symptom

The pfd bench measures far more charge per picosecond of phase error than the pump current gives. At tt with trim code 3 the pump current is 12.9 µA, yet the net charge rises by about 140 fC per ns of phase error near the zero crossing and about 100 fC per ns over ±200 ps. The bench prints both slopes as pd_gain_near_ua and pd_gain_far_ua.

## Cause

While a switch is open, the node between the current-source legs and the switch runs to the rail: up to AVDD through the PMOS legs and down to vss through the NMOS legs. The legs are wide so that they stay saturated at vctrl 0.95 V with AVDD at 1.14 V, and their drains load that node with about 100 fF. When the switch closes, this charge flows into vctrl through the switch in a few hundred picoseconds, at a peak current of the order of 100 µA. A conventional detector fires both switches near lock, so the two dumps largely cancel. The reset-free detector fires only one, so each dump adds to the net charge.

## Status

Not fixed. The locked rows of the pfd bench are met, but the loop gain near lock is several times what Icp predicts, and the frequency detector's sign is decided by the dumps rather than by the pulse widths. The usual cure is current steering: each source runs into a node held at vctrl by a unity-gain buffer while its switch is open. That departs from the plain switched-source pump of the architecture, so it needs the same design review as any change of architecture. Narrower legs reduce the dump in proportion but lose the ±5% match at the ends of the vctrl range.
