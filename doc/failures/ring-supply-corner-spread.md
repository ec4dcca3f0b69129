# Ring: evenly starved stages spread the supply term over the corners

This was met in the schematic redesign of the oscillator core, whose netlists are kept in the history (commit 9e638f2) and are not in the tree yet, because the drawn cells have not been redrawn for them.

## Symptom
A ring whose NMOS and PMOS starves carried about the same current, with stiff gate lines (an ideal
current into the tune diode and a PMOS reference made from tune), gave an in-phase supply term at
100 MHz of +131 MHz/V at ss, -169 MHz/V at tt and -489 MHz/V at ff on ph0 at 600 MHz. The row holds
every corner within +-150 MHz/V, and a common supply path into tune moves all three corners by about
the same amount, so no such path could centre a spread of about 620 MHz/V.

## Cause
At ff the switches are strong and each edge is set by its starve alone, so the ring follows
f = I/(C x AVDD) and the term is near -f/AVDD. At ss the switches' gate drive above the starve's
drain is small, part of each edge is set by the switch, and that part speeds up with AVDD. Runs of
the ss models at 27 C and of the tt models at 125 C showed the process, not the temperature, behind
the difference. Wider starves, with more headroom for the switches, moved ss and ff down together
and left the spread as it was.

## Fix
The PMOS side is starved lightly, at about four times the NMOS current, so the short rising edges
act nearly as in a plain inverter at every corner and the falling edges set the frequency. The same
probe then gave +105, -70 and -145 MHz/V at ss, tt and ff. The ring now follows the tune current to
a power of about 0.7 to 0.85 near 600 MHz, and the NMOS starves carry most of the tuning.
