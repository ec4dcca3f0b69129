# Behavioural loop: the PFD started in the wrong state after the div2 swap

## Symptom

With every leaf behavioural, the closed loop started with UP pulses of 0.5 ns and settled within 1 µs. After only tapro_div2 was swapped for its transistor leaf, the same start gave DN pulses of 19.5 ns in every cycle. vctrl fell, the ring slowed to about 513 MHz, and the loop took about 3 µs to slip a cycle and lock again. Only 58 cycles were settled at the end of the 4.5 µs run (quick screening load, tt).

## Cause

A tri-state PFD has two steady states for a fixed phase offset between ref and fb. Either UP is high from each ref edge to the next fb edge, or DN is high from each fb edge to the next ref edge. Which one it holds depends only on how it started. The transistor div2 changed the operating point at which the run began, so the behavioural PFD came up with DN set, and the 0.5 ns lead read as 19.5 ns of lag.

## Fix

The bench sets the PFD state itself. A single extra reference pulse of 2 ns is placed 7 ns before a reference edge, two cycles before the pump starts. Two reference edges without an fb edge between them always leave UP set, so the next fb edge clears it and the loop starts from UP pulses of 0.5 ns, whatever the PFD held before. The div2 swap then settled like the behavioural loop, with 174 cycles at the end. The pump starts after the fb edge that clears the long UP pulse of the extra edge, so the pump never sees it.

The transistor loop has the same ambiguity, since the reset-free PFD also holds its state between edges.
