# Pump: forcing amplifier offset of 15 mV

## Symptom

At ss the node across Rref sat at 0.270 V while the divider gave 0.285 V, so I0 was 5% low at every trim code.

## Cause

The amplifier's NMOS mirror load had its diode side at about 0.20 V and its output side at the follower's gate, about 0.55 V. The short-channel NMOS devices of this kit have a low output resistance in weak inversion, so the 0.35 V drain difference unbalanced the mirror and the low loop gain left a systematic offset.

## Fix

The load devices were made narrow and long (0.5 µm by 4 µm), which raises their gate to about 0.4 V, and the follower was made wide (10 µm by 0.5 µm), which lowers its gate to about the same voltage. Both mirror drains now sit within about 50 mV of each other and the node across Rref is within 2 mV of the divider at every corner.
