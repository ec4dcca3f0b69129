# Model agreement

The row model_agreement compares the real-number model with the transistor loop on the loop's response to a phase step at N = 12. The figure is the largest gap between the two responses, cycle by cycle from the step, in percent of the step. Since attempt 2 the transistor side is the loop bench's check, the whole loop on transistors from a flat phase with a step of 100 ps either way, and the model runs from the same start through the same steps, each response taken from its own flat phase before the step.

## Attempts

| Attempt | Model | tt | ss | ff |
|---|---|---|---|---|
| 1 | detector and pump from the measured net charge per cycle near lock, bleed Icp/125 | 18.3% | 28.5% | 25.9% |
| 2 | the transistor check from a flat phase with steps of +100 and -100 ps, the model with the ring's measured tuning lag | 6.03% | 6.57% | 16.84% |
| 3 | attempt 2 with the pump's open outputs held off and its measured static current carried by the model as tables against vctrl | 5.33% | 5.11% | 4.57% |

Attempt 1 ran in CI on commit 890a320 (schematic, 2.8 us after the step), and the same gaps within 0.1% came from `signoff sim` at each corner on commit 817fd14 with 2.2 us after the step. Since then CI compares at tt alone, because the loop bench's second measurement of every block for the model takes about 8 CPU minutes a corner and CI reached 216 CPU minutes with it at all three corners.

Attempt 2 ran as `signoff sim signoff/tapro.toml loop --corner C` at tt, ss and ff on commit 803c67e (schematic, the drawn oscillator core from its extraction). It compares at every corner, because the loop bench now measures only what the comparison reads near lock, in 1.83 to 1.93 minutes. The gap is the larger of the two steps' gaps.

| Corner | Tuning lag | Lag step, transistors and model | Lead step, transistors and model | Gap without the lag |
|---|---|---|---|---|
| tt | 3.18 ns | 3.73% | 6.03% | 4.49% and 7.33% |
| ss | 4.33 ns | 6.44% | 6.57% | 7.91% and 7.82% |
| ff | 2.63 ns | 16.15% | 16.84% | not run |

The gaps without the lag come from the same transistor responses and the model with `tuning_tau_s` at zero, run from the parameter file that the bench wrote. The lag takes 0.7 to 1.5 points off the gap at tt and ss.

At ff the transistor phase scatters by about 3 ps from cycle to cycle in the flat cycles (118.7 to 124.4 ps), against about 1 ps at tt, and the responses scatter as much after the step, so a part of the ff gap is that scatter. The transistor loop at ff also corrects the lag step more slowly than the model in cycles 5 to 10 (41.2 against 25.0 ps left at cycle 7), and the lead step faster.

A finer time step does not serve as a quick cure for the scatter. The first of the ff runs that find the check's static lead, rerun with a half and a quarter of the bench's time step (50 steps a period at 600 MHz) and its reference unchanged, drifted by about 30 ps a cycle from the start, because the ring runs about 0.15% faster at the finer steps. Every run of the loop bench shares one time step, so its offset correction and static lead hold within the bench, but a finer step for the check would need its offset, phase and static runs at that step too, about twice their CPU time.

Attempt 3 ran in CI on commit b538775 (a clean clone run by `.ci/run` with an empty HOME), on the drawn oscillator core's extraction, where it read 5.33, 5.11 and 4.57% at tt, ss and ff. The row is met at every corner. A later whole run on commit be4b12a, whose model bench timed out on a busy machine, gave the same three gaps from its loop bench, and the table below is taken from that run's logs.

| Corner | Tuning lag, up and down | Lag step | Lead step |
|---|---|---|---|
| tt | 3.16 and 3.20 ns | 4.76% | 5.33% |
| ss | 4.28 and 4.38 ns | 3.41% | 5.11% |
| ff | 2.62 and 2.63 ns | 4.57% | 2.83% |

At ff the gap fell from 16.8% to 4.6%. Two things changed between the attempts. The open pump no longer leaks into the filter at the ends of the range, and the model reads the pump's measured static current at its own lock voltage in place of a constant bleed. The two changes were not run apart, so we don't know which of them closed the gap at ff.

## The first cycles on a small step

On a 20 ps step at tt from the same flat start (the check's functions run on the tt netlist of commit 803c67e, schematic), the transistor loop and the model with the lag gave these responses, in ps from each flat phase.

| Cycle after the step | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|---|
| lag step, transistors | 19.08 | 19.21 | 17.14 | 15.12 | 12.77 | 10.35 | 8.41 | 6.82 | 3.76 | 1.70 |
| lag step, model | 19.99 | 18.12 | 15.32 | 12.40 | 9.66 | 7.27 | 5.26 | 3.61 | 2.26 | 1.20 |
| lead step, transistors | -21.21 | -18.36 | -14.26 | -11.65 | -10.10 | -7.75 | -3.84 | -2.18 | -1.27 | -0.14 |
| lead step, model | -19.99 | -17.95 | -14.91 | -11.77 | -8.93 | -6.52 | -4.55 | -2.97 | -1.73 | -0.76 |

The gaps are 16.1% on the lag step and 6.2% on the lead step, and 16.5% and 6.8% without the lag. The transistor phase scatters by about 1 ps a cycle at tt, 5% of this step, so the first cycle alone cannot be told apart better than that. The transistor ring lags vctrl by 3.2 ns at tt, measured by a 20 mV step of vctrl on the bias, band legs and ring with the pump off. With that lag the settling run's behavioural oscillator found fb 484.8 ps late at the first reference edge after its 0.5 ns step (the tt run of attempt 2), against 472.7 ps without the lag in CI on commit 56b8c3b and 505 ps on the whole transistor loop (see the last section), so the lag closes about a third of the first-cycle difference there. On the lag side the pump put 0.25 mV more onto vctrl for 20 ps more phase, about 13 uA, and on the lead side 0.33 mV less, about 16.5 uA. The model's table gives 14.6 and 16.8 uA over the same spans about its own park point, so the model corrects the lag step faster.

The model parks at 140.5 ps at tt where the transistor loop parks at 108.4 ps, and at 126 against 86 ps at ss and 157 against 127 ps at ff. The model bench's detector deck drives fb through a copy of the reference buffer with 100 ps edges, where the loop's fb comes from div456's output stage, so the deck's pulses start and end at other phases than the loop's. Each response is taken from its own flat phase, so the row compares the shapes alone, but the two loops work at different points of the detector's curve.

## What differed in attempt 1

At ss the transistor loop takes 109 ps off the 489 ps step in its first cycle and 89 ps in its second, where the model takes 35 and 48 ps. The largest gap, 142 ps, falls in the third and fourth cycles, and the two responses then close to a steady difference of about 43 ps, which is the gap between the static phase errors (76 ps on transistors, 119 ps in the model). At tt the static phase errors are 104 and 136 ps, and at ff 142 and 154 ps.

The model's charge for a wide pulse comes from the detector table, measured with vctrl held through 100 ohm at the lock voltage, so the charge itself is unlikely to be a factor of two short. The early cycles point instead at how fast that charge moves the ring: a 0.5 ns pulse puts about 7 fC on C2, and the transistor ring answers the few millivolts on vctrl through the band legs' V-to-I and the tune node, which the model takes as its static band curve. The lower static phase error on transistors, largest at ss and 125 C, points at a leakage into the filter that the model does not carry. A leak from the pump's assist legs with pump_en low was seen while the taps bench was built, about 1.3 uA at ss. Neither cause has been isolated yet, so the row stays listed.

## Against the settling run, before attempt 2

Since the whole transistor loop outgrew 30 minutes a corner, the loop bench compares the model with the settling run of the two-run pair, whose reference buffer, detector, pump, filter and taps are transistors and whose oscillator follows the parabola fitted to the transistor ring at the corner. At tt (`signoff sim signoff/tapro.toml loop --corner tt` on a copy of commit 0e21d01 with the pair) the gap is 21.65%, against 19.36% for the whole transistor run in CI on commit 1a250b7. The settling run stays within 33 ps of that whole run at every cycle, and the largest part of the difference lies in the first cycle. The behavioural oscillator answers the jump of vctrl through R1 at once, so the first reference edge after the pump starts finds fb 472 ps late, where the whole transistor run and the model find 505 and 501 ps. Its static phase error is 117 ps, against 105 ps on transistors and 138 ps in the model. In CI on commit 56b8c3b the gap read 23.07%, where the band curves, measured with a longer time step in the lower bands, gave trim code 4 in place of 3. This is not an attempt at the row, which stays listed.
