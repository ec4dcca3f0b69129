# Pump: charge sharing set the gain near lock

## Symptom

The pfd bench measured far more charge per picosecond of phase error than the pump current gives. With the first switch sizes, at tt and trim code 3, the pump current was 12.9 µA, yet the bench printed pd_gain_near_ua = 130 (over ±10 ps about the zero crossing) and pd_gain_far_ua = 229 (over ±200 ps). The frequency detector's sign seemed to be set by the same extra charge.

## Cause

The first pump had its switches between the current-source legs and vctrl. While a switch was open, the node between the legs and the switch ran to the rail, and when the switch closed this node emptied into vctrl at the switch's own saturation current. A conventional detector fires both switches near lock, so the two dumps largely cancel. The reset-free detector fires only one, so each dump added to the net charge.

A pump driven by ideal pulses of known width (vctrl held at 0.6 V, tt, code 3) showed how the extra charge grew with the pulse width. An ideal pump would give 0.13 fC at 10 ps and 2.6 fC at 200 ps.

| Up pulse width | 10 ps | 20 ps | 50 ps | 100 ps | 200 ps |
|---|---|---|---|---|---|
| First sizes (switches 2 µm and 1 µm) | 1.74 fC | 5.1 fC | 14.5 fC | 28.8 fC | 49.9 fC |
| Legs at half width | 1.66 fC | 4.8 fC | 12.4 fC | 20.6 fC | 29.1 fC |
| Switches at half width | 0.88 fC | 2.6 fC | 7.6 fC | 15.6 fC | 30.1 fC |

Halving the switches cut the extra charge by half but could not cure it, because the node behind each switch still swung by hundreds of millivolts against vctrl.

## Fix

tapro_cp is now a switched-source pump. Each side has one output device with its drain on vctrl and a small switch in its source, driven straight from the detector. Its current can never exceed what the output device carries at its gate line. While the switch is open a clamp holds the source node at the device's own gate line, so the device is off and nothing behind it can empty into vctrl. The trim scales a static reference branch, (6 + code) × I0, and no trim leg switches at the reference rate. The reference branch runs whenever en is high, and pump_en gates only the switches and the DN bleed of Icp/250. Assist legs of four output units drive the filter's zero node for whole reference cycles. A replica of both outputs and a trim amplifier keep the up current equal to the dn current over the whole vctrl range (`cp-match-headroom.md`).

## Results

The figures below come from the pump and pfd benches on the schematic at commit f676b6a, Icp and the slopes at trim code 3.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Icp, codes 0 to 7 | 8.6 to 18.7 µA (plan) | 8.83 to 18.81 µA | 7.48 to 15.86 µA | 10.51 to 22.39 µA |
| UP slope over 20 to 400 ps, over Icp | 0.9 to 1.1 | 1.042 | 1.095 | 0.995 |
| DN slope over 20 to 400 ps, over Icp | 0.9 to 1.1 | 0.954 | 0.943 | 0.922 |
| UP Q0 | ±0.3 fC | -0.12 fC | -0.25 fC | -0.01 fC |
| DN Q0, extra charge taken | measured | -0.45 fC | -0.55 fC | -0.24 fC |
| UP/DN mismatch, vctrl 0.25 to 0.95 V, AVDD 1.14 V | 5% | 2.0% | 4.1% | 2.1% |
| pump_en to the first settled pulse | 21 ns | 19.55 ns | 19.56 ns | 19.54 ns |
| Icp over the bleed | 250 (plan) | 248 | 268 | 234 |
| assist legs, up and dn | about 4 × Icp (plan) | 42.4 and 47.5 µA | 35.8 and 40.3 µA | 51.2 and 55.9 µA |
| pfd gain_ratio | at least 0.5 | 1.43 | 1.82 | 1.36 |
| pfd offset_ps | at most 200 ps | 33.5 ps | 22.4 ps | 43.3 ps |
| net charge per ps near lock (pd_gain_near_ua) | | 22.7 µA | 26.7 µA | 24.6 µA |
| the same over Icp | | 1.73 | 2.40 | 1.57 |
| net charge per ps over ±200 ps (pd_gain_far_ua), over Icp | | 1.21 | 1.32 | 1.15 |

The Icp range at ss and ff follows the kit's rppd corners, since I0 is AVDD/4 across Rref. The pfd figures are those of the nominal run. Over the ten mismatch samples at tt the offset ranged from 28.3 to 37.7 ps and the near-lock gain from 19.8 to 27.0 µA.

## Status

The dumps are gone, and the gain near lock fell from 6 to 8 times Icp to 1.6 to 2.4 times. It is not yet Icp, for two reasons that the pump bench shows. The detector's UP pulse is about 45 ps wider than the phase error at tt, and wider still at ss, and between 10 and 20 ps of phase it widens by about 1.3 ps per ps. The pump's charge also rises faster than Icp for pulses under about 100 ps, because a short pulse from the detector barely reaches the low rail and the source node is still charging when it ends.

The loop settles where each cycle's UP charge returns the bleed's charge, Icp/250 over 20 ns. The pump bench drives the pump from the detector at known phases, so its UP charges in the runs above give the slope there directly.

| Corner | Bleed charge a cycle | Phase where UP returns it | Charge per ps there, over Icp | Over 100 to 400 ps, over Icp |
|---|---|---|---|---|
| tt | 1.06 fC | about 31 ps | 1.93 (20 to 40 ps) | 0.98 |
| ss | 0.83 fC | about 20 ps | 2.59 (10 to 20 ps) | 0.98 |
| ff | 1.34 fC | about 49 ps | 1.42 (40 to 70 ps) | 0.93 |

These agree with the pfd bench's own slope at its zero crossing (1.73, 2.40 and 1.57). A larger bleed would move the operating point onto the linear part. In a trial on a scratch copy with the bleed doubled (pfd bench at tt, nominal run only), the zero crossing moved to 79 ps and pd_gain_near_ua read 9.4 µA, with gain_ratio 0.595. The pfd bench's charge against phase scatters by about 0.1 fC from one cycle to the next, so a slope over ±10 ps is uncertain by several µA, and this trial is only a pointer. Faster edges on up from tapro_pfd would also help, and have not been tried. The bleed stays at the plan's Icp/250 until the model's bandwidth rows show what the steeper part costs.
