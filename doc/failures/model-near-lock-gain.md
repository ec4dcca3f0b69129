# Model: the loop's bandwidth with the measured detector near lock

## Symptom

Once the model took the detector and pump's net charge per cycle from the transistors, the model bench at tt printed a bandwidth of 3.95, 4.08 and 4.23 MHz at N = 8, 10 and 12, against 2.21, 2.29 and 2.38 MHz with the pump taken as slope x Icp x width (model bench at tt, schematic, commits c6efc1b and 18c6347). At ss the bandwidth reached 5.06 MHz and the margin fell to 50.2 degrees. The specification allows 1.2 to 3 MHz and asks for 55 degrees.

## Cause

The bleed parks the loop where each cycle's UP charge returns Icp/250 over 20 ns, at 34, 25 and 45 ps of phase at tt, ss and ff. There the detector's UP pulse is still about 45 ps wider than the phase error, and the pump's short pulses deliver charge faster than Icp, so the charge per unit phase is 1.98, 2.56 and 1.25 times Icp. The loop was sized for Icp, so its crossover rises by that factor. The ff corner parks farther out, on a flatter part, and stays within the limits.

## Fix

No circuit has been changed yet. Doubling the bleed to Icp/125, for example by halving the length of the bleed device in tapro_cp, moves the operating point to about 100 ps at tt, onto the part of the curve that is nearly Icp. In the model with the bench's block figures at each corner and only the bleed doubled, the bandwidth fell to 2.06 to 2.73 MHz and the margin rose to 62.6 degrees or more at every corner, with the lock time unchanged (`doc/attempts/bandwidth.md`).
