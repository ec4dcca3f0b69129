# Model bench: unknown logic inputs after reset

## Symptom

The first run of `tapro_model_bench` under Icarus reported an unknown logic input at the first reference edge, and band codes with unknown bits during the band search.

## Cause

The bench declared `rst_n` with the initialiser `1'b0`. An initialiser gives no event, so the asynchronous resets of `tapro_ctrl` never acted, and the fb counter kept its unknown start value.

## Fix

The bench assigns `rst_n = 1'b0` at time zero in its initial block, which is an edge from unknown to low. The model's check on unknown inputs stays as it is, because it found the fault.
