# Model: the loop's bandwidth with the measured detector near lock

## Symptom

Once the model took the detector and pump's net charge per cycle from the transistors, the model bench at tt printed a bandwidth of 3.95, 4.08 and 4.23 MHz at N = 8, 10 and 12, against 2.21, 2.29 and 2.38 MHz with the pump taken as slope x Icp x width (model bench at tt, schematic, commits c6efc1b and 18c6347). At ss the bandwidth reached 5.06 MHz and the margin fell to 50.2 degrees. The specification allows 1.2 to 3 MHz and asks for 55 degrees.

## Cause

The bleed parks the loop where each cycle's UP charge returns Icp/250 over 20 ns, at 34, 25 and 45 ps of phase at tt, ss and ff. There the detector's UP pulse is still about 45 ps wider than the phase error, and the pump's short pulses deliver charge faster than Icp, so the charge per unit phase is 1.98, 2.56 and 1.25 times Icp. The loop was sized for Icp, so its crossover rises by that factor. The ff corner parks farther out, on a flatter part, and stays within the limits.

## Fix

The bleed device in tapro_cp is now half its former length, so the bleed is Icp/125 (Icp over the bleed is 131 at tt in the pump bench). The loop then parks near 93 ps at tt, where the detector and pump give 1.13 times Icp per unit phase. The model bench on commit 3276e6c (schematic) gives 2.11 to 2.27 MHz and 65.6 degrees or more at tt, 2.65 to 2.93 MHz and 61.6 degrees or more at ss, and 1.64 to 1.78 MHz and 66.9 degrees or more at ff, with lock times of 15.4 to 17.5 us. The pfd bench's sweep reached only +300 ps, which no longer covered the zero crossing plus 200 ps at ff, so it now runs to +500 ps and holds each phase for two cycles, as the model bench's detector run does.
