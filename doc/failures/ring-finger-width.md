# Ring: wide single-finger PMOS carries a tenth of its current

## Symptom
The first ring with 36 um starving PMOS devices drawn as one finger ran at a few tens of MHz with a stunted
swing. Its PMOS side charged each phase at about 4 uA where the mirror should have given 80 uA.

## Cause
A single sg13_lv_pmos finger of 36 um at L = 0.26 um gives 2.8 uA at Vsg = 0.5 V in the typical model,
while a 9 um finger gives 24.5 uA at the same bias. The same 36 um split as ng = 4 gives 98 uA, four
times the 9 um device as it should. Very wide single fingers fall outside what the model describes well.

## Fix
Every device in the oscillator core is drawn with fingers of 4 um or less (ng set accordingly), which
is also how the layout will draw them.
