# Taps: source resistance against the pump and the filter

## Symptom

With the mid tap selected and the pump driving up continuously at trim code 7, vctrl settled at 0.81 V instead of 0.60 V at tt and at 0.77 V instead of 0.57 V at ss. With the pump driving down it settled at 0.41 V and 0.39 V. After a tap change vctrl needs about 4 µs to come within 6 mV of the tap.

## Cause

The divider may draw about 30 µA while it forces, so its four units are 11 kΩ each and the mid tap has a source resistance of 11 kΩ, the outer taps 8.3 kΩ. The transmission gate adds about 1 kΩ. A pump current of 18.6 µA across about 12 kΩ moves vctrl by 0.2 V. Settling is set by C0 through R1 plus the tap resistance, about 1.2 µs, and the first step at vctrl is about a third of the tap step because R1 and the tap resistance divide it.

## Status

Not fixed, because both limits come from the current budget and the filter. The taps hold vctrl to the tap within a few millivolts only while the pump is disabled, which is how the sequence uses them: the pump enable is low in BAND and TRIM and rises only after RELEASE. A count that starts within 4 µs of a tap change sees vctrl still moving. Holding 20 mV against the full pump current would need a source resistance near 1 kΩ and about 300 µA in the divider.
