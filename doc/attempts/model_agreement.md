# Model agreement

The row model_agreement compares the loop bench's transistor loop with the real-number model on the same 0.5 ns phase step at N = 12. The loop bench measures every leaf at the corner as the model bench does, writes the model's parameters, and runs `tapro_analog` with the same band and trim from its own lock voltage. The figure is the largest gap between the two responses, cycle by cycle from the step, in percent of the step.

## Attempts

| Attempt | Model | tt | ss | ff |
|---|---|---|---|---|
| 1 | detector and pump from the measured net charge per cycle near lock, bleed Icp/125 | 18.3% | 28.5% | 25.9% |

Attempt 1 ran in CI on commit 890a320 (schematic, 2.8 us after the step), and the same gaps within 0.1% came from `signoff sim` at each corner on commit 817fd14 with 2.2 us after the step. Since then CI compares at tt alone, because the loop bench's second measurement of every block for the model takes about 8 CPU minutes a corner and CI reached 216 CPU minutes with it at all three corners.

## What differs

At ss the transistor loop takes 109 ps off the 489 ps step in its first cycle and 89 ps in its second, where the model takes 35 and 48 ps. The largest gap, 142 ps, falls in the third and fourth cycles, and the two responses then close to a steady difference of about 43 ps, which is the gap between the static phase errors (76 ps on transistors, 119 ps in the model). At tt the static phase errors are 104 and 136 ps, and at ff 142 and 154 ps.

The model's charge for a wide pulse comes from the detector table, measured with vctrl held through 100 ohm at the lock voltage, so the charge itself is unlikely to be a factor of two short. The early cycles point instead at how fast that charge moves the ring: a 0.5 ns pulse puts about 7 fC on C2, and the transistor ring answers the few millivolts on vctrl through the band legs' V-to-I and the tune node, which the model takes as its static band curve. The lower static phase error on transistors, largest at ss and 125 C, points at a leakage into the filter that the model does not carry. A leak from the pump's assist legs with pump_en low was seen while the taps bench was built, about 1.3 uA at ss. Neither cause has been isolated yet, so the row stays listed.

## Against the settling run

Since the whole transistor loop outgrew 30 minutes a corner, the loop bench compares the model with the settling run of the two-run pair, whose reference buffer, detector, pump, filter and taps are transistors and whose oscillator follows the parabola fitted to the transistor ring at the corner. At tt (`signoff sim signoff/tapro.toml loop --corner tt` on a copy of commit 0e21d01 with the pair) the gap is 21.65%, against 19.36% for the whole transistor run in CI on commit 1a250b7. The settling run stays within 33 ps of that whole run at every cycle, and the largest part of the difference lies in the first cycle. The behavioural oscillator answers the jump of vctrl through R1 at once, so the first reference edge after the pump starts finds fb 472 ps late, where the whole transistor run and the model find 505 and 501 ps. Its static phase error is 117 ps, against 105 ps on transistors and 138 ps in the model. In CI on commit 56b8c3b the gap read 23.07%, where the band curves, measured with a longer time step in the lower bands, gave trim code 4 in place of 3. This is not an attempt at the row, which stays listed.
