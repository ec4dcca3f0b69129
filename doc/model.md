# Real-number model

`model/tapro_analog.sv` stands for `tapro_pll` with its output load, in real numbers and events. `model/tapro_model.sv` joins it to the control logic `tapro_ctrl` as the chip team's stand-in for the whole IP. Both run under Icarus (`iverilog -g2012`) and Verilator (`--binary --timing`), and every file starts with `` `timescale 1ns / 1fs ``, because the model moves edges by femtoseconds.

## How the model works

Each block follows the transfer that the model bench measures on its transistors at the corner.

| Block | Model |
|---|---|
| tapro_refbuf | refclk follows refin by its own rising and falling delays |
| tapro_pfd | UP is set at a reference edge only while fb is low and released once fb is high. DN is set at an fb edge only while the reference is low and released once the reference is high. Each rule acts on copies of ref and fb delayed by its measured set or clear delay |
| tapro_pfd with tapro_cp near lock | a cycle whose fb edge lies within the detector table's phases of its reference edge moves the table's charge, interpolated at that phase and scaled from trim code 3 by Icp(trim), as the first of its pulses ends |
| tapro_cp | any other pulse of width w moves slope x Icp(trim) x w + Q0 of its side onto vctrl as it ends, and nothing below the narrowest pulse. The open pump's static currents into vctrl and into zero, the DN bleed among them, are read from tables of vctrl at the trim code, with pump_en high or low, and flow while en is high (see Static current of the open pump). The assist legs, assist ratio x Icp, drive the zero node for as long as assist_up or assist_dn is high |
| tapro_lf | R1 in series with C0, C2 across, solved exactly between events: the total charge grows with the summed current, and vctrl minus zero relaxes with R1 C0 C2 / (C0 + C2) |
| tapro_taps | while a tap is selected, vctrl and zero relax towards its measured voltage with their own measured time constants |
| bias, bands, ring | each band's frequency is interpolated in its curve, measured at 0, 1/4, 3/8, 1/2, 5/8, 3/4 and 1 of AVDD, at vctrl seen through a first-order lag of `tuning_tau_s`. The ring starts its measured delay after en and stops low when en falls |
| buffer, div2, div456 | clkout follows the ring by the buffer's delay. fb rises at the terminal count, where a new N is taken, and falls after its measured share of the period |

A bench may read `vctrl`, `zero` and `frequency_hz`, and may write `frequency_scale`, `tuning_scale` and `assist_scale` at any time, all 1.0 by default. `tuning_scale` scales each band's departure from its frequency at AVDD/2, so 0 leaves the ring untuned.

The detector and pump are modelled by their measured net charge near lock, not by Icp times the pulse width. Near lock the reset-free detector's UP pulse is about 45 ps wider than the phase error, and a pulse under about 100 ps delivers charge faster than Icp, so with the plan's bleed of Icp/250 the charge per picosecond where the loop parked was 1.2 to 2.6 times Icp. With the bleed at Icp/125 the loop parks near 93 ps at tt, where it is 1.14 times Icp. Between about -45 and 0 ps both switches close in one cycle and nearly cancel, which leaves a dead band there. The table holds the charge of the pump's pulses per reference cycle, with the open pump's static current at the detector run's held vctrl taken out, since the model runs the static currents as steady currents of their own. The loop settles where the table's charge returns the charge that the static currents draw over one period.

The parameters are read at time zero from `+tapro_params=PATH`, one `name value` a line in SI units, as `benches/model.py` writes them. A file may leave out `tuning_tau_s`, the lag from vctrl to the ring's frequency, which only the loop bench measures so far. Its typical value is zero, which leaves the lag out, so the model bench's figures do not change with it. Without the plusarg the model uses the typical values in its declarations, from the model bench at tt with the pump on the schematic. The detector and pump's values, the static tables among them, come from its run on commit 4654d0d, and the others from its run on commit 3276e6c. `+tapro_vctrl=V` presets vctrl and C0.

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

`tapro/model_runs.py` builds and runs them under either simulator. The model bench of sign-off, `benches/model.py`, measures every leaf at the corner in six ngspice runs, one after another, writes `model_parameters.txt` in its run folder, and runs `tapro_model` at N = 8, 10 and 12 under Icarus and Verilator. Four more ngspice runs then feed the jitter estimate (see Jitter below). The two simulators must agree within 1% in bandwidth, crossover and lock time, within 0.5 degrees in margin, and exactly in the chosen band and trim, or the bench fails.

| Run | What it measures |
|---|---|
| oscillator, two runs | tapro_bias, tapro_bands and tapro_ring from their extraction, and tapro_buffer with div2 as load, every band stepped through the seven vctrl points, the ring's start after en and the buffer's delay |
| detector | tapro_refbuf on the reference and a copy on fb driving tapro_pfd and tapro_cp at trim 3, pump_en high so the static currents flow as near lock, vctrl and zero held at the lock voltage. fb steps from 400 ps early to 500 ps late, 10 ps apart from 0 to +180 ps, and each phase is held for two cycles |
| timing | tapro_refbuf's delays, and fb's delays and duty from ph4 through the buffer, div2 and div456 at N = 8, 10 and 12 |
| static | Icp at each code and the assist legs from one pump held at AVDD/2, and then the open pump's static currents into vctrl and zero at every code, with pump_en high and low, over 0.25 to 0.95 V |
| filter | R1, C0 and C2 from two admittances at 10 MHz, and the taps' steps from 0 V to the mid tap, then low, then high |

The oscillator runs go first, because the detector run holds vctrl at the lock voltage of N = 12 in the band that the calibration picks, read from their curves. Only the second cycle of each phase enters the detector's figures, so that each measured cycle follows one of the same phase, as it does in lock. From that run the bench takes the detector's set and clear delays from pulses of 100 ps or more, the pump's line of charge against pulse width over 20 to 400 ps on each side, from cycles in which the other switch stays open, and the table of 32 phases and charges. The loop parks where the table's charge rises through the charge that the static currents draw over one period at the lock voltage, and the near-lock gain is the slope of a line through the table's points within 15 ps of there, the tones' amplitude.

Each wire load comes from `spice/tapro_pll.spice`, so C2 and C0 include the 30 fF and 20 fF of wire on vctrl and zero.

## Loop figures

After a clean lead of 1600 reference cycles, in which lock must rise and settle, the reference carries tones of 15 ps peak from 0.5 to 6.7 MHz, a quarter octave apart. Each tone settles for 100 cycles and is measured over whole periods, at least 150 cycles. Lock must rise 150 cycles before the first tone, so a lock time of up to about 29 us is still measured, and a later one stops the bench. The jitter transfer H is fb's tone over the reference's. The bandwidth is where |H| falls through -3 dB after its peak, and the crossover is where |G| = |H / (1 - H)| falls through 1.

The margin row takes the loop's phase at the model's measured crossover with the reference sampling delay e^(-sT/2), as the plan defines it. The model's own sampling costs less phase than that delay, so the bench also prints the margin of G itself as `phase_margin_sampled_nN_deg`. The two margins differ by 4 to 9 degrees, most where the crossover is highest. Beside the model stands the fit Kd/2pi x Z(s) x Kvco/(N s) x e^(-sT/2) from the block figures, with Kd the near-lock gain at the trim that the logic chose and on the static current at the lock voltage of the band it chose, and Kvco the local slope there. The fit's crossover lies within 6% of the model's at every corner. Its extra lag gives it more peaking, so its bandwidth lies 8 to 19% above the model's, more at a higher crossover. The own rows `model_fit_nN` hold that gap to 15%.

| Figure | Meaning |
|---|---|
| static_on_Vmv_na, static_off_Vmv_na | the open pump's static current into vctrl and zero together at trim code 3, with pump_en high and low, at each point of the grid |
| static_held_na | the same with pump_en high at the detector run's held vctrl |
| near_lock_phase_ps, near_lock_gain_ua, near_lock_gain_ratio | where the table's charge returns the static currents' charge at the held vctrl, the slope there, and that slope over Icp at trim code 3 |
| detector_phase_ps_K, detector_net_fc_K | the detector table, as net charge per cycle with the static currents at the held vctrl |
| bandwidth_nN_mhz, crossover_nN_mhz | measured in the model |
| phase_margin_nN_deg | with e^(-sT/2) at the measured crossover |
| lock_time_nN_us | from enable to the first rise of lock |
| fit_bandwidth_nN_mhz, fit_crossover_nN_mhz, fit_phase_margin_nN_deg, fit_gap_nN_pct | the fit, and its bandwidth against the model's |
| bandwidth_mhz | the N whose bandwidth lies nearest 1.2 or 3 MHz, on a log scale |
| phase_margin_deg, lock_time_us | the lowest margin and the longest lock time |
| model_minutes | CPU minutes of the whole bench |
| jitter_nN_ps, jitter_ps | rms jitter from 10 kHz to 25 MHz at each N and at the worst N, an estimate (see `doc/jitter.md` for the rest of the jitter figures) |
| static_phase_nN_Vmv_ps, static_phase_table_nN_Vmv_ps | fb minus the reference at refin with the lock point at V, from the model and from the tables |
| static_phase_error_Vmv_ps, static_phase_error_ps | the largest static phase error over N at V, printed once for each V |
| static_phase_minutes | CPU minutes of the static phase runs |
| dither_pp_nN_ps | the static current's periodic edge deviation, deterministic and not part of the jitter |

## Loop after a temperature swing

The logic chooses the band and the pump trim once, at the temperature the chip has when the sequence runs. If the temperature then swings to the other end of its range while the loop stays locked, the lock voltage moves in the same band (the vco bench's rows `band_drift_low` and `band_drift_high` allow 0.3 to 0.9 V), and the ring's local Kvco there is no longer the secant between the taps that the trim counted. The loop's bandwidth and margin move with it. The model bench therefore works out the loop figures at each N with the band and trim chosen at one temperature end and the loop locked at the other, both ways, and the own rows `drift_bandwidth_low`, `drift_bandwidth_high` and `drift_phase_margin` hold the worst of the six cases to the specification's 1.2 to 3 MHz and 55 degrees.

### What is measured

Only the oscillator is measured at the temperature ends. The bench runs the bias, band legs, ring, buffer and div2 load of the oscillator runs above at the corner's process and supply, at -40 and 125 C, with vctrl from a source, in short transients of three kinds:

| Transients | Temperature | Use |
|---|---|---|
| the bands about each target at 0.6 V | both ends | the band that the drift rows choose there, the one nearest N x 50 MHz at 0.6 V |
| the chosen band at the low and the high tap | the end where it was chosen | the trim code, from the fb count difference over 128 reference cycles as the logic counts it |
| the chosen band at three levels 50 mV apart about its lock voltage | the other end | the lock voltage and the local Kvco there, from the parabola through the three points |

Each transient starts from an operating point with the ring's phases kicked, so no start-up sequence is simulated. The three levels about a lock voltage are one staircase, each level held for three periods after its step and then read over six. The lock voltage is first estimated from the corner's curve of that band, scaled to the band's measured frequency at 0.6 V at that end. Where the parabola puts the lock more than 0.1 V from the levels' centre, the three levels are measured again about it.

At -40 C the ring's period on the schematic wanders by up to 0.15% from period to period with vctrl held, so the slope needs more periods than a band choice or a tap count. Two versions of these runs on the schematic at tt, one reading eight periods a level and one reading six, gave local slopes within 3.3% of each other and bandwidths within 3%, on the block figures of the model bench at tt on commit 26bb2e5.

### What is computed

The detector, pump and filter are those that the bench measured at the corner's own temperature. The near-lock gain is taken at the trim code chosen at the first end and on the pump's static current at the new lock voltage, as for the loop fit above. The fit Kd/2pi x Z(s) x Kvco/(N s) x e^(-sT/2) is evaluated twice, once with that gain and the local Kvco at the moved lock point and once with the model's own gain and Kvco at its lock point. The model's measured bandwidth and crossover at that N are multiplied by the ratio of the two fits' figures, and the margin is the loop's phase with e^(-sT/2) at the moved crossover. The model is not run again at the moved lock points, so these figures come from measured slopes through the fit, not from the model's own transfer.

| Figure | Meaning |
|---|---|
| drift_E_nN_band, drift_E_nN_trim | band and trim code chosen at the other end, for the loop locked at E (cold or hot) |
| drift_E_nN_vctrl_v, drift_E_nN_kvco_mhz_per_v | lock voltage at E and the local Kvco there |
| drift_E_nN_secant_mhz_per_v, drift_E_nN_gain_ratio | the band's secant between the taps at the other end, and the local Kvco over it |
| drift_E_nN_near_lock_gain_ua | near-lock gain at the trim code and the lock voltage |
| drift_E_nN_bandwidth_mhz, drift_E_nN_crossover_mhz, drift_E_nN_phase_margin_deg | the moved figures |
| drift_lock_min_v, drift_lock_max_v | lowest and highest lock voltage over the six cases |
| drift_bandwidth_min_mhz, drift_bandwidth_max_mhz, drift_phase_margin_min_deg | the rows' figures, over every N and both directions |
| drift_minutes | CPU minutes of the drift runs |

## Static current of the open pump

With both switches open the pump still moves a current into vctrl and into zero. With pump_en high most of it over the middle of the range is the DN bleed, about Icp/125 drawn from vctrl. Near the ends of the range the open output devices add their own current. Each output's source is clamped to its own gate line while its switch is open, so the device conducts backwards once its drain lies below vbn on the DN side or above vbpu on the UP side, and the assist legs on zero do the same four times over. With pump_en low the bleed is off and only this conduction is left. The loop parks where each cycle's pulse returns the charge that the static currents draw in that cycle, so the static current at the lock voltage sets the static phase error. The lock voltage can lie anywhere from 0.3 to 0.9 V after a temperature swing, so the model carries the current over the whole range.

The static run holds one copy of the pump, whose trim, pump_en, UP and assist pins sit on DC sources that `alter` sets before each analysis, with no reset between them. Held at AVDD/2 with the UP switch closed, the copy gives Icp at each trim code in an operating point, and with one assist leg on at code 3 that leg's current into zero. Then, with both switches open and the assists off, it sweeps vctrl and zero together from 0.25 to 0.95 V in 50 mV steps at each code, with pump_en high and then low. Each node has its own ammeter, so the currents into vctrl and into zero are read apart. The held copy's static share at AVDD/2, interpolated in the tables, is taken out of Icp and the assist legs, since the model adds it back.

The currents are measured at every code, not at code 3 scaled by Icp. The backwards conduction sets in where vctrl crosses a bias line, and vbn and vbpu move with the code, so the current grows far faster than Icp from code to code. At ss and 0.30 V the current into the filter with pump_en high is +87 nA at code 0 and +1325 nA at code 7, while Icp only doubles from 7.5 to 15.8 uA.

The model holds four tables, into vctrl and into zero with pump_en high and low, each of 8 codes by 15 points. It interpolates them linearly at vctrl, holds the end values beyond 0.25 and 0.95 V, and looks them up again after every update of the filter. The filter integrates constant currents between events, and while the ring runs it is updated at least once a ring half period. With en low the pump draws nothing. The near-lock gain of the loop fit, the pump's share of the cycle in the jitter budget and the dither all take the static current with pump_en high at each N's lock voltage and trim code. Where the static current charges the filter, a DN pulse returns it and the loop parks with fb ahead of the reference.

The table below gives the current into vctrl and zero together at trim code 3, from the model bench's runs named under Results. A positive current charges the filter.

| vctrl | tt, pump_en high | tt, pump_en low | ss, pump_en high | ss, pump_en low | ff, pump_en high | ff, pump_en low |
|---|---|---|---|---|---|---|
| 0.25 V | +362 nA | +455 nA | +1250 nA | +1315 nA | +8 nA | +131 nA |
| 0.30 V | -13 nA | +84 nA | +401 nA | +473 nA | -112 nA | +14 nA |
| 0.35 V | -85 nA | +14 nA | +59 nA | +134 nA | -125 nA | +1 nA |
| 0.40 V | -97 nA | +2 nA | -41 nA | +35 nA | -126 nA | 0 nA |
| 0.60 V | -100 nA | 0 nA | -76 nA | +2 nA | -128 nA | 0 nA |
| 0.85 V | -102 nA | -1 nA | -137 nA | -58 nA | -130 nA | 0 nA |
| 0.90 V | -108 nA | -6 nA | -326 nA | -247 nA | -130 nA | 0 nA |
| 0.95 V | -143 nA | -41 nA | -1087 nA | -1008 nA | -131 nA | -1 nA |

### Static phase error over the lock range

For each N the bench takes the band and trim code that the logic chose, scales that band's curve in a copy of the parameters so that it reaches N x 50 MHz at each of 0.3 to 0.9 V in 0.1 V steps, and runs `tapro_forced_bench` under Icarus from vctrl and C0 preset there, after a phase step of 200 ps. After 6 us the last 50 cycles must lie within 5 ps of their mean, and that mean, fb minus the reference at refin, is the static phase error. Scaling the curve moves the lock voltage and Kvco, and the phase where the loop parks depends on neither. The bench prints beside it the phase that the detector table and the static tables alone predict, with the table carried beyond its ends along each side's pulse line. The two agree within 1 ps wherever the static current changes little with vctrl. At ss near 0.3 and 0.9 V they part by up to 41 ps, since the model takes the current at vctrl as it ripples through each long pulse, while the prediction takes it at the lock voltage alone. The own row `model_static_phase_error` holds the largest error over N at each voltage to the specification's 200 ps, and judges each voltage once.

## Jitter

The bench goes on from the block figures to a jitter budget. A kick run of the ring at the 600 MHz operating point gives its impulse sensitivity, per-device .noise at 24 points of its cycle gives its own noise, and one more run gives the noise of the bias and band legs, the pump and the reference buffer. Each source is shaped by the loop fit above at each N and integrated from 10 kHz to 25 MHz. The pump's noise is weighted by the share of the cycle for which a switch is closed where the loop parks on the static current at that N's lock voltage. Because ngspice has no periodic noise analysis and its devices are silent in transient, the jitter is an estimate from simulated sensitivities and device noise, and the bench prints it as one. On commit 6a019f0 (schematic) the bench gives 59.07, 54.16 and 64.31 ps at the worst N of tt, ss and ff, against the specification's 12 ps, so the row stands in `signoff/pending`. The four runs added 2.17, 1.90 and 1.75 CPU minutes to the bench there (jitter_minutes), on a machine shared with other runs. `doc/jitter.md` describes the budget and its results. `doc/phase_noise.png` was drawn by `scripts/plot_phase_noise.py` from the model bench's folders of the whole run in CI on commit 0f15968 (the drawn core's extraction), at ff and N = 8, the worst corner and N there.

## Phase steps for the loop bench

`tapro.model_runs.check_steps` runs the model through the loop bench's transistor check:

```
from tapro import model_runs
references, phases = model_runs.check_steps("model_parameters.txt", n=12, band=3, trim=4, vctrl=0.6642,
                                            phase=108.4e-12, steps={150: 100e-12, 300: -100e-12}, cycles=310,
                                            folder="build/check")
```

It runs `tapro_forced_bench` under Icarus (or `simulator="verilator"`) with the codes held and vctrl and C0 preset. A first run with the pump off finds the first fb edge after 105 ns, and the reference's edge of cycle 0 leads it by `phase`. The reference runs from its first edge after 10 ns, and the pump is enabled a nanosecond before cycle 0. Each entry of `steps` moves fb minus the reference by its value from that cycle on, by moving the reference the other way, through `+steps=PATH` of `tapro_reference`. It returns the reference edges from cycle 0 and fb minus the reference at each, in seconds, with NaN for a cycle without an fb edge within half a period. `step_response` runs the earlier single phase step from the pump enable.

The loop bench writes its own parameter file for this comparison. It measures the detector and pump at the chosen trim code, the pump's currents, the reference buffer's and fb's delays at N = 12 and the filter's admittances, and takes the chosen band's curve near lock from its own transistor runs of the whole loop's oscillator. The rest of that band's curve, the ring's start and the output delay come from its own copy of the oscillator run above, stopped at the end of the chosen band. The other bands' curves, the taps and fb's duty at N = 8 and 10, which the comparison never reads, are the typical values above.

## Results

The figures below come from the model, on block figures that the model bench measured at each corner with the oscillator from its extraction and every other block on the schematic (`signoff sim signoff/tapro.toml model --corner C` on commit a366134, with the pump of commit 4181792). The whole sign-off run behind `doc/datasheet.md` prints the same bench again.

### Detector and pump near lock

| Figure | tt | ss | ff |
|---|---|---|---|
| vctrl held in the detector run | 0.664 V | 0.609 V | 0.626 V |
| Icp at trim code 3 | 13.16 uA | 11.08 uA | 15.70 uA |
| static current at the held vctrl, pump_en high (static_held_na) | -100.6 nA | -76.5 nA | -128.4 nA |
| Icp over that current | 131 | 145 | 122 |
| phase where the loop parks (near_lock_phase_ps) | 92.7 ps | 61.3 ps | 119.3 ps |
| charge per unit phase there (near_lock_gain_ua) | 14.96 uA | 15.90 uA | 15.50 uA |
| the same over Icp (near_lock_gain_ratio) | 1.14 | 1.44 | 0.99 |
| UP and DN slope over 20 to 400 ps, over Icp | 1.13 and 1.06 | 1.18 and 1.03 | 1.07 and 0.99 |
| UP and DN Q0 | -0.24 and -0.07 fC | -0.36 and 0.11 fC | -0.05 and 0.13 fC |
| narrowest pulse | 72.8 ps | 90.3 ps | 44.2 ps |

With the plan's bleed of Icp/250 the loop parked at 33.6, 25.4 and 45.0 ps, where the charge per unit phase was 1.98, 2.56 and 1.25 times Icp, and the bandwidth reached 5.06 MHz (`doc/attempts/bandwidth.md`).

### Loop

| Corner | N | Band | Trim | Lock voltage | Bandwidth | Crossover | Margin with e^(-sT/2) | Margin of the sampled loop | Lock time | Fit's bandwidth gap |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 8 | 0 | 3 | 0.632 V | 2.03 MHz | 1.45 MHz | 66.5 deg | 70.5 deg | 15.5 us | 9.8% |
| tt | 10 | 2 | 3 | 0.543 V | 2.13 MHz | 1.52 MHz | 66.1 deg | 70.4 deg | 17.3 us | 9.5% |
| tt | 12 | 3 | 4 | 0.664 V | 2.16 MHz | 1.53 MHz | 66.0 deg | 70.4 deg | 14.7 us | 7.7% |
| ss | 8 | 1 | 4 | 0.577 V | 2.77 MHz | 1.81 MHz | 62.5 deg | 67.7 deg | 17.2 us | 10.1% |
| ss | 10 | 3 | 5 | 0.580 V | 2.90 MHz | 1.87 MHz | 62.0 deg | 66.9 deg | 17.2 us | 11.9% |
| ss | 12 | 5 | 5 | 0.609 V | 2.74 MHz | 1.79 MHz | 62.7 deg | 67.6 deg | 17.2 us | 11.7% |
| ff | 8 | 0 | 1 | 0.467 V | 1.55 MHz | 1.15 MHz | 66.9 deg | 70.1 deg | 18.1 us | 6.7% |
| ff | 10 | 1 | 2 | 0.554 V | 1.80 MHz | 1.33 MHz | 66.8 deg | 70.5 deg | 16.2 us | 11.5% |
| ff | 12 | 2 | 3 | 0.626 V | 1.94 MHz | 1.40 MHz | 66.7 deg | 70.7 deg | 17.2 us | 9.7% |

The bandwidth, margin, lock time and fit rows are met at every corner. The least margin to a limit is the bandwidth at ss and N = 10, 3.4% under its 3 MHz.

### Loop after a temperature swing

These figures come from the schematic of the redesigned core on commit 26bb2e5 with the drift runs added (`signoff sim build/schematic.toml model --corner C`), so they do not belong to the runs above. Each row is one N and one direction, named by the end where the loop locks. The band and trim are those chosen at the other end.

| Corner | Locked at | N | Band | Trim | Lock voltage | Local Kvco | Over the secant | Bandwidth | Margin with e^(-sT/2) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 125 C | 8 | 0 | 5 | 0.692 V | 207 MHz/V | 0.99 | 1.92 MHz | 66.7 deg |
| tt | -40 C | 8 | 0 | 7 | 0.583 V | 237 MHz/V | 1.29 | 2.78 MHz | 63.8 deg |
| tt | 125 C | 10 | 1 | 6 | 0.871 V | 83 MHz/V | 0.35 | 0.67 MHz | 63.6 deg |
| tt | -40 C | 10 | 2 | 6 | 0.488 V | 290 MHz/V | 1.16 | 2.49 MHz | 64.8 deg |
| tt | 125 C | 12 | 3 | 6 | 0.670 V | 320 MHz/V | 1.07 | 2.26 MHz | 65.7 deg |
| tt | -40 C | 12 | 3 | 7 | 0.611 V | 338 MHz/V | 1.21 | 2.66 MHz | 64.3 deg |
| ss | 125 C | 8 | 0 | 7 | 0.691 V | 169 MHz/V | 1.08 | 2.50 MHz | 63.8 deg |
| ss | -40 C | 8 | 0 | 7 | 0.704 V | 189 MHz/V | 1.17 | 2.87 MHz | 62.1 deg |
| ss | 125 C | 10 | 2 | 7 | 0.570 V | 252 MHz/V | 1.27 | 3.05 MHz | 61.3 deg |
| ss | -40 C | 10 | 2 | 7 | 0.614 V | 245 MHz/V | 1.18 | 2.95 MHz | 61.8 deg |
| ss | 125 C | 12 | 4 | 7 | 0.529 V | 286 MHz/V | 1.20 | 2.88 MHz | 62.1 deg |
| ss | -40 C | 12 | 4 | 7 | 0.584 V | 285 MHz/V | 1.20 | 2.86 MHz | 62.1 deg |
| ff | 125 C | 8 | 0 | 3 | 0.711 V | 217 MHz/V | 0.89 | 1.58 MHz | 66.9 deg |
| ff | -40 C | 8 | 0 | 6 | 0.685 V | 273 MHz/V | 1.46 | 2.79 MHz | 64.7 deg |
| ff | 125 C | 10 | 2 | 2 | 0.596 V | 322 MHz/V | 0.99 | 1.66 MHz | 66.9 deg |
| ff | -40 C | 10 | 2 | 4 | 0.593 V | 370 MHz/V | 1.40 | 2.82 MHz | 64.8 deg |
| ff | 125 C | 12 | 4 | 2 | 0.532 V | 406 MHz/V | 1.01 | 1.61 MHz | 66.9 deg |
| ff | -40 C | 12 | 4 | 4 | 0.548 V | 440 MHz/V | 1.30 | 2.56 MHz | 65.3 deg |

| Row | tt | ss | ff |
|---|---|---|---|
| drift_bandwidth_low, lowest bandwidth | 0.67 MHz, missed | 2.50 MHz | 1.58 MHz |
| drift_bandwidth_high, highest bandwidth | 2.78 MHz | 3.05 MHz, missed | 2.82 MHz |
| drift_phase_margin, lowest margin | 63.6 deg | 61.3 deg | 64.7 deg |

At tt the lowest bandwidth is 0.67 MHz. Band 1, chosen at -40 C for N = 10, locks at 0.871 V at 125 C, where the tuning curve has flattened and the local Kvco is only 0.35 of the secant that the trim counted. At ss the trim sits at its top code 7 at every N, and the model's own bandwidth is already 2.96 MHz at N = 10. Band 2, chosen at -40 C, locks at 0.570 V at 125 C with a local Kvco of 1.27 times the secant, which takes the bandwidth to 3.05 MHz. The ss corner itself runs at 125 C, so the case locked there differs from the model's own loop mainly in taking the ring's local slope in place of the straight segment of the model's band curve. The margin stays above 61 degrees in every case.

The drift runs took 2.97, 2.14 and 2.53 of the bench's 17.65, 15.91 and 15.69 CPU minutes at tt, ss and ff (drift_minutes and model_minutes), with about five other simulations on the machine.

### Static phase error

The largest static phase error over N at each lock voltage, from the model's forced runs (`static_phase_error_Vmv_ps`). A negative phase in the bench's log means fb leads the reference, where the static current charges the filter.

| Lock voltage | tt | ss | ff |
|---|---|---|---|
| 0.3 V | 58.6 ps | 1108.0 ps | 154.9 ps |
| 0.4 V | 136.1 ps | 80.2 ps | 165.0 ps |
| 0.5 V | 139.8 ps | 117.2 ps | 166.3 ps |
| 0.6 V | 140.7 ps | 121.5 ps | 167.3 ps |
| 0.7 V | 141.4 ps | 123.9 ps | 168.3 ps |
| 0.8 V | 142.2 ps | 146.3 ps | 169.1 ps |
| 0.9 V | 151.5 ps | 636.5 ps | 169.9 ps |

The row `model_static_phase_error` is met at tt and ff and missed at ss, at 0.3 V (-1108 ps at N = 10, trim code 5, where the pump charges the filter with +788 nA at code 5) and at 0.9 V (636 ps at N = 10, where it draws 473 nA). Those currents come from the open outputs and the assist legs conducting backwards, which the pump itself has to stop (`doc/failures/model-pump-static-current.md`). The tables' prediction lies within 1 ps of the model at tt and ff and within 41 ps at ss, where the current changes steeply with vctrl.

### CPU time

The bench took these CPU minutes in CI on commit 8a58fb4, with its decks one after another and three other benches on the machine's other cores.

| Corner | model_minutes | of which the static phase runs | of which the jitter runs | bench wall minutes |
|---|---|---|---|---|
| tt | 6.97 | 0.24 | 1.77 | 6.98 |
| ss | 6.50 | 0.26 | 1.49 | 6.51 |
| ff | 7.09 | 0.26 | 1.38 | 7.09 |

The machine ran fast that day. Before the timing run was shortened, the bench took 9.62, 9.38 and 10.39 minutes in CI on commit 2689360 and 13.61, 11.93 and 11.88 in CI on commit 8db80fd, with the same decks in both. Side by side on one day the shorter timing run saved 24 to 43 CPU s a corner (`doc/failures/ci-cpu-minutes-host-speed.md`).

Since the open outputs rest on their followers, the pump takes far longer to converge, and Newton's method from the initial guess never converges on it at all, so every operating point ends in gmin stepping. ngspice solves every copy in a matrix again at each point where one of them needs that, which is why the static run holds a single copy and sets it through the codes and states with `alter`. Alone in its matrix the copy stops iterating sooner than a copy among eight, so the run tightens reltol to 1e-5, vntol to 1e-8 V and abstol to 1e-14 A, and its currents then lie within 0.02 pA or 1e-6 of the eight copies' at every code, state and level.

| Corner | three decks of ten and eight copies | one copy | its iterations |
|---|---|---|---|
| tt | 160 s | 25 s | 25,719 |
| ss | 131 s | 17 s | 16,916 |
| ff | 172 s | 41 s | 30,930 |

These are CPU seconds of runs made one after another on the bench's headers on commit 43ef7da and after it, on a machine shared with other runs. The timing run keeps its fixed step of 20 ps, and holds N = 8, 10 and 12 for 102, 110 and 115 ns, long enough for the two fb periods that it reads at each after the two that settle, wherever the divider's power-up puts fb's first edge. Against a run with a fixed step of 5 ps, the step left to the truncation error with trtol at 1 came no cheaper, and under default trtol it was cheaper but moved fb's delays by up to 43 ps.

### Fault

With `tests/faults/assist_leg_length.patch` applied to a scratch copy of commit c6efc1b, the model bench at tt measured assist legs of 0.71 x Icp instead of 3.42 x Icp, and the lock time rose to 20.2, 22.9 and 17.6 us at N = 8, 10 and 12, so the lock time fails at 22.9 us. Without the fault it is 15.5 us. Sign-off judges this fault on the row lock_time_typical, the lock time at tt, so that it reruns the model bench at one corner only.
