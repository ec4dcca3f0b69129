# Oscillator: supply ripple at 100 MHz reaches the tuning current

## Symptom
The first run of the supply bench at tt (band 3, 600 MHz) gave 25.6 ps of edge deviation for 10 mV
at 100 MHz on AVDD, against the 12 ps row. The in-phase supply term at 100 MHz was about +480 MHz/V,
where the vco bench's static steps of 30 mV had given +124 MHz/V in the same band.

## Cause
The PMOS gate lines of the core do not follow AVDD at 100 MHz. In a probe run at tt the leg gates of
tapro_bands (pt) carried 88% of the ripple, the PMOS starve gates of tapro_ring (vp) 92%, so each leg
and starve device saw a Vsg that rose with AVDD. tune, the NMOS starve gate, picked up 1.35 mV of the
10 mV through the legs. At DC these lines follow AVDD through their diodes, so the static steps of the
vco bench do not show the term.

## Fix tried
pt and vp got a cap_cmim to avdd, about 0.5 pF and 1 pF, and tune a cap_cmim of about 2 pF to vss.
Probe runs showed that a capacitor on vbn, on the bias's cell diode line or on vbp did little for the
figure and added lag, and that larger capacitors on pt traded the in-phase term for a lagging one, to
which the buffer's own delay modulation adds. With the three capacitors the row was met at every
corner, 3.78, 7.35 and 8.86 ps at tt, ss and ff.

The capacitors slow the path from vctrl to tune. An AC run of bias, bands and ring about the supply
bench's operating point put its pole near 23 MHz at tt and 17 MHz at ss, where it was near 68 and
50 MHz. The vco bench's plateaus, which leave 3 ns and 20 ns per volt of step to settle, were then
too short. At ss the period was still falling by about 1% a cycle after the steps to 0.9 V and to
AVDD, so the drift curve of band 0 ended at 398 MHz and the bench's post stopped with 400 MHz outside
the curve. The capacitors were taken out again.

With the capacitors on vp and tune alone the pole moved only to about 32 MHz at ss and the row was
still met, but the vco bench at ss read band_drift_low 0.2834 V, under its row, and band_drift_high
1.1382 V, so those were taken out too and the row stays missed. Keeping either set needs longer vco
bench plateaus, which cost CI time, and the loop then has 1 to 3.5 degrees less margin at ss than
the model shows.
