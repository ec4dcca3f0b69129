# pfd bench: the phase sweep no longer reached the far gain at ff

## Symptom

Once the pump's bleed was doubled to Icp/125, the pfd bench at ff stopped in its post with "phase 3.199e-10 lies outside the measured -3.95e-10 to 3.043e-10" and gave no figure for pfd_gain_near_zero or pfd_up_when_reference_leads. At tt it printed a gain ratio of 0.52, against 1.43 before, with the zero of the net charge at 78 ps (signoff sim on commit 817fd14, schematic).

## Cause

The gain ratio compares the charge per picosecond over 10 ps and over 200 ps either side of the zero crossing. The larger bleed moved that crossing to about 120 ps at ff, so the far span needed the sweep up to +320 ps, and the sweep ended at +300 ps. The low ratio at tt came from the sweep itself. It stepped the phase every cycle, and each cycle's charge carried about 0.1 fC from the cycle before, which is as much as 10 ps of phase at Icp.

## Fix

The sweep now runs from -400 to +500 ps and holds each phase for two cycles, and only the second cycle enters the figures, as in the model bench's detector run. `scripts/pfd_sweep.py` writes the fb source. The bench then gives gain ratios of 0.86, 1.13 and 0.78 and zero crossings of 88, 55 and 122 ps at tt, ss and ff, with a near-lock gain of 13.5, 16.7 and 14.1 uA (signoff sim on commit 7242c99, schematic). The sweep is 1.6 times as long as before.
