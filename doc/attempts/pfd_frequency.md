# Attempts at the frequency-detector rows

The rows pfd_frequency_n8, pfd_frequency_n10 and pfd_frequency_n12 require the mean pump current to push vctrl the right way with fb 20% fast and 20% slow, using each N's fb duty cycle (50%, 60% and 66.7% high at N = 8, 10 and 12). All figures are from the pfd bench on the schematic.

| Attempt | Change | fd_sign_n8, n10, n12 at tt, ss and ff | Net charge per reference cycle at tt, N = 12, fast and slow |
|---|---|---|---|
| 1 | first cut of the pump, 2 um up switch and 1 um dn switch (duty cycles then taken as 50%, 40% and 50%) | -1, +1, -1 at every corner | -0.061 and -0.015 pC |
| 2 | switches halved to 1 um and 0.5 um, bench corrected to the divider's duty cycles | -1, -1, -1 at every corner | -0.104 and -0.054 pC |

With fb 20% slow the net charge is still a discharge. The reset-free detector fires one pump switch per cycle, and each closing dumps the charge of the leg node into vctrl. That dump is set by the switch and the voltage across it rather than by the pulse width, so it outweighs the pulse-width term. A cure needs a leg node that does not swing while its switch is open (a replica-buffered or steered pump) or a detector that fires both switches near lock, and either is a change of architecture that needs its own review. The rows stay listed until then.
