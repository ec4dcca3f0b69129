# Bandwidth

The model bench on the schematic (commit f3d1f1d for ss and ff, c6efc1b for tt, whose figures are the same) misses the bandwidth row at tt and ss once the detector and pump follow their measured charge near lock. The cause is in `doc/failures/model-near-lock-gain.md`. No circuit has been changed. Each attempt below is a run of the model alone, Icarus only, from the parameter file that the model bench wrote at that corner with one figure scaled. The detector table was kept as measured, which assumes that the pump's pulses do not depend on the bleed and, for the Icp trial, that the table scales with Icp. Neither has been checked on transistors.

## Attempts

| Change | Corner | Bandwidth, N = 8, 10, 12 | Margin with e^(-sT/2) | Lock time |
|---|---|---|---|---|
| none, as measured | tt | 3.95, 4.08, 4.23 MHz | 58.7, 58.1, 57.4 deg | 15.5, 15.4, 15.4 us |
| none, as measured | ss | 5.06, 4.78, 4.67 MHz | 50.2, 51.9, 52.4 deg | 17.4, 16.5, 17.2 us |
| none, as measured | ff | 2.15, 2.35, 2.32 MHz | 66.4, 65.9, 66.0 deg | 17.5, 15.4, 16.6 us |
| every Icp and the table x 0.6 | tt | 2.19, 2.26, 2.36 MHz | 65.9, 65.6, 65.3 deg | 18.1, 17.2, 16.7 us |
| every Icp and the table x 0.6 | ss | 2.98, 2.78, 2.71 MHz | 61.2, 62.3, 62.6 deg | 18.3, 17.4, 17.4 us |
| bleed x 2 | tt | 2.06, 2.13, 2.21 MHz | 66.4, 66.1, 65.8 deg | 15.5, 15.4, 15.4 us |
| bleed x 2 | ss | 2.73, 2.54, 2.48 MHz | 62.6, 63.6, 63.9 deg | 17.4, 16.5, 17.2 us |
| bleed x 2 | ff | 1.57, 1.71, 1.69 MHz | 66.9, 66.9, 66.9 deg | 17.5, 15.4, 16.6 us |

A pump current of 0.6 times the present one would need Rref about 1.7 times longer, since the trim cannot reach below six units of I0. It brings tt back, but leaves ss at 2.98 MHz at N = 8, and the assist legs, which scale with I0, slow the lock by up to 2.6 us.

Doubling the bleed to Icp/125 moves the operating point from 34 to about 100 ps at tt, where the charge per unit phase is close to Icp. Every corner then lies within 1.2 to 3 MHz with at least 62.6 degrees, and the lock time does not change, because the sequence before ACQUIRE sets it. The costs are a static phase error near 100 ps at tt and about 127 ps at ff in the model, against 200 ps allowed, and a reference spur about 6 dB higher than the loop bench's -65.7 to -72.1 dBc. This is the change we propose for tapro_cp. Moving the trim table's centre down instead would need about half the present Icp x Kvco, which puts nearly every case at code 0, six units of I0, so the trim would no longer follow Kvco.

## The change made

The bleed device in tapro_cp was halved in length (commit 817fd14), and the model bench then measured the new bleed and the detector table together on commit 3276e6c (schematic, Icarus and Verilator agreeing).

| Corner | Bandwidth, N = 8, 10, 12 | Margin with e^(-sT/2) | Lock time |
|---|---|---|---|
| tt | 2.11, 2.18, 2.27 MHz | 66.2, 65.9, 65.6 deg | 15.5, 15.4, 15.4 us |
| ss | 2.93, 2.73, 2.65 MHz | 61.6, 62.7, 63.0 deg | 17.4, 16.5, 17.2 us |
| ff | 1.64, 1.77, 1.76 MHz | 66.9, 66.9, 66.9 deg | 17.5, 15.4, 16.6 us |

The row is met at every corner, with the least margin at ss and N = 8, 2.4% under the 3 MHz limit.
