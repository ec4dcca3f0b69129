# Model: parameter file read wrongly or not at all under Icarus

## Symptom

With a parameter file, the first version of `tapro_analog` printed a width-mismatch error from vvp on every line, and after a rewrite vvp stopped with a segmentation fault as soon as it met a band-curve entry. Verilator read the same file correctly.

## Cause

Icarus 13 compares a `string` in a `case` statement by bit width, so no name ever matched. A `return` from inside a `for` loop of an automatic function, with `$sformatf` in the loop's condition, crashed vvp.

## Fix

`set_parameter` matches the names with `==` against a string built before the comparison, and sets a flag instead of returning from the loop. The band curves are kept in one flat array, band after band.
