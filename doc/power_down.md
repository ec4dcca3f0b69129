# Power-down and start-up of the oscillator core

With en low the ring must stop in a static state with every phase at a rail, so the buffer behind ph4 draws no crowbar current and the core draws only leakage. The bias, the bands and the ring each take en and make their own inverse of it with a minimum inverter.

## Power-down devices

The bias and the bands turn their currents off, and the ring holds its starve lines and phases. The starves then cut every stage off from both rails, so the pulls on the phases only have to hold against leakage and are of minimum size.

| Cell | Device | With en low |
|---|---|---|
| tapro_bias | Xpo, Xno | vbp held at avdd and vbn at vss |
| tapro_bias | Xcpo, Xcno | the Vgs/R cell held off |
| tapro_bias | Xnk | the start-up kick held off |
| tapro_bands | Xnse | the V-to-I cut from its resistor |
| tapro_bands | Xpo, Xsd, Xsl5 | the mirror and its base leg off |
| tapro_bands | Xnto | tune pulled to vss, which turns the NMOS starves off |
| tapro_ring | Xpv | vp held at avdd, which turns the PMOS starves off |
| tapro_ring | Xh0, Xh2 | ph0 and ph2 held high |
| tapro_ring | Xh1, Xh3, Xh4 | ph1, ph3 and ph4 held low |

Each phase is held at the level its input stage agrees with, except ph4. A five-stage ring has no state that every stage agrees with, so stage 5 would drive ph4 high. Its starves are off, and the minimum NMOS pull holds ph4 low against their leakage, which keeps the buffer's input at vss.

## Start-up

When en rises the pulls release the phases, vp and tune, and the bias kick starts the beta multiplier, which in turn starts the Vgs/R cell. The bands then drive the tune diode and the ring starts from its held state with no kick on the phases. The lock-time budget gives the bias and the mid tap 50 reference cycles (1 us) to settle, and the ring needs well under a tenth of that.

For its first few hundred nanoseconds the bands drive their filtered static line from a diode 24 times the reference, with the filter shorted, because the reference alone would take several microseconds to pull the legs' gates down. A timer on en ends this fast start through a NOR, whose output is the node `fast`. From then on the line must hold the ring within 0.5% of its settled frequency, because BAND's first count follows some 0.7 us later and the band search, both trim counts and ASSIST all read the ring as it will stay. The fast start must also fire only once per enable, so that ripple on AVDD near the release cannot drive the line again.

## Bench

The powerdown bench (`benches/powerdown.sp` and `benches/powerdown_post.py`) holds tapro_bias, tapro_bands, tapro_ring and tapro_buffer with the buffer's real load and the wire loads of tapro_pll. en comes from an sg13g2_buf_1 on DVDD behind a 50 ohm source with 100 ps edges. Every run starts from the operating point with en low, which is the settled power-down state. The bench makes six runs, a start-up run, a release run and four first count runs.

### Start-up run

The band is the one each corner uses for about 600 MHz at vctrl = 0.6 V (3 at tt, 4 at ss, 2 at ff), and vctrl is held at 0.6 V by the charge on the loop filter. en rises at 10 ns, stays high for 190 ns and falls again, and the run ends 25 ns later. The time step is at most 30 ps. The post takes the following figures.

| Figure | How it is taken |
|---|---|
| off_current_ua | mean AVDD current of the bias, bands, ring and buffer over 5 ns ending 3 ns before en crosses DVDD/2 |
| rail_pct | largest distance of ph0 to ph4 and of the buffer's inner node from the nearer rail, in that window and in the last 5 ns of the run, over AVDD |
| startup_ns | from en crossing DVDD/2 to the end of the first clkout period after which every period is within 1% of the settled one |
| settled_mhz | the settled frequency, the mean of the last 20 periods ending 3 ns or more before en falls |

The last 20 periods must agree within 0.2% between their two halves, or the post fails. A ring that has not settled 190 ns after en therefore fails the bench instead of giving a start-up time. The window after en falls is used for the phases alone. There the phases are at their rails within 20 ns, but charge still drains from the ring's inner nodes for tens of nanoseconds and keeps the current near 1 uA.

### Following the sequencer

The other five runs set the core up as the sequencer does in BIAS and BAND. The band code is 4, the code of BAND's first count, and the mid tap holds vctrl at AVDD/2 from en rising. On the charge of the loop filter alone vctrl leaked away slowly enough to move tune by about 0.4 mV in 100 us at ss and 125 C, which would have spoilt a plateau measured that late.

BIAS lasts 50 reference cycles from the edge before the one that raises en, and BAND waits two more before it takes the fb count at the start of its first window. The count is sampled on the falling reference edge and read one edge later, so the first window covers fb from 49.5 to 81.5 reference cycles after the edge that raised en, 0.99 to 1.63 us (`rtl/tapro_ctrl.sv` and `rtl/tapro_fb_counter.sv`).

A ring running for hundreds of microseconds cannot be simulated here, at about 35 time steps a nanosecond. The bench therefore stops the ring with an ideal switch from ph0 to AVDD while the bias and the bands run on, and lets it go only for short bursts. The ring meets the bands only at the starve gates on tune, so the static line and tune move as they would under a running ring. Open, the switch adds no load to ph0. A burst lets the ring go 8 ns before the stretch it is measured over, which is 10 ns long. The ring's first period after release is up to about 1% long and the next ones settle within a few periods, but the ring's own pull on tune goes on settling through the stretch, by about 0.1% at most. That offset is the same in every burst of a run, because each is measured at the same time after release, so it drops out of the comparisons below. A burst whose two halves differ by more than 0.3% fails the post.

With the ring stopped, these runs let the simulator choose its time step by the local truncation error (trtol = 4) instead of capping it at 30 ps. Bursts then take about 45 to 60 steps a nanosecond, and the 200 us between them take a few hundred steps. These runs integrate by Gear's rule, and each starts from a fresh copy of the circuit. With the trapezoidal rule, steps of a few nanoseconds that met the fast start's release made it ring on the stiff inner nodes of the en buffer until the step fell to nothing, at ss and 125 C, also with its damping set to xmu = 0.49. Gear's rule at trtol = 4 put that burst 0.03% slower than the trapezoidal rule at trtol = 2, an offset that is the same in every burst of a run.

We checked a burst against a ring left running from en rising, at ss and 125 C with AVDD 1.26 V and DVDD 1.14 V, over the 10 ns from 0.97 us after en. The burst gave 612.04 MHz and the running ring 612.06 MHz, both with the trapezoidal rule at trtol = 2 (ngspice on the bench's ss deck of the schematic before the band legs' repair). The running ring took 451 s of ngspice for its first microsecond.

### Release run

The release run is at the corner's own temperature and supplies, with 10 mV at 100 MHz on AVDD from the start. en stays high for 800 ns, and the ring is held throughout, since only the bands' own timer and NOR make `fast`. The time step is at most 0.5 ns, 20 a ripple period.

| Figure | How it is taken |
|---|---|
| fast_pulses | rising crossings of `fast` through AVDD/2 while en is high, each counted once it has gone 2% of AVDD past mid-rail |
| release_ns | from en crossing DVDD/2 to the last falling crossing of `fast` |
| release_fall_ns | from the last fall of `fast` through 80% of AVDD to its next fall through 20% |
| fast_after_release_mv | highest level of `fast` from its first dip below 10% of AVDD after the release until en falls |

`fast` must have fallen for good 200 ns before en falls, or the post fails, so that a late second pulse cannot go unseen. The small hysteresis of the count matters for a slow release, which may wander back over mid-rail by only a few tens of millivolts while every switch on `fast` is half on.

### First count runs

Four runs at the corner's process take both temperature ends, -40 and 125 C, each with AVDD 1.26 V and DVDD 1.14 V and with AVDD 1.14 V and DVDD 1.26 V, the two ends of the supplies' range. The ring is measured in three bursts, at the start of the first count's window (0.99 us after en) and at 100 and 200 us. The line's filter, near 8 kHz, has a time constant of about 20 us, so the last two bursts are five time constants apart, and a line still settling shows as a difference between them. They must agree within 0.1%, or the post fails. The later one is the settled frequency.

| Figure | How it is taken |
|---|---|
| first_count_error_pct | the largest of the four runs' shifts, by magnitude |
| first_count_shift_pct_RUN | frequency at the start of the first count over the settled one, less 1, in percent |
| first_count_settled_mhz_RUN | settled frequency, from the burst at 200 us |
| plateau_shift_pct_RUN | frequency at 200 us over that at 100 us, less 1, in percent |

The runs are named cold or hot and avdd_high or avdd_low. The start of the window is where a line still settling lies furthest from its plateau, so the shift there bounds the error of the count over the whole window.

## Results

Every figure in this table is from the schematic, with junction areas and estimated wire loads, by `signoff sim signoff/tapro.toml powerdown --corner C` on the tree of commit ef9730f. Each run took 1.0 to 1.4 CPU minutes. The bench now simulates the drawn core's extraction, and the datasheet gives its figures from the last whole sign-off run.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| powerdown_current | at most 5 uA | 0.019 | 0.247 | 0.012 |
| powerdown_rails | at most 5 % | 0.025 | 0.059 | 0.015 |
| startup | at most 1000 ns | 48.1 | 57.1 | 40.7 |
| settled frequency (MHz) | | 604.8 | 595.1 | 601.1 |

The off current is largest at ss, where the corner is at 125 C. The bound of 5 uA lies between the leakage of the core's 1,210 um of device width, near 1 uA at about 1 nA per um in the kit's models at ss and 125 C, and the smallest crowbar path, the buffer's 1 um input NMOS at mid-rail, which draws about 12 uA there.

The fault `ring_hold_on_tune` puts the ring's vp hold on tune instead. The patch makes the same slip in the schematic and in the layout script, as a layout drawn from a wrong schematic would be, so the patched ring still passes DRC and LVS against its patched schematic (`signoff run signoff/tapro_osc.toml --only drc,lvs` on a copy of commit 3a35a2a with the patch applied). On the schematic at tt the fault gave an off current of 204.9 uA and left ph4 73 mV above vss after en fell, 6.1% of AVDD, while the start-up stayed at 45.8 ns (`signoff sim signoff/tapro.toml powerdown --corner tt` on a patched copy of commit ef9730f). The bench now simulates the drawn core's extraction, which the fault's copy rebuilds with `make extracted` from the patched layout script. There the fault gave 204.9 uA, ph4 64.7 mV above vss (5.4% of AVDD) and a start-up of 69.95 ns (the same command on a patched copy of commit b526a1f with the folded extraction). An operating point of the faulted deck with en low puts tune at about 0.18 V and vp at about 0.94 V, so the starves are no longer fully off. The fault is judged on the row powerdown_current_typical, which holds the same bound at tt alone, so that it reruns the bench at one corner.

### The redesigned core

These figures are from the schematic of the redesigned core before the repair of the band legs' fast start, by `signoff sim build/schematic.toml powerdown --corner C`, where `build/schematic.toml` is `signoff/tapro.toml` without its drawn cells, on the tree of this bench. The first count row misses at every corner, as the leakage into the static line after the release predicts.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| off_current_ua | at most 5 uA | 0.308 | 2.699 | 0.353 |
| rail_pct | at most 5 % | 0.103 | 0.594 | 0.132 |
| startup_ns | at most 1000 ns | 107.2 | 125.7 | 100.6 |
| settled_mhz | | 590.8 | 620.8 | 509.6 |
| first_count_error_pct | at most 0.5 % | 3.072 | 0.912 | 11.67 |
| first_count_shift_pct_cold_avdd_high | | 0.887 | 0.488 | 1.189 |
| first_count_shift_pct_cold_avdd_low | | 1.035 | 0.611 | 1.245 |
| first_count_shift_pct_hot_avdd_high | | 3.072 | 0.912 | 11.67 |
| first_count_shift_pct_hot_avdd_low | | -2.444 | -0.031 | -7.291 |
| largest plateau_shift_pct, by magnitude | at most 0.1 % | 0.031 | 0.012 | 0.011 |
| fast_pulses | exactly 1 | 1 | 1 | 1 |
| release_ns | | 288.2 | 286.5 | 275.3 |
| release_fall_ns | | | | 30.85 |
| fast_after_release_mv | | 113.9 | 117.3 | 133.0 |

The ring runs faster at the first count than on its plateau at 125 C with DVDD 1.14 V against AVDD 1.26 V, where the en-driven pull-up on the legs' line leaks, and slower with DVDD 1.26 V against AVDD 1.14 V. Both grow with the leakage from ss to tt to ff, up to 11.7% and -7.3% at ff, and the plateau at 100 and 200 us agrees within 0.031% everywhere, so the line has settled by then. With ripple on AVDD, `fast` took 31 ns to fall at ff and came back up to 114 to 133 mV after its release, short of a second pulse at this phase of the ripple. The fall time was read afterwards from the ff run's table, and the count with its present hysteresis gave one pulse there too. Runs of the release alone at ff with the ripple delayed by a quarter, a half and three quarters of its period also gave one pulse, falls of 25 to 31 ns and bumps of 121 to 146 mV, so this bench does not show a second pulse on this schematic at any of those phases.

The whole bench took 3.0, 3.7 and 2.9 CPU minutes at tt, ss and ff on the schematic, with other simulations beside it, where the start-up run alone, the whole bench before, took 0.7 at ss. The four first count runs take most of that, in twelve bursts of 18 ns of running ring and the held stretches between them.

### After the repair of the band legs and the bias

The same bench on the schematic with the repaired band legs and bias (`signoff sim build/schematic.toml powerdown --corner C` after the merge of both repairs) gives no figures through signoff at any corner. The start-up run's ring is still speeding up 190 ns after en, by 1.33%, 1.33% and 0.78% over its last 20 periods at tt, ss and ff, so the post stops there as it is meant to. With the band legs of commit 9b440d8, one step short of their repair, and the bias of the redesigned core, the start-up at ff was 114.3 ns, while the same legs with the repaired bias of commit 714a111 left the ring 0.43% off over its last 20 periods (the same command on scratch copies). The slower start therefore comes from the repaired bias. The figures below were read from the same runs' tables with the post's own functions.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| off_current_ua | at most 5 uA | 0.309 | 2.756 | 0.354 |
| rail_pct | at most 5 % | 0.150 | 1.406 | 0.120 |
| first_count_error_pct | at most 0.5 % | 1.165 | 0.855 | 1.029 |
| first_count_shift_pct_cold_avdd_high | | -0.058 | 0.406 | 0.382 |
| first_count_shift_pct_cold_avdd_low | | -1.165 | 0.468 | -0.733 |
| first_count_shift_pct_hot_avdd_high | | 0.348 | -0.855 | 1.029 |
| first_count_shift_pct_hot_avdd_low | | -0.843 | -0.805 | 0.747 |
| largest plateau_shift_pct, by magnitude | at most 0.1 % | 0.032 | 0.052 | 0.034 |
| fast_pulses | exactly 1 | 1 | 1 | 1 |
| release_ns | | 287.9 | 287.3 | 275.0 |
| release_fall_ns | | 0.179 | 0.176 | 0.144 |
| fast_after_release_mv | | 84.1 | 49.4 | 48.3 |

The release now falls in under 0.2 ns and fires once. The first count row still misses at every corner, by up to 1.17% at tt with AVDD 1.14 V and DVDD 1.26 V at -40 C, and the shifts no longer follow the direction of the supplies, as the leakage of the en-driven devices did before. What is left of the line's movement after the release is the legs' own gate leakage through the filter's resistor, and the fast start's own charge at the release. The runs took 3.8, 4.0 and 3.2 CPU minutes at tt, ss and ff with other simulations beside them.

## Effect on the running ring

The power-down devices add their drain junctions to the phases, vp and tune, about 1 fF a phase. The vco bench at tt (`signoff sim signoff/tapro.toml vco --corner tt` on commit 5a4934e, schematic) shows the ring about 0.3% slower than in the whole sign-off run on commit 8c3d28b, whose ring had no power-down devices.

| Figure at tt | Commit 8c3d28b | Commit 5a4934e |
|---|---|---|
| f at 0.6 V, band 0 (MHz) | 410 | 408.7 |
| f at 0.6 V, band 3 (MHz) | 604 | 602.9 |
| f at 0.6 V, band 7 (MHz) | 830 | 829.2 |
| f at 0 V, band 3 (MHz) | 458 | 456.6 |
| Kvco/f, band 3 (1/V) | 0.61 | 0.606 |
| vctrl_400_v | 0.5622 | 0.5664 |
| vctrl_500_v | 0.6752 | 0.68 |
| vctrl_600_v | 0.5878 | 0.5921 |
| pulse_ratio | 0.8783 | 0.8826 |
| drift_vctrl_min_v | 0.492 | 0.4961 |
| drift_vctrl_max_v | 0.7248 | 0.7282 |
| fmax_mhz | 1024 | 1021.7 |
| ring_ma_600 | 0.5275 | 0.5288 |
| df_davdd_mhz_per_v | 124.1 | 117.1 |

Every row the vco bench holds is still met at tt. The supply coefficient moved the most, by 7 MHz/V. The vco bench has not been run at ss and ff with the power-down devices.
