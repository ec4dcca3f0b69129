# Layout: metal islands under the minimum area

## Symptom
The kit's DRC deck found 54 Metal1 islands under 0.09 um2 and 19 Metal2 islands under 0.144 um2 in the
first tapro_bands, and two Metal1 islands in the first tapro_bias.

## Cause
The device generator draws gate contacts at both ends of every finger, and the end that no gate bar
joins is a lone Metal1 pad of about 0.04 um2. The rppd generator puts a via and a small Metal2 pad on
each head, most of which join nothing. In tapro_bias, the 0.3 um fingers of the start-up pull-up give
source and drain strips of 0.06 um2.

## Fix
Each transistor is drawn with gate contacts on the side that its gate bar uses only, and the resistors
without head vias, which are placed by hand where a head is wired up. Stacks from Metal1 to Metal3 land
on a 0.4 um Metal2 square, and the strips of a finger under 0.4 um are lengthened on the side away from
the gate.
