# Oscillator: supply ripple at 100 MHz reached the tuning current

## Symptom
The first run of the supply bench at tt (band 3, 600 MHz) gave 25.6 ps of edge deviation for 10 mV
at 100 MHz on AVDD, against the 12 ps row. The in-phase supply term at 100 MHz was about +480 MHz/V,
where the vco bench's static steps of 30 mV had given +124 MHz/V in the same band.

## Cause
The PMOS gate lines of the core did not follow AVDD at 100 MHz. In a probe run at tt the leg gates of
tapro_bands (pt) carried 88% of the ripple, the PMOS starve gates of tapro_ring (vp) 92%, so each leg
and starve device saw a Vsg that rose with AVDD. tune, the NMOS starve gate, picked up 1.35 mV of the
10 mV through the legs. At DC these lines follow AVDD through their diodes, so the static steps of the
vco bench did not show the term.

## Fix
pt and vp get a cap_cmim to avdd, about 0.5 pF and 1 pF, and tune a cap_cmim of about 2 pF to vss.
Probe runs showed that a capacitor on vbn, on the bias's cell diode line or on vbp did little for the
figure and added lag, so those lines are left as they were. Larger capacitors on pt traded the
in-phase term for a lagging one, to which the buffer's own delay modulation adds.

The capacitors slow the path from vctrl to tune. An AC run of bias, bands and ring about the supply
bench's operating point puts its pole near 23 MHz at tt and 17 MHz at ss, where it was near 68 and
50 MHz, so the loop has about 2.5 and 3.5 degrees less margin at its 1.27 MHz crossover than the
model shows. The figures after the fix are in DR19 of the design review.
