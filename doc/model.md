# Real-number model

`model/tapro_analog.sv` stands for `tapro_pll` with its output load, in real numbers and events. `model/tapro_model.sv` joins it to the control logic `tapro_ctrl` as the chip team's stand-in for the whole IP. Both run under Icarus (`iverilog -g2012`) and Verilator (`--binary --timing`), and every file starts with `` `timescale 1ns / 1fs ``, because the model moves edges by femtoseconds.

## How the model works

Each block follows the transfer that the model bench measures on its transistors at the corner.

| Block | Model |
|---|---|
| tapro_refbuf | refclk follows refin by its own rising and falling delays |
| tapro_pfd | UP is set at a reference edge only while fb is low and released once fb is high. DN is set at an fb edge only while the reference is low and released once the reference is high. Each rule acts on copies of ref and fb delayed by its measured set or clear delay |
| tapro_pfd with tapro_cp near lock | a cycle whose fb edge lies within the detector table's phases of its reference edge moves the table's charge, interpolated at that phase and scaled from trim code 3 by Icp(trim), as the first of its pulses ends |
| tapro_cp | any other pulse of width w moves slope x Icp(trim) x w + Q0 of its side onto vctrl as it ends, and nothing below the narrowest pulse. The DN bleed, bleed ratio x Icp, flows while pump_en is high. The assist legs, assist ratio x Icp, drive the zero node for as long as assist_up or assist_dn is high |
| tapro_lf | R1 in series with C0, C2 across, solved exactly between events: the total charge grows with the summed current, and vctrl minus zero relaxes with R1 C0 C2 / (C0 + C2) |
| tapro_taps | while a tap is selected, vctrl and zero relax towards its measured voltage with their own measured time constants |
| bias, bands, ring | each band's frequency is interpolated in its curve, measured at 0, 1/4, 3/8, 1/2, 5/8, 3/4 and 1 of AVDD, at vctrl seen through a first-order lag of `tuning_tau_s`. The ring starts its measured delay after en and stops low when en falls |
| buffer, div2, div456 | clkout follows the ring by the buffer's delay. fb rises at the terminal count, where a new N is taken, and falls after its measured share of the period |

A bench may read `vctrl`, `zero` and `frequency_hz`, and may write `frequency_scale`, `tuning_scale` and `assist_scale` at any time, all 1.0 by default. `tuning_scale` scales each band's departure from its frequency at AVDD/2, so 0 leaves the ring untuned.

The detector and pump are modelled by their measured net charge near lock, not by Icp times the pulse width. Near lock the reset-free detector's UP pulse is about 45 ps wider than the phase error, and a pulse under about 100 ps delivers charge faster than Icp, so with the plan's bleed of Icp/250 the charge per picosecond where the loop parked was 1.2 to 2.6 times Icp. With the bleed at Icp/125 the loop parks near 93 ps at tt, where it is 1.13 times Icp. Between about -45 and 0 ps both switches close in one cycle and nearly cancel, which leaves a dead band there. The table holds the pump's charge per reference cycle with the bleed's share added back, since the model runs the bleed as a steady current of its own, and the loop settles where the table's charge equals the bleed's charge over one period.

The parameters are read at time zero from `+tapro_params=PATH`, one `name value` a line in SI units, as `benches/model.py` writes them. A file may leave out `tuning_tau_s`, the lag from vctrl to the ring's frequency, which only the loop bench measures so far. Its typical value is zero, which leaves the lag out, so the model bench's figures do not change with it. Without the plusarg the model uses the typical values in its declarations, every one but the lag from the model bench at tt on the schematic (the run named in the results below). `+tapro_vctrl=V` presets vctrl and C0.

## Checks

The model counts each of these as a violation and reports it with `$error`.

| Check | Where |
|---|---|
| vctrl outside 0 to AVDD | tapro_analog, after every update |
| an unknown on a logic input after time zero | tapro_analog |
| nsel = 3 | tapro_analog |
| two taps selected at once | tapro_analog |
| lock high while fb stands more than a quarter reference period from refclk | tapro_model |

## Benches

| Bench | Use |
|---|---|
| `model/tapro_forced_bench.sv` | tapro_analog with band, trim and N held and no sequencer, the reference from `+first_ns`, the pump from `+pump_ns` |
| `model/tapro_model_bench.sv` | tapro_model from reset: N is written, enable rises, and the reference may carry tones after a clean lead |
| `model/tapro_reference.sv` | the reference source of both, with sinusoidal phase modulation read as segments from a file |

`tapro/model_runs.py` builds and runs them under either simulator. The model bench of sign-off, `benches/model.py`, measures every leaf at the corner in six ngspice runs, two at a time, writes `model_parameters.txt` in its run folder, and runs `tapro_model` at N = 8, 10 and 12 under Icarus and Verilator. Four more ngspice runs then feed the jitter estimate (see Jitter below). The two simulators must agree within 1% in bandwidth, crossover and lock time, within 0.5 degrees in margin, and exactly in the chosen band and trim, or the bench fails.

| Run | What it measures |
|---|---|
| oscillator, two runs | tapro_bias, tapro_bands and tapro_ring from their extraction, and tapro_buffer with div2 as load, every band stepped through the seven vctrl points, the ring's start after en and the buffer's delay |
| detector | tapro_refbuf on the reference and a copy on fb driving tapro_pfd and tapro_cp at trim 3, pump_en high so the bleed runs, vctrl and zero held at the lock voltage. fb steps from 400 ps early to 500 ps late, 5 ps apart from -20 to +50 ps, and each phase is held for two cycles |
| timing | tapro_refbuf's delays, and fb's delays and duty from ph4 through the buffer, div2 and div456 at N = 8, 10 and 12 |
| static | Icp at each code, the bleed and the assist legs from held pump copies |
| filter | R1, C0 and C2 from two admittances at 10 MHz, and the taps' steps from 0 V to the mid tap, then low, then high |

The oscillator runs go first, because the detector run holds vctrl at the lock voltage of N = 12 in the band that the calibration picks, read from their curves. Only the second cycle of each phase enters the detector's figures, so that each measured cycle follows one of the same phase, as it does in lock. From that run the bench takes the detector's set and clear delays from pulses of 100 ps or more, the pump's line of charge against pulse width over 20 to 400 ps on each side, from cycles in which the other switch stays open, and the table of 32 phases and charges. The loop parks where the table's charge rises through the bleed's charge over one period, and the near-lock gain is the slope of a line through the table's points within 15 ps of there, the tones' amplitude.

Each wire load comes from `spice/tapro_pll.spice`, so C2 and C0 include the 30 fF and 20 fF of wire on vctrl and zero.

## Loop figures

After a clean lead of 1600 reference cycles, in which lock must rise and settle, the reference carries tones of 15 ps peak from 0.5 to 6.7 MHz, a quarter octave apart. Each tone settles for 100 cycles and is measured over whole periods, at least 150 cycles. Lock must rise 150 cycles before the first tone, so a lock time of up to about 29 us is still measured, and a later one stops the bench. The jitter transfer H is fb's tone over the reference's. The bandwidth is where |H| falls through -3 dB after its peak, and the crossover is where |G| = |H / (1 - H)| falls through 1.

The margin row takes the loop's phase at the model's measured crossover with the reference sampling delay e^(-sT/2), as the plan defines it. The model's own sampling costs less phase than that delay, so the bench also prints the margin of G itself as `phase_margin_sampled_nN_deg`. The two margins differ by 4 to 9 degrees, most where the crossover is highest. Beside the model stands the fit Kd/2pi x Z(s) x Kvco/(N s) x e^(-sT/2) from the block figures, with Kd the near-lock gain scaled to the trim that the logic chose, and Kvco the local slope at the lock point of the band it chose. The fit's crossover lies within 6% of the model's at every corner. Its extra lag gives it more peaking, so its bandwidth lies 8 to 19% above the model's, more at a higher crossover. The own rows `model_fit_nN` hold that gap to 15%.

| Figure | Meaning |
|---|---|
| near_lock_phase_ps, near_lock_gain_ua, near_lock_gain_ratio | where the table's charge returns the bleed's, the slope there, and that slope over Icp at trim code 3 |
| detector_phase_ps_K, detector_net_fc_K | the detector table, as net charge per cycle with the bleed |
| bandwidth_nN_mhz, crossover_nN_mhz | measured in the model |
| phase_margin_nN_deg | with e^(-sT/2) at the measured crossover |
| lock_time_nN_us | from enable to the first rise of lock |
| fit_bandwidth_nN_mhz, fit_crossover_nN_mhz, fit_phase_margin_nN_deg, fit_gap_nN_pct | the fit, and its bandwidth against the model's |
| bandwidth_mhz | the N whose bandwidth lies nearest 1.2 or 3 MHz, on a log scale |
| phase_margin_deg, lock_time_us | the lowest margin and the longest lock time |
| model_minutes | CPU minutes of the whole bench |
| jitter_nN_ps, jitter_ps | rms jitter from 10 kHz to 25 MHz at each N and at the worst N, an estimate (see `doc/jitter.md` for the rest of the jitter figures) |
| dither_pp_nN_ps | the bleed's periodic edge deviation, deterministic and not part of the jitter |

## Jitter

The bench goes on from the block figures to a jitter budget. A kick run of the ring at the 600 MHz operating point gives its impulse sensitivity, per-device .noise at 24 points of its cycle gives its own noise, and one more run gives the noise of the bias and band legs, the pump and the reference buffer. Each source is shaped by the loop fit above at each N and integrated from 10 kHz to 25 MHz. Because ngspice has no periodic noise analysis and its devices are silent in transient, the jitter is an estimate from simulated sensitivities and device noise, and the bench prints it as one. On commit 6a019f0 (schematic) the bench gives 59.07, 54.16 and 64.31 ps at the worst N of tt, ss and ff, against the specification's 12 ps, so the row stands in `signoff/pending`. The four runs added 2.17, 1.90 and 1.75 CPU minutes to the bench there (jitter_minutes), on a machine shared with other runs. `doc/jitter.md` describes the budget and its results. `doc/phase_noise.png` was drawn by `scripts/plot_phase_noise.py` from the model bench's folders of the whole run in CI on commit 56b8c3b (schematic), at ff and N = 8, the worst corner and N there.

## Phase steps for the loop bench

`tapro.model_runs.check_steps` runs the model through the loop bench's transistor check:

```
from tapro import model_runs
references, phases = model_runs.check_steps("model_parameters.txt", n=12, band=3, trim=4, vctrl=0.6642,
                                            phase=108.4e-12, steps={150: 100e-12, 300: -100e-12}, cycles=310,
                                            folder="build/check")
```

It runs `tapro_forced_bench` under Icarus (or `simulator="verilator"`) with the codes held and vctrl and C0 preset. A first run with the pump off finds the first fb edge after 105 ns, and the reference's edge of cycle 0 leads it by `phase`. The reference runs from its first edge after 10 ns, and the pump is enabled a nanosecond before cycle 0. Each entry of `steps` moves fb minus the reference by its value from that cycle on, by moving the reference the other way, through `+steps=PATH` of `tapro_reference`. It returns the reference edges from cycle 0 and fb minus the reference at each, in seconds, with NaN for a cycle without an fb edge within half a period. `step_response` runs the earlier single phase step from the pump enable.

The loop bench writes its own parameter file for this comparison. It measures the detector and pump at the chosen trim code, the pump's currents, the reference buffer's and fb's delays at N = 12 and the filter's admittances, and takes the chosen band's curve near lock from its own transistor runs of the whole loop's oscillator. The taps and fb's duty at N = 8 and 10, which the comparison never reads, are the typical values above.

## Results

The figures below come from the model, on block figures measured on the schematic by the model bench at each corner (`signoff sim signoff/tapro.toml model --corner C` on commit 3276e6c, with the pump's bleed at Icp/125). The whole sign-off run behind `doc/datasheet.md` prints the same bench again.

### Detector and pump near lock

| Figure | tt | ss | ff |
|---|---|---|---|
| vctrl held in the detector run | 0.583 V | 0.613 V | 0.592 V |
| Icp at trim code 3 | 13.16 uA | 11.08 uA | 15.70 uA |
| Icp over the bleed | 131 | 143 | 122 |
| phase where the loop parks (near_lock_phase_ps) | 92.6 ps | 62.8 ps | 119.2 ps |
| charge per unit phase there (near_lock_gain_ua) | 14.9 uA | 15.3 uA | 15.5 uA |
| the same over Icp (near_lock_gain_ratio) | 1.13 | 1.38 | 0.98 |
| UP and DN slope over 20 to 400 ps, over Icp | 1.13 and 1.05 | 1.18 and 1.03 | 1.07 and 0.99 |
| UP and DN Q0 | -0.24 and -0.08 fC | -0.37 and 0.12 fC | -0.05 and 0.12 fC |
| narrowest pulse | 72.8 ps | 90.3 ps | 44.2 ps |

With the plan's bleed of Icp/250 the loop parked at 33.6, 25.4 and 45.0 ps, where the charge per unit phase was 1.98, 2.56 and 1.25 times Icp, and the bandwidth reached 5.06 MHz (`doc/attempts/bandwidth.md`).

### Loop

| Corner | N | Band | Trim | Bandwidth | Crossover | Margin with e^(-sT/2) | Margin of the sampled loop | Lock time | Fit's bandwidth gap |
|---|---|---|---|---|---|---|---|---|---|
| tt | 8 | 0 | 3 | 2.11 MHz | 1.51 MHz | 66.2 deg | 70.3 deg | 15.5 us | 10.6% |
| tt | 10 | 1 | 4 | 2.18 MHz | 1.55 MHz | 65.9 deg | 70.3 deg | 15.4 us | 10.5% |
| tt | 12 | 3 | 4 | 2.27 MHz | 1.61 MHz | 65.6 deg | 70.2 deg | 15.4 us | 10.5% |
| ss | 8 | 1 | 4 | 2.93 MHz | 1.91 MHz | 61.6 deg | 67.1 deg | 17.4 us | 7.1% |
| ss | 10 | 2 | 5 | 2.73 MHz | 1.79 MHz | 62.7 deg | 67.3 deg | 16.5 us | 10.3% |
| ss | 12 | 4 | 5 | 2.65 MHz | 1.76 MHz | 63.0 deg | 67.8 deg | 17.2 us | 9.5% |
| ff | 8 | 0 | 1 | 1.64 MHz | 1.19 MHz | 66.9 deg | 70.1 deg | 17.5 us | 8.9% |
| ff | 10 | 0 | 3 | 1.77 MHz | 1.29 MHz | 66.9 deg | 70.4 deg | 15.4 us | 9.2% |
| ff | 12 | 2 | 2 | 1.76 MHz | 1.28 MHz | 66.9 deg | 70.5 deg | 16.6 us | 8.7% |

Every row of the model is met at every corner. The least margin is the bandwidth at ss and N = 8, 2.4% under its 3 MHz. The bench printed model_minutes of 6.7, 7.0 and 7.3 at tt, ss and ff.

### Fault

With `tests/faults/assist_leg_length.patch` applied to a scratch copy of commit c6efc1b, the model bench at tt measured assist legs of 0.71 x Icp instead of 3.42 x Icp, and the lock time rose to 20.2, 22.9 and 17.6 us at N = 8, 10 and 12, so the lock time fails at 22.9 us. Without the fault it is 15.5 us. Sign-off judges this fault on the row lock_time_typical, the lock time at tt, so that it reruns the model bench at one corner only.
