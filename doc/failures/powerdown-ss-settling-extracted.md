# Power-down bench: the drawn core had not settled within the run at ss

## Symptom
With the ring, band legs and bias simulated from their extraction, the powerdown bench at ss gave no figures. Its post stopped with "the period still drifts over the last 20 cycles, so the ring has not settled", and all three rows of the bench then reported an error at ss. At tt the drift was small (0.69%) but still over the post's bound.

## Cause
The drawn core starts more slowly than its schematic. On the extraction with merged fingers and the kit's pre-layout allowance, the first clkout period at ss came about 55 ns after en rose, at 6.1 ns, and the period came within 1% of its settled 2.03 ns only about 100 ns after en (`signoff sim signoff/tapro.toml powerdown --corner ss` on a copy of commit c26b4a4). The bench held en high for 110 ns, which left fewer than 20 settled cycles.

## Fix
en now stays high for 190 ns. On the same extraction the bench then met its rows at tt and ss, with start-up times of 74.3 and 91.9 ns against the row's 1000 ns, at 1.7 CPU minutes a corner. The benches now simulate Magic's extraction with its fingers folded (see the note on the extraction in the benches), where the start-up at ss was 87.17 ns (`signoff sim signoff/tapro.toml powerdown --corner ss` on a copy of commit b526a1f with the folded extraction).
