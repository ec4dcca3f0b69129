# Logic bench: one fb edge lost at the switch to the bench's copy

## Symptom
In fb_within_50ps, Verilator counted 31 fb edges in the first window after the switch and lock
dropped once. Icarus passed the same case.

## Cause
The bench's copy of the reference schedules each fb edge one period ahead, from a process on the
rising reference edge. The case turned the copy on at the same edge, and Verilator ran that
process before the flag was set, so the first copied edge was scheduled a cycle late while the
model's fb was already switched out.

## Fix
The copy now runs for a whole cycle before the multiplexer switches, at a moment when both fb
signals are low.
