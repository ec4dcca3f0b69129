# Phase detector: set window too short at the slow corner

## Symptom

With the windowed set, up fell only to 0.56 V at ss with the reference leading by 200 ps, and dn rose only to 0.79 V with fb leading by 200 ps.

## Cause

The window lasts from an input edge until the inverted copy of that input arrives. With the window inverters sized for speed it was about 20 ps at ss, shorter than the time the two-transistor stack needs to swing the output and the pump switch gate.

## Fix

The device of each window inverter that closes the window was made weak (0.15 µm wide, 0.6 µm long), which gives a window of about 150 ps on the ref side and well over that on the fb side at ss. The reset devices stay stronger than the set stacks, so a window that opens while the other input is already high only dents the output.
