# Bias: start-up kick not released at the fast corner

## Symptom
At ff and -40 C the bias current was 30% above its typical value and the start-up node sat at 0.31 V.

## Cause
The device that turns the kick off once the core runs had L = 0.13 um, whose threshold is higher than
that of the core's 1 um diode. With vbn near 0.36 V it could not pull the start-up node low against
the pull-up, so the kick kept feeding the core.

## Fix
The release device uses the core's length (L = 1 um) at twice its width, and the start-up node now
sits within 15 mV of ground at every corner, with the kick device at under 2 nA.
