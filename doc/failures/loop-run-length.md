# Loop bench: one run length was too short at ff

## Symptom

With the loop run ending 2.2 us after its 0.5 ns phase step, the loop bench at ff counted 45 settled cycles against the 50 of the rows lock and lock_typical, while tt and ss counted 73 and 86 (signoff sim on commit 817fd14, schematic).

## Cause

With the bleed at Icp/125 the loop parks at 142 ps at ff, and after the fast first correction the phase creeps towards it with the time constant of R1 and C0, about 0.8 us. The phase came within 10 ps of its final value 1.72 us after the step at ff, against 1.42 us at tt and 1.00 us at ss.

## Fix

The run now ends 2.8 us after the step. In CI on commit d365d32 the loop counted 102, 93 and 59 settled cycles at tt, ss and ff, and its phase came within 10 ps of its final value 1.42, 1.60 and 1.96 us after the step. The phase at ff still creeps towards its final value over the last microsecond, so a shorter run also moves the final mean that the count is taken against. Each corner's run took 23 to 26 minutes of ngspice, under the 30 minutes above which the two-run pair would serve.

## Second symptom

When the load flops were made to hold their data, to save run time, the count at ff fell from 59 to 47 with the run still ending 2.8 us after the step, in CI on commit a1f2c22 and again in `signoff sim` at ff on that commit. The phase came within 10 ps of its final value 2.08 us after the step, so 50 settled cycles need about 3.1 us. The count at ff rests on the end of the slow creep, and a small change in the load moves it by a dozen cycles.

## Second fix

Each corner now runs for what its own settling needs plus 50 reference cycles and some margin: 2.4 us at tt and ss, where the phase came within 10 ps 1.30 us after the step, and 3.4 us at ff. `signoff sim` at each corner on the schematic, with this change on commit a1f2c22, counted 78, 92 and 77 settled cycles at tt, ss and ff, in 15.8, 14.7 and 23.0 minutes of ngspice. The three runs together are 8.2 us against 8.4 us before, so CI's CPU time does not grow.
