# Control logic

`tapro_ctrl` is the digital half of Tapro. It is synthesisable SystemVerilog on DVDD, clocked by the buffered reference `refclk`, and it drives the analog top `tapro_pll` through the band, trim, modulus and tap selects, the enables and the assist legs. It brings the loop up from enable, calibrates the band and the pump current from counts of the divided oscillator `fb`, reports lock, and restarts the sequence when the reference or the lock is lost.

| Module | File | Function |
|---|---|---|
| tapro_ctrl | rtl/tapro_ctrl.sv | sequencer, calibration arithmetic, lock detector, registers |
| tapro_fb_counter | rtl/tapro_fb_counter.sv | fb count in Gray code and its crossing into the reference domain |
| tapro_watchdog | rtl/tapro_watchdog.sv | reference watchdog clocked by fb |
| tapro_divider | rtl/tapro_divider.sv | sequential divider for the assist drive |
| tapro_sample_delay | rtl/tapro_sample_delay.sv | seven kit delay cells that time the phase sample |
| sg13g2_dlygate4sd3_1 | rtl/sim/sg13g2_dlygate4sd3_1.sv | simulation view of the kit's delay cell, for simulation only |

A simulation reads every file in `rtl/` and `rtl/sim/`. Synthesis reads `rtl/` alone and takes the delay cell from the kit's library.

## Sequence

The sequencer steps through the states below. Each state drives the analog as listed, and the cycle counts are reference cycles of 20 ns.

| Code | State | vctrl held by | en, pump_en, assist | Length | Next |
|---|---|---|---|---|---|
| 0 | OFF | nothing | all low | while enable is low | BIAS |
| 1 | BIAS | mid tap | en | 50 | BAND, or TRIM with band_override |
| 2 | BAND | mid tap | en | about 4 counts of 32 plus gaps | TRIM |
| 3 | TRIM | low tap, then high tap | en | two settles of 50 and two counts of 128 | ASSIST |
| 4 | ASSIST | C0 alone | en, assist legs | feed-forward and counts of 64 | ACQUIRE |
| 5 | ACQUIRE | pump | en, pump_en | until four good windows, 512 at most | LOCKED, or BAND |
| 6 | LOCKED | pump | en, pump_en, lock | while every window is good | BAND |
| 7 | RETRY | mid tap | en | 1024 | BAND |

Only enable and rst_n lead to OFF. Every other restart goes to BAND, which first lets the mid tap settle for 50 cycles unless it comes straight from BIAS.

The tap selects, the pump enable and the assist drives are registered outputs. A tap turns on only in the cycle after the other taps, the pump and the assist legs are off, so no two of them ever drive vctrl together, and the assist legs switch on reference edges for whole cycles.

### Band search

With the mid tap holding vctrl, a binary search over the three band bits counts fb for 32 cycles at each trial code. A bit stays set when the count is 32 or less, so the search ends on the fastest band that is not fast. Its last rejected trial is always the next band up, so both neighbours have been counted by then, and the neighbour check picks whichever count lies nearer 32. Only when no band was slow enough is band 0 counted once more. Two cycles separate a band change from the next count, so the band current has settled.

Two results mean that no band can reach the target. Band 7 counting 26 or less would need more than 0.95 V, and band 0 counting 41 or more would need less than 0.25 V, at Kvco/f = 0.6 /V. Either one is a calibration failure.

### Trim

The low and then the high tap hold vctrl, each for a 50-cycle settle and a 128-cycle count. The count difference Δc is stored in KVCO, and the trim code comes from the first loop's rule in `tapro/presets.py`, code = round(9.5 × 46.08 / Δc) − 6, clamped to 0 to 7. That rule keeps (6 + code) × Δc near 437.8, which is Icp × Kvco / N at its centre for N = 12.

| Δc | 35 or less | 36 to 38 | 39 to 41 | 42 to 46 | 47 to 51 | 52 to 58 | 59 to 67 | 68 or more |
|---|---|---|---|---|---|---|---|---|
| code | 7 | 6 | 5 | 4 | 3 | 2 | 1 | 0 |

We use the same table at N = 8 and 10. Scaling the rule for another N so that Icp × Kvco / N stays at its centre gives a factor of one, because Δc already counts fb, which is the ring divided by N. A ring twice as fast at half the N gives the same Δc, and Kvco/N = 2π × Δc × 50 MHz / (128 × 0.6 V) whatever N is. `tests/test_trim_table.py` reads the table from the RTL and compares it with the preset rule at every Δc.

Δc of zero or less is a calibration failure. With trim_override set, TRIM still makes both counts and KVCO still reads Δc, because ASSIST needs them, and only the choice of code is skipped.

### Assist

The high tap leaves vctrl at 0.9 V on C0 when it lets go. ASSIST drives the assist legs, about 4 × Icp into C0, for whole reference cycles with the pump still off. Each cycle moves the 128-cycle count by about (6 + trim) × Δc / 213, which follows from 4 × Icp for 20 ns into C0 + C2 = 40.6 pF against the taps' 0.6 V span. With the table's trim that is about 2 counts of 128, or 1.6% of the frequency.

The feed-forward drives (128 − high count) × 213 / ((6 + trim) × Δc) cycles, rounded, towards the target. Here trim is the code in use, so under trim_override the expected step per cycle is scaled by (6 + forced) / (6 + table) against the table's code, and a larger forced current gives fewer cycles. The feed-forward may not take vctrl beyond 0.25 to 0.95 V, which is +1/12 to −13/12 of Δc counted from the high tap. A feed-forward that would need more is at a bound, and calibration fails.

A 64-cycle count follows each drive. When it lies within one of 64, ASSIST hands over to ACQUIRE. Otherwise the next drive is the remaining error divided by the step that the last drive actually produced, provided that step went the right way by at least two counts of 64, and by the nominal step if not. Drives are limited to 63 cycles. After eight counts that miss, calibration fails. In the bench at typical values the feed-forward alone lands within one count at N = 8, 10 and 12, and with the assist legs at half their current one correction brings it in.

### Acquire and lock

ACQUIRE turns the pump on behind the phase detector. From then on the fb count is checked in back-to-back windows of 32 cycles. A window is good when it counts exactly 32 fb edges and fb was high 2.5 ns after every reference edge in it. Four good windows in a row raise lock. In LOCKED a single bad window drops lock and restarts at BAND. If lock has not risen 512 cycles after ACQUIRE began, the sequencer returns to BAND, so a reference that moved after the band search is searched again.

### Calibration failure and retry

Calibration fails when band 7 is still slow, band 0 is still fast, Δc is not positive, or ASSIST gives up. The sequencer then sets cal_error, keeps lock low, waits 1024 cycles in RETRY with the mid tap on, and starts again at BAND. cal_error and ref_lost stay set until lock next rises.

### Overrides and writes

band_override skips the band search and uses the BAND register's value. trim_override replaces the table's code with the TRIM register's value, as described above. Any write to CTRL restarts the sequence at BAND once BIAS is over, so a new N is always searched and trimmed afresh. nsel takes the new value at once, and div456 takes the new modulus at its next terminal count.

## Clock domains and crossings

Every flop has one clock, and the logic has five.

| Clock | Flops |
|---|---|
| rising refclk | sequencer, registers, read port, reference ticks, the second stage of every crossing into the reference domain |
| falling refclk | the Gray sample of the fb count |
| rising fb | the fb counter |
| falling fb | the watchdog |
| refclk after the delay chain | the phase sample |

| Signal | From | To | Structure |
|---|---|---|---|
| fb count, 10 bits | rising fb | reference | Gray register, sampled on falling refclk, held on rising refclk |
| reference ticks, 3 bits | rising refclk | falling fb | Gray register, sampled by the watchdog |
| lock state | rising refclk | falling fb | two flops |
| lost | falling fb | rising refclk | two flops, then a registered acknowledge back through two flops |
| phase sample | delayed refclk | rising refclk | one flop, sampled 17.5 ns later |
| enable | pin | rising refclk | two flops, cleared at once by enable low |

Static timing must treat each of these paths as asynchronous, and the Gray buses need their bits kept within one fb period of skew of each other.

### fb count (DR11 and DR4)

fb is asynchronous to the reference until lock, so a binary count must never be sampled while it runs. The counter counts every rising fb edge and keeps a registered Gray copy, in which one bit changes at a time. The reference domain samples the Gray copy on the falling refclk edge, holds it for half a cycle on the rising edge, and converts it to binary. A sample that lands on an fb edge reads the old or the new count, never a mixture, so a count caught on a carry (143 to 144) reads 143 or 144 and not 128. A window's count is the difference of two samples exactly its length apart, and the counter runs free, so windows can follow each other without a gap.

The sample is taken on the falling edge because at lock the rising edges of fb and the reference coincide. The falling edge lies half a period from every fb edge there, so every lock window counts exactly 32.

### Watchdog (DR3 and DR8)

The watchdog runs on the falling fb edge, so it keeps running when the reference stops. It samples a 3-bit Gray count of reference edges rather than a single toggle, because fb runs below half the reference in some bands during the search and a toggle would alias two reference edges into none. It counts the fb cycles in which the sample did not move. Two such cycles while locked, or eight in the other states, where fb may run at up to 3.3 times the reference, set lost.

The sample feeds the counter on the same edge, with no second flop, because a second flop would delay the loss by a whole fb cycle. Only one tick bit moves at a time, so a reference edge that lands on the sampling edge can only reset the counter or advance it by one. At lock the sampling edge lies half a period from the reference edge.

lost clears lock, pump_en and both assist drives at once through gates on the outputs, with no reference clock needed. vctrl then holds on C0. en stays high, so the ring keeps fb running and the watchdog sees the reference return. When the reference clocks again, the sequencer sees lost, goes to BAND and waits there with its outputs cleared, and sends an acknowledge back. The watchdog clears lost on the acknowledge once reference edges arrive again, and the sequencer then settles the mid tap and searches. Enable low also clears en, pump_en, the assist drives, lock and the taps at once, because it clears the enable synchroniser asynchronously.

### Phase sample

Lock also needs fb high 2.5 ns after each reference edge, which places the fb edge within a quarter period of the reference edge. The delayed clock comes from a chain of seven `sg13g2_dlygate4sd3_1` cells in `tapro_sample_delay`. They are instantiated by name with keep and dont_touch attributes, so synthesis cannot remove them, and the flow must keep them as well. From the kit's Liberty tables, at about 30 ps input slew and a few femtofarads of load, a cell takes about 0.36 ns at typical, 0.25 ns at fast and 0.57 ns at slow, so the chain gives about 2.5, 1.7 and 4.0 ns. Any of these serves, because fb at lock is high for 10 ns after the reference edge. The kit's own Verilog view of the cell has no delay, so simulation uses `rtl/sim/sg13g2_dlygate4sd3_1.sv`, which gives each edge the typical 0.36 ns.

## Registers

The register port is synchronous to the rising refclk edge. A write takes effect on the edge where reg_write is high, and reg_rdata is registered, so it shows the addressed register one edge after reg_addr is set.

| Address | Register | Bits | Access | Reset |
|---|---|---|---|---|
| 0 | CTRL | nsel [1:0] (0 for N = 8, 1 for 10, 2 for 12, a write of 3 is stored as 2), band_override 2, trim_override 3 | read and write | nsel 2, overrides off |
| 1 | BAND | override value [2:0] on write, band in use on read | read and write | 0 |
| 2 | TRIM | override value [2:0] on write, trim in use on read | read and write | 0 |
| 3 | STATUS | lock 0, cal_error 1, ref_lost 2, state [6:4] | read only | 0 |
| 4 | KVCO | Δc, 0 when not positive, 255 at most | read only | 0 |

Addresses 5 to 7 read 0. Kvco itself is 2π × KVCO × N × 50 MHz / (128 × 0.6 V).

## Ports

| Port | Direction | Description |
|---|---|---|
| refclk | in | buffered reference, the logic's clock |
| rst_n | in | asynchronous reset of every flop, active low |
| enable | in | starts the sequence, low leads to OFF |
| fb | in | divided oscillator |
| reg_addr[2:0], reg_wdata[7:0], reg_write | in | register port |
| reg_rdata[7:0] | out | registered read data |
| lock | out | high only while lock holds |
| en | out | bias, bands and ring |
| pump_en | out | pump switches and bleed |
| assist_up, assist_dn | out | assist legs into C0, for whole reference cycles |
| band[2:0] | out | band code b2 b1 b0 |
| trim[2:0] | out | pump trim t2 t1 t0, Icp = I0 × (6 + trim) |
| nsel[1:0] | out | divider modulus s1 s0 |
| sel_lo, sel_mid, sel_hi | out | taps at 1/4, 1/2 and 3/4 of AVDD onto vctrl and C0 |

## Verification

`python3 benches/logic.py` runs the reset test under Icarus and the self-checking bench under Icarus and Verilator, and prints `failures` (row logic_bench) and `unknown_outputs` (row logic_reset). Sign-off runs it once as the bench `logic`, and `signoff sim signoff/tapro.toml logic --corner tt` runs it while designing. The command stops with an error when a tool is missing, a tool fails, or a log lacks a case, a summary or a count, and `tests/test_logic.py` holds its log reader to that.

The reset test holds every input unknown, refclk and fb included, then asserts rst_n with the other inputs still unknown, and watches every output bit from then on while the sequence runs, every register is read, enable toggles and reset comes again.

The bench closes the loop around the real-number model `tapro_analog` with its built-in typical values. It stops the reference by holding refin low, changes its period, and sets the model's frequency_scale, tuning_scale and assist_scale. A multiplexer lets a case drive fb itself. Every case starts from a reset, and throughout every case the bench checks that no two of the taps, the pump and the assist legs drive vctrl together, that assist drives start on reference edges, that ACQUIRE never outlasts 512 cycles and that the model reports no violation.

| Case | What it shows | Finding |
|---|---|---|
| lock_n8, lock_n10, lock_n12 | lock within 20 µs, N × 100 output edges in 100 cycles, lock held, STATUS, KVCO and the trim rule | |
| cal_band7_slow | every band at half speed ends in cal_error from BAND and a retry 1024 cycles later | |
| cal_band0_fast | every band at twice the speed ends likewise | |
| cal_difference_not_positive | a ring that tunes the wrong way ends in cal_error from TRIM and a retry | |
| cal_assist_runs_out | assist legs with no current end in cal_error from ASSIST and a retry | DR17 |
| reference_stop_locked, reference_stop_band, reference_stop_trim | the reference stops for 2 µs while en stays high and the pump, assist and lock stay low, and the sequencer returns to BAND and relocks without a reset | DR3 |
| lock_drop_time | lock falls within three fb cycles of the last reference edge | DR8 |
| fb_within_50ps | fb driven by the bench within ±50 ps of the reference for 10,000 cycles, and lock never drops | DR4 |
| count_on_carry | the high tap's window ends with its 144th fb edge on the sampling edge, and KVCO and the trim follow the count read | DR11 |
| reference_frequency_change | the reference moves from 50 to 57.5 MHz in ACQUIRE, and the loop locks at 12 × 57.5 MHz | DR12 |
| acquire_timeout | fb held 6% slow in ACQUIRE sends the sequencer to BAND after 512 cycles, and it relocks once fb is back | DR12, DR17 |
| band0_fast_n8 | band 0 17.5% fast at N = 8 locks within 20 µs in band 0 | DR17 |
| assist_correction | assist legs at half their current, so a correction follows the feed-forward | DR17 |
| trim_override_0 to trim_override_7 | lock with each forced code, which TRIM reads back | DR18 |
| band_override | lock with band 3 forced | |
| n_written_while_locked | a write of N = 8 while locked at N = 12 restarts at BAND and relocks at N = 8 | |
| enable_toggle_off, enable_toggle_bias and so on to enable_toggle_retry | enable low in each state clears the outputs at once and leads to OFF, and enable high starts BIAS again | |

The figures below come from one run of the bench `logic` at tt (`signoff sim signoff/tapro.toml logic --corner tt`) on commit 97d26f8, with the logic's RTL around the real-number model at its built-in typical values. Those values are measured at tt on the schematic, with the pump and taps at their design values. The run took 0.74 CPU minutes, and both simulators printed the same lines.

| Figure | Icarus | Verilator |
|---|---|---|
| failures (row logic_bench, at most 0) | 1 | 1 |
| unknown_outputs (row logic_reset, at most 0) | 0 | not run |
| lock time at N = 8, 10 and 12 | 16.17, 14.73, 14.81 µs | the same |
| lock time in band0_fast_n8 | 15.73 µs | the same |
| lock time with trim_override at codes 0 to 7 | 16.23, 20.01, 14.85, 15.45, 14.79, 14.77, 14.75, 14.75 µs | the same |
| lock falling after the last reference edge | 53.41 ns, 2.67 fb cycles | the same |
| ACQUIRE timeouts before lock in reference_frequency_change | 1 | 1 |
| cycles from ACQUIRE to BAND in acquire_timeout | 512 | 512 |

The one failed check is trim_override_1, which locked after 20.01 µs against the bench's 20 µs. The model's fb is high for 0.666 of its period at N = 12, as the present div456 measures, and with that duty the detector pulls the phase in slowly, as the failure note "Slow pull-in after ASSIST with fb at two thirds duty" describes. With the model's fb duty set to 0.5 at N = 10 and 12 through its parameter file, as the planned divider gives, the eight override cases locked in 14.75 to 15.59 µs. That run is a check of the cause, and the row stands on the run above.

Two cases show less than their names suggest. In a zero-delay simulation a binary counter sampled on its own edge would also read cleanly, so count_on_carry shows the window bookkeeping and the trim at a carry, and the Gray crossing itself is read in the RTL. Whether reference_frequency_change passes through a timeout depends on the model's detector (with fb at 50% duty at every N it pulled the 15% step in without one), so acquire_timeout holds fb off frequency to show the timeout itself.

## Fault

`tests/faults/watchdog_limits_swapped.patch` swaps the watchdog's two limits. On a scratch copy with the patch applied, the bench failed 9 checks under each simulator, in lock_drop_time (lock fell 8.51 fb cycles after the last reference edge), reference_stop_locked and cal_band0_fast, where fb at 1.4 times the reference tripped the short limit during the band search.
