# Slow pull-in after ASSIST with fb at two thirds duty

## Symptom
In the logic bench at tt, trim_override_1 locked 20.01 µs after enable against the bench's 20 µs,
while the other override codes locked in 14.75 to 16.23 µs. The model's parameters were those
measured on the schematic, where fb is high for 0.666 of its period at N = 12.

## Cause
ASSIST hands over with the count within one of 64 and the fb phase anywhere. For the next 4 µs
every 32-cycle window counted 32, but the phase sample failed and vctrl fell steadily, until one
window counted 31 and lock followed four windows later. With fb high for 4 of 6 cycles, the
detector's set and clear rules leave phases in which neither pulse fires, so while it slews the
mean pump current is a discharge (DR14). At code 1 the pump is 26% weaker than at the centre,
which made this slew the longest.

## Fix
None in the logic. The redesigned div456 gives fb 50% duty at every N. With the model's fb duty
set to 0.5 at N = 10 and 12, all eight override codes locked in 14.75 to 15.59 µs. The case stays
in the bench and its failure is listed until the divider's measured duty reaches the model.
