# Layout: rppd resistors missing from the extracted bias and band legs

## Symptom
The first GDS of tapro_bands matched its schematic in every transistor, but the match found no rppd at
all, and the V-to-I's source node and vss were left as two unmatched nets.

## Cause
Magic writes an rppd's poly, pSD, SalBlock and resistor marker, but not the EXTBlock layer (111/0) that
the kit's own cell draws over the whole resistor. Without it the extraction sees no device.

## Fix
`layout/resistor_block.py` reads the GDS that Magic wrote and adds EXTBlock over every pSD area that
holds a resistor body, which is what the kit's cell covers. It runs after Magic for both cells and fails
on a GDS that has no resistor body to mark.
