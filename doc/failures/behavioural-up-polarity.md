# Behavioural loop: UP polarity differed from the transistor leaves

## Symptom

The first PFD and pump stand-ins used an active-high UP. The transistor tapro_pfd and tapro_cp drive and take UP active low, since UP goes straight to the gate of the pump's PMOS switch. A swap of either leaf alone would have inverted UP and run the loop away.

## Fix

The PFD stand-in drives UP active low and the pump stand-in takes it so. DN stays active high. The polarity is given in the first line of both stand-ins, and a swap of one leaf is checked against the port comment of the other before it is run.
