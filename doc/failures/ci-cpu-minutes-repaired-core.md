# CI: the repaired core's sign-off ran past its 200 CPU minutes

## Symptom
CI on commit 88b1c38, a clean clone run by `.ci/run` with an empty HOME, had spent 203.6 CPU minutes
in the finished children of `signoff run signoff/tapro.toml` after 60 minutes of wall time, with the
detector, pump and powerdown benches, the model bench at ff and the faults still to finish. It was
stopped there, so it gave no verdict. CI on commit 2a6d215 had taken 128.3 CPU minutes in all.

## Cause
Every bench that holds the oscillator core got slower with the repaired, redrawn cells. The model
bench's two oscillator runs took about 4.5 minutes each at tt, and 9 to 12 minutes each without the
1 Tohm shunt, where the whole model bench took about 7 CPU minutes a corner on the core drawn before
(model_minutes in the datasheet of CI on commit 8a58fb4). The extraction of the band legs now holds
1,095 coupling capacitors and 40 resistor segments. The powerdown bench adds a release
run and four first-count runs, about 3 to 4 CPU minutes a corner, and holds en for 590 ns in place of
190 ns. The model bench's first oscillator plateau grew from 100 to 400 ns, and the loop bench's
oscillator presets follow it.

## Next
The cost of the core's extraction in the benches has to come down before the repaired core can land,
for example by merging the band legs' and bias's coupling capacitors below a few femtofarads into
their nodes' ground capacitance, and the powerdown bench's first-count runs belong at fewer cases.
