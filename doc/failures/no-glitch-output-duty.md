# Oscillator bench: no_glitch reads the output's duty cycle

This was met in the schematic redesign of the oscillator core, whose netlists are kept in the history (commit fdc8fbd) and are not in the tree yet, because the drawn cells have not been redrawn for them.

## Symptom
The vco bench's switching run gave a pulse_ratio of 0.767 at ff against the row's 0.8 (`signoff sim build/schematic.toml vco --corner ff` on the netlists of commit fdc8fbd). The run steps the band code from 3 to 4 and back while the taps move vctrl from mid to high to low, and the row's figure is the shortest high or low time over half the shorter of the two steady periods before and after the events.

## Cause
No switching event gives a short pulse. A scratch copy of the switching run alone at ff (the bench's own circuit and control lines, clkout timed at AVDD/2 edge by edge) showed every band change and every tap change moving the period smoothly over a few cycles, with no pulse shorter than its neighbours. The filtered static line moved by under 0.5 mV through all the events.

The shortest pulses are the steady high times while the high tap holds vctrl near 0.76 V, where the ring runs about 17% faster than at the end of the run.

| Node at ff, band 3 | Period | High time over period |
|---|---|---|
| ph4, before the events | 1497 ps | 53.7% |
| clkout, before the events | 1497 ps | 42.8% |
| clkout, under the high tap | 1283 ps | 42.7% |

The figure is therefore the output's duty cycle times the tap's frequency step. After the static current was lowered at ff (`doc/attempts/band_drift.md` attempt 4), Kvco/f there rose from about 0.6 to 0.7 /V, the high tap moved the frequency further, and the figure fell to 0.745. At tt it reads 0.780 and at ss 0.821 on the same tree. With clkout at 50% the same run would read about 0.91, and with 42.8% it reads 0.78. The ring's lightly starved PMOS side makes its rising edges short and its falling edges long, so ph4 crosses AVDD/2 off the middle of its period, and the buffer moves the duty further from 50%.

## Fix
The duty cycle belongs to tapro_ring and tapro_buffer, and neither the band legs nor the bias can correct it. Band changes and taps were left as they are. The row needs the output's duty within about 46 to 54% at every corner, which the buffer bench's own duty row (47 to 53%) would also hold.
