# Tapro

Tapro is a 400 to 600 MHz integer-N clock PLL for the transmit side of a 0.8 to 1.2 Gb/s double-data-rate serial link, in IHP SG13G2 1.2 V CMOS. It multiplies a 50 MHz reference by N = 8, 10 or 12 and drives the serializer clock, eight sg13g2_dfrbp_1 clock pins plus 20 fF of wire. The analog core is hand-written SPICE on the kit's sg13_lv devices, rppd resistors and cap_cmim capacitors. A five-stage current-starved ring with binary band legs is tuned by a degenerated V-to-I, and a reset-free phase detector drives a switched-source pump whose current is a fraction of AVDD across an rppd resistor, trimmed from a counted Kvco. The control logic `tapro_ctrl` is synthesisable SystemVerilog, and a real-number SystemVerilog model of the analog loop closes the loop around it.

Every analog block is on transistors. At tt, ss and ff the loop settles from a phase step with its oscillator and dividers behavioural, fitted at that corner to the transistor oscillator, and then the whole loop on transistors, started flat from that lock, shows the right count and corrects phase steps of both signs. The model is compared with those two steps at every corner. The logic calibrates the band and the pump from counts and locks the model at every N. The ring, band legs and bias are drawn in Magic and pass DRC, LVS and their row on Magic's extraction in `signoff/tapro_osc.toml`, and every bench of `signoff/tapro.toml` that holds them simulates that extraction, with each device's identical fingers folded into one kit device (`doc/failures/extraction-in-benches.md`). The supply rejection and the jitter estimate miss their rows, the buffer bench and the logic's flow come later, and `signoff/pending` lists each of them.

## Block diagram

```
refin -> refbuf -ref-> pfd -up/dn-> cp (3-bit trim, I0 = (AVDD/4)/Rref, DN bleed Icp/125) -> vctrl -+- lf: R1 + C0 (zero), C2 across
                        ^                 assist_up/dn -> cp assist legs (4 Icp) -> zero ----------+- taps: force 0.3 / 0.6 / 0.9 V onto vctrl and zero
                        |                                                                           v
                    fb <+- div456 <- div2 <- buffer <- ring (5 starved stages) <- bands (5 + 1, 2, 4 legs) <- bias
                        |                      +-> clkout (8 flop clock pins + 20 fF)
                        +-> tapro_ctrl (DVDD, clocked by ref): sequencer, band search, trim, assist, lock, watchdog, registers
```

| Cell | File | Function |
|---|---|---|
| tapro_bias | spice/tapro_bias.spice, layout/tapro_bias.tcl | beta multiplier with start-up, and a Vgs/R current for the band offset, drawn |
| tapro_bands | spice/tapro_bands.spice, layout/tapro_bands.tcl | V-to-I and band legs of 5 + 1, 2, 4 units summed into the tune diode, drawn |
| tapro_ring | spice/tapro_ring.spice, layout/tapro_ring.tcl | five current-starved inverters, held static at the rails with en low, drawn |
| tapro_buffer | spice/tapro_buffer.spice | full-swing output and a separate copy for the divider |
| tapro_div2 | spice/tapro_div2.spice | TSPC divide-by-2 |
| tapro_div456 | spice/tapro_div456.spice | static divide-by-4/5/6, new modulus only at its terminal count, fb high for half its period at every N |
| tapro_refbuf | spice/tapro_refbuf.spice | two inverters that square the reference |
| tapro_pfd | spice/tapro_pfd.spice | reset-free PFD of four inverters, two pass transistors, two NMOS and two PMOS |
| tapro_cp | spice/tapro_cp.spice | switched-source pump, Icp = I0 x (6 + code), DN bleed, assist legs into C0 |
| tapro_lf | spice/tapro_lf.spice | R1 = 20 kohm in series with C0 = 39.6 pF, C2 = 1 pF across, the node `zero` between R1 and C0 |
| tapro_taps | spice/tapro_taps.spice | rppd divider at 1/4, 1/2 and 3/4 of AVDD switched onto vctrl and onto `zero` |
| tapro_pll | spice/tapro_pll.spice | the analog top: leaves and estimated wire loads between them |
| tapro_ctrl | rtl/tapro_ctrl.sv and the modules beside it | sequencer, calibration, lock detector, watchdog and registers, see `doc/control_logic.md` |
| tapro_analog, tapro_model | model/ | the analog loop in real numbers, and the loop joined to tapro_ctrl, see `doc/model.md` |

## How it works

The ring's frequency follows its tuning current. tapro_bands turns vctrl into a current with a degenerated NMOS, adds an offset current from tapro_bias so that the ring still runs at vctrl = 0, and mirrors the sum into a base leg of 5 units and binary legs of 1, 2 and 4. Every band is therefore (5 + code) times one unit, and Kvco scales with frequency. The offset comes from a Vgs/R cell whose current falls with temperature, which cancels most of the ring's own rise.

With en low the bias and bands turn their currents off, tune is pulled to vss and vp to avdd, so every starve device is off, and minimum pulls hold each phase at a rail. The core then draws only leakage, and on the schematic the ring starts from that held state within 57 ns of en rising at ss, the slowest corner (`doc/power_down.md` names the runs).

The buffer squares ph4 and drives the serializer load and, through a separate chain, the divide-by-2. div2 is a TSPC stage, and div456 is a Johnson counter of static transmission-gate flops that loads its modulus only in its terminal state, so a change of N never gives a short fb period. A latch on the falling input edge stretches the divide-by-5's high phase by half an input cycle, so fb is high for half its period at every N.

The phase detector has no reset path. UP (active low) is set in a short window after the reference edge while fb is low and released once fb is high, and DN (active high) is set after the fb edge while the reference is low and released once the reference is high. Near lock the pump sees one pulse a cycle. With fb at 50% duty the detector's mean current has the right sign with fb 20% fast or slow at every N, which `tapro/detector_events.py` shows on the ideal rules and the detector bench on transistors (`doc/attempts/pfd_frequency.md`).

The pump has one output device a side with its drain on vctrl and the switch in its source. While a switch is open its source rests at its own bias line, or at vctrl where vctrl lies beyond that line, from small followers. An open output therefore never conducts backwards into the filter anywhere from 0.25 to 0.95 V, and nothing is dumped into vctrl when its switch closes (`doc/failures/pump-open-outputs.md`). The unit current is AVDD/4 forced across a 210 kohm rppd resistor by a small OTA, so Icp x R1 is a resistor ratio times AVDD, and the trim scales the static reference branch to Icp = I0 x (6 + code). A replica of both outputs and a small amplifier hold the up current to the dn current over the whole vctrl range. A DN bleed of Icp/125, steered into vctrl while pump_en is high, makes every cycle near lock carry an UP pulse of about 100 ps, so the pump's fixed charge keeps one sign and the detector works where it gives about Icp per unit phase (`doc/failures/model-near-lock-gain.md`). Assist legs of about 4 x Icp drive C0 directly while the logic pulls the frequency in, and are switched at their gates.

The logic runs OFF, BIAS, BAND, TRIM, ASSIST, ACQUIRE and LOCKED. In BAND the mid tap holds vctrl and C0 while a binary search picks the band whose 32-cycle fb count is nearest 32. In TRIM the low and high taps hold vctrl in turn, and the count difference over 128 cycles sets the trim code, so Icp x Kvco / N stays near its centre. ASSIST drives the assist legs for whole reference cycles, first by a feed-forward from the trim counts and then by corrections from 64-cycle counts, until the count is within one of 64. ACQUIRE enables the pump, and lock rises after four good 32-cycle windows. A watchdog in the fb domain drops lock and the pump within two fb cycles of a lost reference and restarts at BAND when it returns. `doc/control_logic.md` has the sequence, the crossings and the registers.

## Results

Every figure below comes from one whole sign-off run (`signoff run signoff/tapro.toml` in CI on commit 8a58fb4, a clean clone run by `.ci/run` with an empty HOME). CI passed. Its sign-off runs took 132.7 CPU minutes on four cores against the limit of 200, on a day when the machine ran fast, and every row it judged was met or listed. The same work would take some 200 to 210 CPU minutes on a day like that of CI on commit 609f0aa, which failed at 225.9, so CI is not yet sure to pass on a slow day (`doc/failures/ci-cpu-minutes-host-speed.md`). The ring, band legs and bias are simulated from Magic's extraction of their layout, capacitance only, with each device's identical fingers folded into one kit device, and the rows of the vco, supply and powerdown benches are marked extraction. The other blocks are schematics with junction areas and estimated wire loads. The model rows come from the real-number model, built at each corner on the block figures that the model bench measured on transistors at that corner, the oscillator's from its extraction. The loop's lock, static phase error and spur come from its settling run, whose oscillator and dividers are behavioural and fitted at each corner to the extracted ring, and its power, fb counts and corrections from the whole loop on transistors, started flat, with a phase step of each sign. That power is tapro_pll on AVDD plus the clock pins of the load's eight flops on DVDD. tapro_ctrl is not in the run, and its power is not measured. `doc/datasheet.md` holds every figure of that run at each corner, written from its logs by `scripts/datasheet.py`.

Each cell is the figure at that corner. The From column says which run gave it. A row marked listed stands in `signoff/pending` with its reason. The table is written by `scripts/results_table.py` from that run's `report.json` and `spec/values.csv`, and its Status column follows the run's verdict on each row. The stretch rows are no part of the verdict, so the script holds their figures to their limits itself.

| Row | Limit | tt | ss | ff | From | Status |
|---|---|---|---|---|---|---|
| reach_400 | 0.3 to 0.9 V | 0.6331 | 0.5763 | 0.4699 | extraction | met |
| reach_500 | 0.3 to 0.9 V | 0.5448 | 0.5796 | 0.5569 | extraction | met |
| reach_600 | 0.3 to 0.9 V | 0.6687 | 0.6122 | 0.6296 | extraction | met |
| no_glitch | at least 0.8 | 0.8735 | 0.8973 | 0.8672 | extraction | met |
| supply_edge_deviation | at most 12 ps | 34.592 | 33.158 | 33.473 | extraction | missed, listed |
| pfd_gain_near_zero | at least 0.5 | 0.8869 | 0.962 | 0.8612 | schematic | met |
| pfd_up_when_reference_leads | at least 1 | 1.0 | 1.0 | 1.0 | schematic | met |
| static_phase_error_mismatch | at most 200 ps | 75.28 to 108.1 (10 samples) |  |  | schematic | met |
| lock_typical | at least 50 | 76.0 |  |  | settling run | met |
| lock | at least 50 | 76.0 | 95.0 | 76.0 | settling run | met |
| static_phase_error | at most 200 ps | 125.33 | 105.59 | 146.58 | settling run | met |
| reference_spur | at most -32 dBc | -56.7062 | -61.7555 | -52.555 | settling run | met |
| power | at most 14 mW | 1.223 |  |  | transistor check run | met |
| model_agreement | at most 20 % | 3.88 | 5.66 | 7.12 | transistor check and model | met |
| bandwidth | 1.2 to 3.0 MHz | 2.0357 | 2.8413 | 1.6086 | model | met |
| phase_margin | at least 55 deg | 66.44 | 62.42 | 66.61 | model | met |
| jitter | at most 12 ps | 60.53 | 56.209 | 66.867 | model | missed, listed |
| jitter_stretch | at most 9 ps | 60.53 | 56.209 | 66.867 | model | stretch, missed |
| lock_time | at most 20 us | 17.25 | 17.21 | 18.11 | model | met |
| duty_cycle | 47 to 53 % |  |  |  | schematic | stretch, not measured |
| logic_bench | at most 0 | 0.0 |  |  | RTL | met |
| logic_reset | at most 0 | 0.0 |  |  | RTL | met |
| setup_slack | at least 0 ns |  |  |  | flow | missed, listed |
| hold_slack | at least 0 ns |  |  |  | flow | missed, listed |
| route_violations | at most 0 |  |  |  | flow | missed, listed |
| band_drift_low | at least 0.3 V | 0.512 | 0.3672 | 0.4608 | extraction | met |
| band_drift_high | at most 0.9 V | 0.7204 | 0.8406 | 0.7615 | extraction | met |
| powerdown_current | at most 5 uA | 0.01861 | 0.2464 | 0.01151 | extraction | met |
| powerdown_rails | at most 5 % | 0.02995 | 0.06546 | 0.01906 | extraction | met |
| startup | at most 1000 ns | 68.69 | 87.17 | 56.25 | extraction | met |
| powerdown_current_typical | at most 5 uA | 0.01861 |  |  | extraction | met |
| supply_term | -150 to 150 MHz/V | 634.9 | 590.6 | 619.6 | extraction | missed, listed |
| pfd_frequency_n8 | at least 1 | 1.0 | 1.0 | 1.0 | schematic | met |
| pfd_frequency_n10 | at least 1 | 1.0 | 1.0 | 1.0 | schematic | met |
| pfd_frequency_n12 | at least 1 | 1.0 | 1.0 | 1.0 | schematic | met |
| pump_slope_up | 0.9 to 1.1 | 1.002 | 1.058 | 0.9546 | schematic | met |
| pump_slope_dn | 0.9 to 1.1 | 0.937 | 0.9305 | 0.9006 | schematic | met |
| pump_q0_up | -0.3 to 0.3 fC | -0.1299 | -0.2602 | -0.03425 | schematic | met |
| pump_match | at most 5 % | 2.319 | 2.901 | 2.911 | schematic | met |
| pump_start | at most 21 ns | 19.55 | 19.56 | 19.54 | schematic | met |
| pump_open_bleed | at most 10 % | 1.81 | 6.797 | 1.696 | schematic | met |
| pump_off_leak | at most 40 nA | 0.339 | 7.027 | 0.2044 | schematic | met |
| div2_top_speed | at least 1 |  |  | 1.0 | schematic | met |
| div2_low_speed | at least 1 | 1.0 | 1.0 | 1.0 | schematic | met |
| div456_n8 | at least 1 | 1.0 | 1.0 | 1.0 | schematic | met |
| div456_n10 | at least 1 | 1.0 | 1.0 | 1.0 | schematic | met |
| div456_n12 | at least 1 | 1.0 | 1.0 | 1.0 | schematic | met |
| div456_modulus_change | at least 1 | 1.0 | 1.0 | 1.0 | schematic | met |
| div456_duty_n8 | 48 to 52 % | 50.54 | 50.79 | 50.33 | schematic | met |
| div456_duty_n10 | 48 to 52 % | 50.61 | 50.78 | 50.4 | schematic | met |
| div456_duty_n12 | 48 to 52 % | 50.62 | 50.76 | 50.37 | schematic | met |
| taps_settle | at most 3 mV | 0.09219 | 0.708 | 0.004852 | schematic | met |
| bandwidth_n8 | 1.2 to 3.0 MHz | 1.928 | 2.712 | 1.6086 | model | met |
| bandwidth_n10 | 1.2 to 3.0 MHz | 2.0248 | 2.8413 | 1.7978 | model | met |
| bandwidth_n12 | 1.2 to 3.0 MHz | 2.0357 | 2.6868 | 1.9635 | model | met |
| phase_margin_n8 | at least 55 deg | 66.81 | 62.87 | 66.9 | model | met |
| phase_margin_n10 | at least 55 deg | 66.49 | 62.42 | 66.86 | model | met |
| phase_margin_n12 | at least 55 deg | 66.44 | 63.05 | 66.61 | model | met |
| lock_time_n8 | at most 20 us | 15.47 | 17.21 | 18.11 | model | met |
| lock_time_n10 | at most 20 us | 17.25 | 17.19 | 16.21 | model | met |
| lock_time_n12 | at most 20 us | 14.73 | 16.51 | 17.21 | model | met |
| model_fit_n8 | at most 15 % | 10.23 | 10.75 | 3.81 | model | met |
| model_fit_n10 | at most 15 % | 9.87 | 12.32 | 4.0 | model | met |
| model_fit_n12 | at most 15 % | 8.76 | 12.17 | 13.54 | model | met |
| model_static_phase_error | at most 200 ps | 145.19 | 125.95 | 177.77 | model | met |
| lock_time_typical | at most 20 us | 17.25 |  |  | model | met |
| loop_count | 12 to 12 | 12.0 | 12.0 | 12.0 | transistor check run | met |
| loop_correction | at least 30 ps | 89.8 | 97.7 | 93.4 | transistor check run | met |
| loop_lead_correction | at least 30 ps | 101.2 | 103.8 | 90.0 | transistor check run | met |
| loop_flat | at most 1 ps | 0.087 | 0.339 | 0.398 | transistor check run | met |
| power_design | at most 8 mW | 1.223 |  |  | transistor check run | met |
| tuning_pole | at least 20 MHz | 49.8 | 36.3 | 60.4 | transistor check run | met |

## Tools

The project needs these on the machine:

| Tool | Use |
|---|---|
| ngspice 45 with the kit's OSDI models | every simulation of the circuits |
| IHP SG13G2 kit under `$PDK_ROOT` (`ihp-sg13g2`) | devices, corners and the load flops |
| Icarus Verilog 13 (`iverilog`, `vvp`) and Verilator 5 | the logic bench, the reset test and the model |
| `signoff` | the project's sign-off, which runs the benches at tt, ss and ff and holds every figure to the specification |
| Python 3 with numpy, pytest and matplotlib | measurement code, tests and plots; `make` installs them from `requirements.txt` |
| Magic 8.3 with the kit's `ihp-sg13g2.magicrc` | draws the ring, band legs and bias from their scripts |
| KLayout's Python module (`$PYTHON_EXE` and `klayout` in `requirements.txt`) | adds the resistor marker layer to the drawn GDS, its tests, and the layout plot |
| GNU make | the targets below |

`signoff` judges what the project builds, and its last line is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is listed in `signoff/pending`, which is where Tapro stands now.

## Getting started

On a fresh machine two commands do the whole set-up and the main job:

```
make loop    # closed loop at tt, the settling run and the transistor check, about 20 minutes, then doc/lock_transient.png
make test    # tests of the measurement code
```

Other targets:

| Target | What it does |
|---|---|
| `make sim BENCH=pump CORNER=ss` | one bench at one corner, exactly as sign-off runs it |
| `make signoff` | the whole sign-off, every bench at every corner |
| `make behavioural` | the loop on behavioural stand-ins, see `bench/behavioural/README.md` |
| `make layout` | the drawn cells' GDS under `build/layout/` from their scripts under `layout/`, which share the drawing procedures of `layout/blocks.tcl` |
| `make extracted` | Magic's extraction of the drawn cells under `build/extracted/`, and the same with each device's identical fingers folded into one under `build/merged/`, which the benches of `signoff/tapro.toml` simulate |
| `make layout_plot` | `doc/layout.png` from the drawn cells |
| `make datasheet` | `doc/datasheet.md`, the tuning curves and the lock transient from the last whole sign-off run |

CI runs `.ci/run`, which installs what it uses, runs `make test`, builds the drawn cells and their folded extraction with `make extracted`, runs `signoff run` whole on every configuration in `signoff/`, prints `signoff/pending`, and prints the CPU minutes of the sign-off runs, which must stay under 200 so that a 2-core machine finishes within CI's 120 minutes. signoff runs one simulation on each core that it may use, and on the 8-core machine that CI runs on, eight runs at once each took about 1.5 times the CPU time of the same run alone, and four at once about 1.2 times, so `.ci/run` gives the sign-off four cores with `taskset`.

## Benches

| Bench | Files | Figures |
|---|---|---|
| vco | benches/vco.sp, benches/vco_post.py | control voltage for 400, 500 and 600 MHz in the best band, pulse ratio while band code and taps switch, drift at a fixed band code, Kvco/f and frequencies of every band |
| supply | benches/supply.sp, benches/supply_post.py | clkout edge deviation, peak to peak, for 10 mV at 100 MHz on AVDD at 600 MHz, with the floor of the same run before the ripple starts, the band, vctrl and frequency used, and the supply term at 100 MHz in phase (row supply_term, within 150 MHz/V either way) and in quadrature |
| powerdown | benches/powerdown.sp, benches/powerdown_post.py | AVDD current of the core and buffer with en low, distance of each phase from its rail, time from en rising to a ring within 1% of its settled period |
| pfd | benches/pfd.sp, benches/pfd_post.py | net pump charge against phase through the real detector, each phase held for two cycles: gain near zero over gain far out, UP when the reference leads, offset under mismatch |
| pump | benches/pump.sp, benches/pump_post.py | pulse transfer slope and Q0 of each side, Icp at every code, bleed and assist currents, UP/DN match at AVDD 1.14 V, time from pump_en to the first right pulse, and the net current with both switches open over vctrl 0.25 to 0.95 V, every code and both supply ends, with pump_en high and low |
| detector | benches/detector.sp, benches/detector_post.py | mean pump current with fb from div456 20% fast and slow at each N, over four whole beats at four start phases in one run a case |
| divider | benches/divider.sp, benches/divider_post.py | div2 at 1.3 GHz and 150 MHz through the buffer, every modulus and a change at 650 MHz, fb duty at each N, delays |
| taps | benches/taps.sp, benches/taps_post.py | worst vctrl error 1 us after any tap change, settling time of each change |
| model | benches/model.py | every leaf measured at the corner, then the model with the logic at N = 8, 10 and 12: bandwidth of the jitter transfer, crossover, phase margin with the sampling delay, lock time, and the gap to the loop fit; then the jitter estimate at each N from the ring's impulse sensitivity and the devices' .noise, with each source's share and the periodic dither of the pump's static current; the static phase error with the lock point moved to 0.3 to 0.9 V |
| loop | benches/loop.py, benches/loop_settling.spice | the band nearest 600 MHz from every band at the mid tap, and trim and lock voltage from that band's curve, the oscillator fitted to three runs of the whole loop's own transistor ring, the settling run at N = 12 from a 0.5 ns phase step with that oscillator and behavioural dividers (locked cycles, settling, static phase error, spur, vctrl ripple), the ring's lag from vctrl to frequency and the pole it gives (row tuning_pole, at least 20 MHz), the whole loop on transistors started flat from its lock with a step of +100 ps and one of -100 ps (trend before each step, ring cycles per fb cycle, correction of each step, power against the locked 14 mW and the plan's own 8 mW), the blocks measured near lock for the model and the model's response to the same steps, run minutes and device count |
| osc (in `signoff/tapro_osc.toml`) | benches/osc.sp, benches/osc_post.py | on Magic's extraction of the drawn ring, band legs and bias, loaded by the buffer: the band nearest 600 MHz at 0.6 V and the control voltage that gives 600 MHz in it |
| logic | benches/logic.py | the self-checking bench of tapro_ctrl around the model (35 cases) under Icarus and Verilator, and the reset test in Icarus |

The whole transistor loop outgrew the 30 minutes a corner above which the specification lets two runs serve (`doc/failures/loop-whole-run-time.md`), so every corner takes the two-run pair, and that choice is fixed in `signoff/tapro.toml`. The settling run keeps the reference buffer, detector, pump, filter and taps on transistors. Two runs of bias, band legs, ring and buffer give the presets, one with every band at AVDD/2 for the band nearest 600 MHz there, and the model bench's oscillator run of that band's half of the bands, stopped at the end of that band, so that its curve is the model bench's own to the last digit. The settling run's oscillator follows the parabola through three transistor runs of the whole loop's own ring, 60 mV apart about the lock voltage of that curve, and fb's phase is the integral of f/N against the ideal reference clock, so the run needs no time step of the ring's. It runs 2.4 us past its step at every corner and gives the lock, static phase error, spur and ripple figures, the spur from the edges that the fitted ring's phase gives. The bench stops with an error if vctrl leaves the span of the fitted points. The behavioural oscillator follows vctrl through the first-order lag that a transistor run of the ring shows at that corner, 2.6 to 4.4 ns. The check then runs the whole loop on transistors with the pump on from the start. Its vctrl is corrected by one transistor run of the ring, so the transistor ring starts at 600 MHz, and its reference starts at the transistor loop's own static phase, which two short trial runs find. After six flat cycles (row loop_flat holds the trend under 1 ps a cycle) the reference steps by 100 ps, later in one run and earlier in the other, and ten cycles follow. The bench prints the ring cycles between fb edges (row loop_count), how much of each step the loop takes back with the right sign (rows loop_correction and loop_lead_correction) and the power. The model then runs from the same start through the same steps, from the filter, detector, pump and delays measured near lock, and row model_agreement holds the largest gap between the two responses at every corner (`doc/failures/loop-check-start.md`).

The serializer load in the vco, supply, powerdown, divider, loop and osc benches is `benches/flop_clock_pin.spice`, the two clock inverters of sg13g2_dfrbp_1 with the latch gates they drive as capacitors, since a flop that holds its data loads its clock pin through nothing else. It draws the same charge each edge as the kit's cell to 1 part in 10^5. With it, the vco, divider and supply benches at tt (`signoff sim` on a copy of commit 0e21d01 with the stand-in) gave the rows of CI's run on commit 1a250b7 with the whole cells to within 0.1% (reach_600 0.5925 V against 0.5921 V, supply_edge_deviation 26.01 ps against 26.02 ps), and the vco bench took 280 s with four other runs beside it, against 988 s in that CI run.

The supply bench holds the oscillator core, the buffer with its real load and the wire loads of `spice/tapro_pll.spice`, with vctrl on the loop filter. AVDD reaches the block through the planned 1 ohm strap and the block's own 5 pF of cap_cmim, whose corner lies near 30 GHz, so the 10 mV of ripple arrives whole. The deck finds its own operating point at each corner. It picks the band nearest 600 MHz at 0.6 V from band 3's frequency there and the plan's (5 + code) law, and finds vctrl in that band by a short secant search, and the operating point then holds vctrl there through 100 Mohm, which leaves only the filter to hold it at 100 MHz. One run at 200 steps a 600 MHz cycle gives 10 ns without ripple, whose edge deviation is the measurement's floor, and then eight ripple periods after one to settle. The edge deviation is measured by `tapro/edges.py` against the least-squares line through the rising edges.

## Drawn oscillator core

The ring, band legs and bias are drawn by one short Magic script each under `layout/`, from the kit's device generators, with every wire and via painted by coordinates. `signoff/tapro_osc.toml` (kind analog) holds the three cells to the kit's DRC deck, to an LVS match against their schematics and to the row extracted_reach_600 on the capacitance-only extraction, and plants a layout fault that LVS must catch. `doc/layout.md` describes the cells and their checks.

![The drawn ring, band legs and bias](doc/layout.png)

The measurement code lives in `tapro/` and its tests in `tests/`. The design review is in `doc/design_review.rst`, each design failure met so far has a note in `doc/failures/`, and the recorded attempts at rows still missed are in `doc/attempts/`.
