# Attempts at the frequency-detector rows

The rows pfd_frequency_n8, pfd_frequency_n10 and pfd_frequency_n12 require the mean pump current to push vctrl the right way with fb 20% fast and 20% slow at each N. They are measured in the detector bench, where fb comes from tapro_div456's own output stage. Up to attempt 3 its clock came through tapro_div2 from N x 50 MHz x 1.2 or x 0.8. It now comes at half that rate through a copy of the reference buffer, because div2's clock at up to 1.44 GHz set the time step of every run. The mean is taken over one whole beat (100 ns) at four start phases spread across one step of the beat's edge pattern, which now follow one another as four beats of one run for each case.

## What sets the sign

The detector sets UP at a reference edge only while fb is low, and DN at an fb edge only while the reference is low. `tapro/detector_events.py` runs these rules on ideal square waves and averages over whole beats and 64 start phases (`python3 -m tapro.detector_events`). Its figures, in percent of Icp:

| fb high for | fb 20% fast | fb 20% slow | Sign |
|---|---|---|---|
| 2 of 4 cycles (50%) | -4.5% | +5.8% | right |
| 3 of 5 cycles (60%) | -8.2% | +0.1% | right, with no margin |
| 4 of 6 cycles (67%) | -10.3% | -3.0% | wrong |

When fb is high for more than half its period, there are phases where a reference edge finds fb high and an fb edge finds the reference high, so neither output fires. The phases that are lost are mostly those that would have given UP, so the mean tilts towards discharge whether fb is fast or slow. At N = 10 and 12 the wrong sign therefore came from fb's duty cycle and not from the pump. An earlier reading of attempts 1 and 2 blamed the pump's switch dumps. Those dumps were real, but the event simulation shows the sign at N = 12 is wrong even for an ideal pump.

The transistor detector bench confirms it. With the switched-source pump (commit f676b6a) and the divider that still gave 50%, 60% and 67%, it measured these means, in percent of Icp at trim code 3 from the pump bench at the same corner (schematic):

| Corner | N = 8, fast and slow | N = 10, fast and slow | N = 12, fast and slow | fd_sign_n8, n10, n12 |
|---|---|---|---|---|
| tt | -6.3% and +4.4% | -9.8% and -1.4% | -12.3% and -2.7% | +1, -1, -1 |
| ss | -7.5% and +5.4% | -11.2% and -0.5% | -12.6% and -3.4% | +1, -1, -1 |
| ff | -7.3% and +5.8% | -9.8% and +0.7% | -11.2% and -3.6% | +1, +1, -1 |

They follow the event simulation within a few percent of Icp, N = 10 sitting on the edge as predicted.

## Attempts

| Attempt | Change | fd_sign_n8, n10, n12 |
|---|---|---|
| 1 | first cut of the pump with its switches between the legs and vctrl, pfd bench with fb from a 50 ohm source (duty cycles then taken as 50%, 40% and 50%) | -1, +1, -1 at every corner |
| 2 | switches halved, bench corrected to the divider's duty cycles | -1, -1, -1 at every corner |
| 3 | switched-source pump, fb high for half its period at every N, detector bench with fb from the divider chain over whole beats | +1, +1, +1 at tt, ss and ff |

Attempt 3 ran on commit 58c3fc2 (schematic). The means, in percent of Icp at trim code 3 from the pump bench at the same corner:

| Corner | fb duty at N = 8, 10, 12 | N = 8, fast and slow | N = 10, fast and slow | N = 12, fast and slow |
|---|---|---|---|---|
| tt | 50.2, 50.2, 50.3% | -6.0% and +4.6% | -5.7% and +4.8% | -5.3% and +5.5% |
| ss | 50.3, 50.3, 50.4% | -7.2% and +5.6% | -6.8% and +3.1% | -6.8% and +2.9% |
| ff | 50.1, 50.1, 50.2% | -6.3% and +6.5% | -6.7% and +6.6% | -6.2% and +4.6% |

All three rows are met at every corner. The pull is weak, about 3 to 7% of Icp, so the logic still brings the frequency within one count before it hands over to the detector. The smallest margin is fb 20% slow at N = 10 and 12 at ss, about 3% of Icp.

A single start per case, clear of the reference edges, was tried to save CPU time and dropped. With the bleed at Icp/125 the four starts at ss gave -68, +623, +1277 and +472 nA at N = 8 with fb 20% slow (the detector bench and blocks of commit 817fd14, signoff sim at ss, schematic), so a single start can read the wrong sign where the average over the starts is right. The bench keeps its four starts.

With div456 clocked straight and each run 130 ns long (commit 3a57abe, schematic, four starts a case), the bench gave fast and slow means of -927 and +510, -885 and +524, -703 and +352 nA at tt, -904 and +511, -876 and +540, -719 and +404 nA at ss, and -959 and +938, -1156 and +890, -1176 and +968 nA at ff, for N = 8, 10 and 12. Every sign is right.
