# Logic bench: fb domain left unknown by a reset without an edge

## Symptom
In the first case of the first bench run, the band code turned unknown during the band search,
the model reported unknown logic inputs, and the loop never locked. Every later case locked.

## Cause
The bench declared rst_n as 0, so the reset had no falling edge at the start of the run. The
flops of the reference domain were still reset at their first clock edge, but the fb counter and
the watchdog only clock on fb, which does not run before en rises. Their unknown state then
reached the window counts. Later cases began with a real falling edge of rst_n.

## Fix
The bench starts rst_n high and drives it low at the start of every case. The RTL keeps its
asynchronous resets, which need a reset pulse as any chip reset gives.
