# Control logic

The control logic `tapro_ctrl` is not built yet. It will be synthesisable SystemVerilog on DVDD, clocked by the buffered reference `ref`, and it drives the analog top `tapro_pll` through the ports below. This page holds the rules that the logic must keep when it is written. Each rule comes from a failing case of the design review, whose identifier is given.

## Ports to the analog top

| Signal | Direction from the logic | Meaning |
|---|---|---|
| en | out | powers the bias, bands and ring |
| pump_en | out | enables the charge pump and its current reference |
| b0, b1, b2 | out | band code, binary |
| t0, t1, t2 | out | pump trim code, binary, Icp = I0 x (6 + code) |
| s0, s1 | out | divider modulus, s1 s0 = 00, 01, 10 for N = 8, 10, 12 |
| sel_lo, sel_mid, sel_hi | out | force vctrl to 1/4, 1/2 or 3/4 of AVDD |
| fb | in | divided oscillator, 50 MHz at lock |
| ref | in | buffered reference, the logic's clock |

## Sequence

The sequencer runs OFF, BIAS, BAND, TRIM, RELEASE, ACQUIRE and LOCKED as the plan describes. Two rules are added to it.

- ACQUIRE has a time limit (DR12). When lock has not risen within a fixed number of reference cycles of entering ACQUIRE, the sequencer returns to BAND and searches again. The logic bench gets a case in which the reference changes frequency after the band search.
- The pump enable stays low while a tap forces vctrl. The taps hold vctrl only against the filter, because their source resistance is 8 to 11 kohm and the full pump current would move vctrl by 0.2 V.
- A count starts only once vctrl has settled after a tap change. The filter's C0 charges through R1 and the tap's source resistance with a time constant of about 1.2 us, so vctrl needs about 4 us to come within 6 mV of a new tap. The lock time budget of the plan has no room for two such waits in TRIM, so either the taps get a stiffer divider while forcing or the budget is redone with the model.
- The presets that the loop bench finds stand in for BAND and TRIM until the logic exists. They follow the same rules: the band whose frequency at the mid tap is nearest the target, and a trim code from the count difference between the low and high taps, chosen so that (6 + code) x difference stays near 437 (9.5 units of I0 at a difference of 46, which is Kvco = 360 MHz/V at N = 12).

## Crossings

- The window count for lock crosses on the falling edge of ref, and the watchdog samples the reference toggle on the falling edge of fb (DR4).
- During BAND and TRIM fb is asynchronous to ref, so a binary count must never be sampled while it runs (DR11). The fb counter is stopped through a synchroniser from the ref domain and read only after the stop has taken effect, or the count crosses in Gray code. The logic bench gets a case in which the capture lands on a carry such as 143 to 144.
