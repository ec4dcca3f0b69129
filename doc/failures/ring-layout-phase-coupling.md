# Ring layout: phase tracks side by side slowed the extracted ring by a fifth

## Symptom
The first drawn ring ran band 3 at 493.7 MHz at tt with vctrl at 0.6 V, 0.79 of its schematic's 623.8 MHz.
At ss only band 7 reached 600 MHz, at 0.657 V. Both come from the osc bench with the ring extracted and the
band legs and bias as schematics (signoff sim on commit 806b9f3).

## Cause
The five phase tracks ran in metal3 at 0.8 um pitch in the order ph0 to ph4, so each inverter's input ran
beside its own output. Each phase carried 37 fF of wiring, about 5 fF of it to each neighbour, and a
neighbour that switches the other way counts that coupling twice.

## Fix
The tracks are 0.3 um wide at 1.2 um pitch, in the order ph0, ph2, ph4, ph1, ph3, so each phase lies beside
the phases two stages away, which switch the same way. A shield on avdd above and below keeps the outer
tracks equal to the inner ones. Each phase now carries 26.2 to 27.0 fF, about 1 fF of it to the phases of the
next and previous stages, and band 3 runs at 581.2 MHz at tt, 0.93 of the schematic (commit 353042d).
