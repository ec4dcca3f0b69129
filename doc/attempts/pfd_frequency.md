# Attempts at the frequency-detector rows

The rows pfd_frequency_n8, pfd_frequency_n10 and pfd_frequency_n12 require the mean pump current to push vctrl the right way with fb 20% fast and 20% slow at each N. They are measured in the detector bench, where fb comes from tapro_div456 through tapro_div2, clocked at N x 50 MHz x 1.2 or x 0.8, and the mean is taken over one whole beat (100 ns) at four start phases spread across one step of the beat's edge pattern.

## What sets the sign

The detector sets UP at a reference edge only while fb is low, and DN at an fb edge only while the reference is low. `tapro/detector_events.py` runs these rules on ideal square waves and averages over whole beats and 64 start phases (`python3 -m tapro.detector_events`). Its figures, in percent of Icp:

| fb high for | fb 20% fast | fb 20% slow | Sign |
|---|---|---|---|
| 2 of 4 cycles (N = 8) | -4.5% | +5.8% | right |
| 3 of 5 cycles (N = 10) | -8.2% | +0.1% | right, with no margin |
| 4 of 6 cycles (N = 12) | -10.3% | -3.0% | wrong |

When fb is high for more than half its period, there are phases where a reference edge finds fb high and an fb edge finds the reference high, so neither output fires. The phases that are lost are mostly those that would have given UP, so the mean tilts towards discharge whether fb is fast or slow. At N = 10 and 12 the wrong sign therefore comes from fb's duty cycle and not from the pump. An earlier reading of attempts 1 and 2 blamed the pump's switch dumps. Those dumps were real, but the event simulation shows the sign at N = 12 is wrong even for an ideal pump.

## Attempts

| Attempt | Change | fd_sign_n8, n10, n12 | Mean pump current at tt, fast and slow |
|---|---|---|---|
| 1 | first cut of the pump with its switches between the legs and vctrl, pfd bench with fb from a 50 ohm source (duty cycles then taken as 50%, 40% and 50%) | -1, +1, -1 at every corner | N = 12: -0.061 and -0.015 pC per cycle |
| 2 | switches halved, bench corrected to the divider's duty cycles | -1, -1, -1 at every corner | N = 12: -0.104 and -0.054 pC per cycle |
| 3 | switched-source pump, and the detector bench with fb from the divider chain over whole beats, divider as before (50%, 60% and 67% high) | +1, -1, -1 at tt | see below |

In attempt 3 the detector bench ran at tt (bench of commit 5ee68a3, pump of commit 9d56d4f, schematic) and gave these mean currents, beside Icp = 13.25 uA at trim code 3 from the pump bench at tt on the same pump:

| N | fb duty | fb 20% fast | fb 20% slow |
|---|---|---|---|
| 8 | 50.2% | -782 nA (-5.9%) | +636 nA (+4.8%) |
| 10 | 60.2% | -1268 nA (-9.6%) | -146 nA (-1.1%) |
| 12 | 66.6% | -1603 nA (-12.1%) | -324 nA (-2.4%) |

The transistor figures follow the event simulation within a few percent of Icp. The remaining cure is fb high for half its period at every N, which the divider's redesign provides.
