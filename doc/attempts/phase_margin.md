# Phase margin

The model bench at ss (schematic, commit f3d1f1d) prints margins of 50.2, 51.9 and 52.4 degrees at N = 8, 10 and 12, below the 55 degrees of the specification. tt and ff meet the row with 57.4 and 65.9 degrees at their worst. The margin falls because the crossover rises to 2.9 to 3.1 MHz, where the sampling delay e^(-sT/2) alone costs 10 to 11 degrees. The cause is the near-lock gain of 2.56 times Icp at ss, described in `doc/failures/model-near-lock-gain.md`.

The attempts are those of `doc/attempts/bandwidth.md`. With the bleed doubled the model gives 62.6, 63.6 and 63.9 degrees at ss, and with every Icp at 0.6 times its value it gives 61.2, 62.3 and 62.6 degrees. Neither has been made in the circuit.

With the bleed device halved in the circuit, the model bench gives 61.6, 62.7 and 63.0 degrees at ss, and at least 65.6 degrees at tt and ff (`doc/attempts/bandwidth.md`).
