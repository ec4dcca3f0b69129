# Taps: 4 us to settle vctrl through R1

## Symptom

After a change of tap, vctrl needed about 4 us to come within 6 mV of the tap. The sequence holds each tap for a 50-cycle settle of 1 us before it counts, so the counts of BAND and TRIM saw vctrl still moving.

## Cause

The taps drove vctrl alone, so C0 (39.6 pF) charged through R1 (20 kohm) in series with the tap's own source resistance of 8 to 11 kohm, a time constant near 1.2 us. The string was made of 11 kohm units to hold its current near 30 uA.

## Fix

Each tap now has a second, larger switch onto the filter's zero node, so C0 charges through the tap alone, and the string is made of 2 kohm units. The source resistance is then 1.5 kohm at the outer taps and 2 kohm at the mid tap, plus a few hundred ohm of switch. The switches onto vctrl carry only the current of C2 and stay small, so they leave little charge on C2 when released. The string draws its current only while a tap is selected, so it counts towards power during calibration alone.

The taps bench ran on commit c8440bc (schematic), with tapro_cp taken from commit f676b6a, whose pump has the zero node and assist ports that the bench connects.

| Figure | tt | ss | ff |
|---|---|---|---|
| worst error 1 us after a change | 0.13 mV | 0.71 mV | 0.04 mV |
| longest settle to 3 mV (0 V to the mid tap) | 563 ns | 747 ns | 423 ns |
| string current while forcing | 149 uA | 126 uA | 175 uA |
| vctrl 100 ns after the low tap is released | +0.38 mV | +3.4 mV | -0.06 mV |

The step after the release of the low tap is mostly the pump's leakage into the filter, not the switches' charge. With the pump left out of the same deck, at tt and ss and with the previous header size, every release moved vctrl by under 0.2 mV.
