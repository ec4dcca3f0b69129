# Power-down bench: nothing watched the static line after the fast start let go

## Symptom

The powerdown bench held en high for 190 ns, at each corner's own temperature and with DVDD equal to AVDD. The bands' fast start lets go about 290 ns after en, so no bench saw the static line after the release, none ran at 125 C with fast devices, and none ran with DVDD apart from AVDD. The leakage that moves the line after the release (DR28) and a release that fires again with ripple on AVDD (DR29) could therefore pass every row.

## Cause

The bench's timing had been set by the start-up row alone, which needs only the first 20 settled periods of the ring. Running the ring on for the microseconds that the line needs was out of reach at about 35 time steps a nanosecond.

## Fix

The bench now runs five more cases, which follow the sequencer with band 4 and vctrl on the mid tap. A release run with 10 mV at 100 MHz on AVDD counts the pulses of `fast` over an enable of 800 ns, for the row fast_pulses. Four first count runs, at -40 and 125 C with AVDD and DVDD at opposite ends of their range, measure the ring at the start of BAND's first count and at 100 and 200 us, for the row first_count_frequency. The ring is held by an ideal switch on ph0 between short bursts, so that 200 us of bias and bands take a few hundred time steps. A burst at ss and 125 C read 612.04 MHz where a ring left running read 612.06 MHz over the same 10 ns, so the hold leaves the line as it is.

On the schematic before the repair of the band legs, the new row missed at every corner, with 3.072%, 0.912% and 11.67% at tt, ss and ff, each at 125 C with AVDD 1.26 V and DVDD 1.14 V, and fast pulsed once at each corner (`signoff sim build/schematic.toml powerdown --corner C` on the tree of this bench).

After the repair of the band legs and the bias, the release fell in under 0.2 ns and fired once at every corner, and the first count row still missed, with 1.165%, 0.855% and 1.029% at tt, ss and ff, read from the tables of the same command after the merge of both repairs. The start-up run stopped the post at every corner there, because the ring was still speeding up 190 ns after en.
