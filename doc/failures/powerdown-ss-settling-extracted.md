# Power-down bench: the ring has not settled at ss on the drawn oscillator core

## Symptom
With the ring, band legs and bias simulated from their merged extractions, the powerdown bench at ss
gives no figures. Its post stops with "the period still drifts by -0.994% over the last 20 cycles,
so the ring has not settled", and all three rows of the bench then report an error at ss. At tt and
ff the same bench meets its rows, and the settled frequency is 706.2 MHz at tt and 715.3 MHz at ff,
against 604.8 and 601.1 MHz on the schematic in the bench's own results.

The run was signoff's spec and fault checks on a configuration that held only the powerdown bench,
its rows and the fault ring_hold_on_tune, on a copy of commit 3a35a2a after `make extracted`. At ss
clkout was near 610 MHz at 82 ns, 677 MHz at 97 ns and 680 MHz at 112 ns, with en rising at 10 ns
and falling at 120 ns, so the ring was still speeding up when the post took its last 20 periods.
The faulted copy failed at ss in the same way, with a drift of -0.833%.

## Cause
Not established. The band each corner uses was chosen on the schematic for about 600 MHz at
vctrl = 0.6 V, and on the extraction it runs about 100 MHz faster at tt and ff. No run was made to
tell whether the slow approach at ss comes from the bias, the band legs or the ring.

## Fix
None yet. The bench, its rows and the cells are as they were. Until it is fixed, the powerdown rows
and the fault ring_hold_on_tune, whose check needs powerdown_current to pass on the clean tree at
every corner, fail in a sign-off of the drawn core.
