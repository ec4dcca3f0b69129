# Loop bench: the power window ran past the end of the run

## Symptom

In the whole sign-off run of commit ac6cdd9 the loop command at tt printed its locked cycles, phase error and spur, then exited with "the window 4.209e-06 to 4.609e-06 s is not inside the run", and signoff voided every tt loop row. The same command passed at ss and ff.

## Cause

The stop time was written into the deck with six significant digits, so ngspice stopped up to a few femtoseconds short of the stop time that the script kept. The power window ended at the script's stop time, which then lay past the last sample. At ss and ff the rounding went the other way.

## Fix

The supply power is averaged over a window that ends at the run's last sample (`supply_power` in `tapro/loopdeck.py`, with a test of a run that stops short). Run on the saved tt waveforms, the fixed code gave 1.236 mW.
