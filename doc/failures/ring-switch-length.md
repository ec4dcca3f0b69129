# Ring: switches at twice the minimum length leave the ring unstarved

## Symptom
With every ring device at L = 0.26 um the frequency rose only as the square root of the tuning current
(434 to 647 MHz for twice the current). The band legs of 5 + 1, 2 and 4 units then gave a top band only
1.6 times the bottom one instead of 2.4, and the coverage plan failed.

## Cause
At 600 MHz the stage delay is about 170 ps. Inverter switches at 0.26 um with their own load are slow
enough that they, and not the starving devices, limit the edge, so the current set by `tune` loses
control of the frequency.

## Fix
The inverter switches use L = 0.13 um and the starving devices, which set the current and carry the
flicker noise that matters, keep L = 0.26 um. The ring then follows the tuning current to the power
of about 0.8 between 300 MHz and 1 GHz.
