# Model: pump pulses of zero width under Verilator

## Symptom

The forced-code bench gave the same fb edges under Icarus and Verilator until the pump was enabled, and then drifted apart by 128 ps within one reference cycle. Under Verilator every UP pulse reached the pump with a width of exactly zero, and the first DN pulse with exactly 2 ns.

## Cause

Verilator 5.046 evaluates `$realtime * 1.0e-9` as whole nanoseconds, so every time stamp of the detector was rounded down to the nanosecond. `$realtime` on its own, as in a `$display`, keeps its fraction.

## Fix

The model copies `$realtime` into a real variable before it scales or subtracts it, in `now_s()` of `tapro_analog` and in the benches. The two simulators now write identical edge files for the same run.
