# Tapro datasheet

Every figure here comes from one whole run of `signoff run signoff/tapro.toml` on commit 8a58fb4. The ring, band legs and bias are Magic's extraction of their drawn layout, capacitance only, with each device's identical fingers folded into one. The other circuits are schematics with junction areas and estimated wire loads. The model bench's loop figures come from the real-number model built on those blocks as measured at each corner. The loop bench's lock, static phase error, spur and ripple figures come from its settling run, whose oscillator and dividers are behavioural and fitted at each corner to the transistor ring, and its fb counts, correction and power from ten reference cycles of the whole loop on transistors. This file is written by `scripts/datasheet.py` from that run's logs and `spec/values.csv`, and is not edited by hand. Corners are tt (1.2 V, 27 C), ss (1.14 V, 125 C, slow resistors and capacitors) and ff (1.26 V, -40 C, fast resistors and capacitors).

## Rows of the specification

| Row | Where | Value | Unit |
|---|---|---|---|
| reach_400 | tt | 0.6331 | V |
| reach_400 | ss | 0.5763 | V |
| reach_400 | ff | 0.4699 | V |
| reach_500 | tt | 0.5448 | V |
| reach_500 | ss | 0.5796 | V |
| reach_500 | ff | 0.5569 | V |
| reach_600 | tt | 0.6687 | V |
| reach_600 | ss | 0.6122 | V |
| reach_600 | ff | 0.6296 | V |
| no_glitch | tt | 0.8735 |  |
| no_glitch | ss | 0.8973 |  |
| no_glitch | ff | 0.8672 |  |
| supply_edge_deviation | tt | 34.592 | ps |
| supply_edge_deviation | ss | 33.158 | ps |
| supply_edge_deviation | ff | 33.473 | ps |
| pfd_gain_near_zero | tt | 0.8869 |  |
| pfd_gain_near_zero | ss | 0.962 |  |
| pfd_gain_near_zero | ff | 0.8612 |  |
| pfd_up_when_reference_leads | tt | 1.0 |  |
| pfd_up_when_reference_leads | ss | 1.0 |  |
| pfd_up_when_reference_leads | ff | 1.0 |  |
| static_phase_error_mismatch | tt sample 1 | 98.11 | ps |
| static_phase_error_mismatch | tt sample 2 | 97.74 | ps |
| static_phase_error_mismatch | tt sample 3 | 97.66 | ps |
| static_phase_error_mismatch | tt sample 4 | 102.2 | ps |
| static_phase_error_mismatch | tt sample 5 | 87.26 | ps |
| static_phase_error_mismatch | tt sample 6 | 108.1 | ps |
| static_phase_error_mismatch | tt sample 7 | 103.5 | ps |
| static_phase_error_mismatch | tt sample 8 | 96.36 | ps |
| static_phase_error_mismatch | tt sample 9 | 75.28 | ps |
| static_phase_error_mismatch | tt sample 10 | 89.06 | ps |
| lock_typical | tt | 76.0 |  |
| lock | tt | 76.0 |  |
| lock | ss | 95.0 |  |
| lock | ff | 76.0 |  |
| static_phase_error | tt | 125.33 | ps |
| static_phase_error | ss | 105.59 | ps |
| static_phase_error | ff | 146.58 | ps |
| reference_spur | tt | -56.7062 | dBc |
| reference_spur | ss | -61.7555 | dBc |
| reference_spur | ff | -52.555 | dBc |
| power | tt | 1.223 | mW |
| model_agreement | tt | 3.88 | % |
| model_agreement | ss | 5.66 | % |
| model_agreement | ff | 7.12 | % |
| bandwidth | tt | 2.0357 | MHz |
| bandwidth | ss | 2.8413 | MHz |
| bandwidth | ff | 1.6086 | MHz |
| phase_margin | tt | 66.44 | deg |
| phase_margin | ss | 62.42 | deg |
| phase_margin | ff | 66.61 | deg |
| jitter | tt | 60.53 | ps |
| jitter | ss | 56.209 | ps |
| jitter | ff | 66.867 | ps |
| jitter_stretch | tt | 60.53 | ps |
| jitter_stretch | ss | 56.209 | ps |
| jitter_stretch | ff | 66.867 | ps |
| lock_time | tt | 17.25 | us |
| lock_time | ss | 17.21 | us |
| lock_time | ff | 18.11 | us |
| logic_bench | tt | 0.0 |  |
| logic_reset | tt | 0.0 |  |
| band_drift_low | tt | 0.512 | V |
| band_drift_low | ss | 0.3672 | V |
| band_drift_low | ff | 0.4608 | V |
| band_drift_high | tt | 0.7204 | V |
| band_drift_high | ss | 0.8406 | V |
| band_drift_high | ff | 0.7615 | V |
| powerdown_current | tt | 0.01861 | uA |
| powerdown_current | ss | 0.2464 | uA |
| powerdown_current | ff | 0.01151 | uA |
| powerdown_rails | tt | 0.02995 | % |
| powerdown_rails | ss | 0.06546 | % |
| powerdown_rails | ff | 0.01906 | % |
| startup | tt | 68.69 | ns |
| startup | ss | 87.17 | ns |
| startup | ff | 56.25 | ns |
| powerdown_current_typical | tt | 0.01861 | uA |
| supply_term | tt | 634.9 | MHz/V |
| supply_term | ss | 590.6 | MHz/V |
| supply_term | ff | 619.6 | MHz/V |
| pfd_frequency_n8 | tt | 1.0 |  |
| pfd_frequency_n8 | ss | 1.0 |  |
| pfd_frequency_n8 | ff | 1.0 |  |
| pfd_frequency_n10 | tt | 1.0 |  |
| pfd_frequency_n10 | ss | 1.0 |  |
| pfd_frequency_n10 | ff | 1.0 |  |
| pfd_frequency_n12 | tt | 1.0 |  |
| pfd_frequency_n12 | ss | 1.0 |  |
| pfd_frequency_n12 | ff | 1.0 |  |
| pump_slope_up | tt | 1.002 |  |
| pump_slope_up | ss | 1.058 |  |
| pump_slope_up | ff | 0.9546 |  |
| pump_slope_dn | tt | 0.937 |  |
| pump_slope_dn | ss | 0.9305 |  |
| pump_slope_dn | ff | 0.9006 |  |
| pump_q0_up | tt | -0.1299 | fC |
| pump_q0_up | ss | -0.2602 | fC |
| pump_q0_up | ff | -0.03425 | fC |
| pump_match | tt | 2.319 | % |
| pump_match | ss | 2.901 | % |
| pump_match | ff | 2.911 | % |
| pump_start | tt | 19.55 | ns |
| pump_start | ss | 19.56 | ns |
| pump_start | ff | 19.54 | ns |
| pump_open_bleed | tt | 1.81 | % |
| pump_open_bleed | ss | 6.797 | % |
| pump_open_bleed | ff | 1.696 | % |
| pump_off_leak | tt | 0.339 | nA |
| pump_off_leak | ss | 7.027 | nA |
| pump_off_leak | ff | 0.2044 | nA |
| div2_top_speed | ff | 1.0 |  |
| div2_low_speed | tt | 1.0 |  |
| div2_low_speed | ss | 1.0 |  |
| div2_low_speed | ff | 1.0 |  |
| div456_n8 | tt | 1.0 |  |
| div456_n8 | ss | 1.0 |  |
| div456_n8 | ff | 1.0 |  |
| div456_n10 | tt | 1.0 |  |
| div456_n10 | ss | 1.0 |  |
| div456_n10 | ff | 1.0 |  |
| div456_n12 | tt | 1.0 |  |
| div456_n12 | ss | 1.0 |  |
| div456_n12 | ff | 1.0 |  |
| div456_modulus_change | tt | 1.0 |  |
| div456_modulus_change | ss | 1.0 |  |
| div456_modulus_change | ff | 1.0 |  |
| div456_duty_n8 | tt | 50.54 | % |
| div456_duty_n8 | ss | 50.79 | % |
| div456_duty_n8 | ff | 50.33 | % |
| div456_duty_n10 | tt | 50.61 | % |
| div456_duty_n10 | ss | 50.78 | % |
| div456_duty_n10 | ff | 50.4 | % |
| div456_duty_n12 | tt | 50.62 | % |
| div456_duty_n12 | ss | 50.76 | % |
| div456_duty_n12 | ff | 50.37 | % |
| taps_settle | tt | 0.09219 | mV |
| taps_settle | ss | 0.708 | mV |
| taps_settle | ff | 0.004852 | mV |
| bandwidth_n8 | tt | 1.928 | MHz |
| bandwidth_n8 | ss | 2.712 | MHz |
| bandwidth_n8 | ff | 1.6086 | MHz |
| bandwidth_n10 | tt | 2.0248 | MHz |
| bandwidth_n10 | ss | 2.8413 | MHz |
| bandwidth_n10 | ff | 1.7978 | MHz |
| bandwidth_n12 | tt | 2.0357 | MHz |
| bandwidth_n12 | ss | 2.6868 | MHz |
| bandwidth_n12 | ff | 1.9635 | MHz |
| phase_margin_n8 | tt | 66.81 | deg |
| phase_margin_n8 | ss | 62.87 | deg |
| phase_margin_n8 | ff | 66.9 | deg |
| phase_margin_n10 | tt | 66.49 | deg |
| phase_margin_n10 | ss | 62.42 | deg |
| phase_margin_n10 | ff | 66.86 | deg |
| phase_margin_n12 | tt | 66.44 | deg |
| phase_margin_n12 | ss | 63.05 | deg |
| phase_margin_n12 | ff | 66.61 | deg |
| lock_time_n8 | tt | 15.47 | us |
| lock_time_n8 | ss | 17.21 | us |
| lock_time_n8 | ff | 18.11 | us |
| lock_time_n10 | tt | 17.25 | us |
| lock_time_n10 | ss | 17.19 | us |
| lock_time_n10 | ff | 16.21 | us |
| lock_time_n12 | tt | 14.73 | us |
| lock_time_n12 | ss | 16.51 | us |
| lock_time_n12 | ff | 17.21 | us |
| model_fit_n8 | tt | 10.23 | % |
| model_fit_n8 | ss | 10.75 | % |
| model_fit_n8 | ff | 3.81 | % |
| model_fit_n10 | tt | 9.87 | % |
| model_fit_n10 | ss | 12.32 | % |
| model_fit_n10 | ff | 4.0 | % |
| model_fit_n12 | tt | 8.76 | % |
| model_fit_n12 | ss | 12.17 | % |
| model_fit_n12 | ff | 13.54 | % |
| model_static_phase_error | tt | 142.04 | ps |
| model_static_phase_error | tt | 142.84 | ps |
| model_static_phase_error | tt | 143.52 | ps |
| model_static_phase_error | tt | 144.06 | ps |
| model_static_phase_error | tt | 144.5 | ps |
| model_static_phase_error | tt | 144.87 | ps |
| model_static_phase_error | tt | 145.19 | ps |
| model_static_phase_error | ss | 118.62 | ps |
| model_static_phase_error | ss | 119.82 | ps |
| model_static_phase_error | ss | 121.01 | ps |
| model_static_phase_error | ss | 122.64 | ps |
| model_static_phase_error | ss | 123.87 | ps |
| model_static_phase_error | ss | 124.87 | ps |
| model_static_phase_error | ss | 125.95 | ps |
| model_static_phase_error | ff | 173.31 | ps |
| model_static_phase_error | ff | 174.54 | ps |
| model_static_phase_error | ff | 175.48 | ps |
| model_static_phase_error | ff | 176.22 | ps |
| model_static_phase_error | ff | 176.83 | ps |
| model_static_phase_error | ff | 177.33 | ps |
| model_static_phase_error | ff | 177.77 | ps |
| lock_time_typical | tt | 17.25 | us |
| loop_count | tt | 12.0 |  |
| loop_count | ss | 12.0 |  |
| loop_count | ff | 12.0 |  |
| loop_correction | tt | 89.8 | ps |
| loop_correction | ss | 97.7 | ps |
| loop_correction | ff | 93.4 | ps |
| loop_lead_correction | tt | 101.2 | ps |
| loop_lead_correction | ss | 103.8 | ps |
| loop_lead_correction | ff | 90.0 | ps |
| loop_flat | tt | 0.087 | ps |
| loop_flat | ss | 0.339 | ps |
| loop_flat | ff | 0.398 | ps |
| power_design | tt | 1.223 | mW |
| tuning_pole | tt | 49.8 | MHz |
| tuning_pole | ss | 36.3 | MHz |
| tuning_pole | ff | 60.4 | MHz |

## Oscillator (vco bench)

The spread is the frequency at ff over that at ss, for the same band at vctrl = 0.6 V.

| Band | f at 0.6 V, tt (MHz) | f at 0.6 V, ss (MHz) | f at 0.6 V, ff (MHz) | spread ff/ss | Kvco/f, tt (1/V) | Kvco/f, ss (1/V) | Kvco/f, ff (1/V) | f at 0 V, tt (MHz) | f at 0 V, ss (MHz) | f at 0 V, ff (MHz) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 392 | 351 | 439 | 1.25 | 0.64 | 0.59 | 0.68 | 293 | 259 | 327 |
| 1 | 456 | 406 | 515 | 1.27 | 0.62 | 0.58 | 0.67 | 343 | 301 | 384 |
| 2 | 518 | 457 | 588 | 1.29 | 0.61 | 0.56 | 0.66 | 390 | 340 | 440 |
| 3 | 576 | 506 | 659 | 1.3 | 0.59 | 0.55 | 0.64 | 437 | 379 | 495 |
| 4 | 632 | 552 | 728 | 1.32 | 0.58 | 0.54 | 0.63 | 481 | 416 | 549 |
| 5 | 687 | 596 | 794 | 1.33 | 0.58 | 0.52 | 0.63 | 525 | 451 | 601 |
| 6 | 739 | 638 | 858 | 1.35 | 0.57 | 0.52 | 0.6 | 567 | 485 | 652 |
| 7 | 788 | 678 | 919 | 1.36 | 0.56 | 0.52 | 0.6 | 607 | 518 | 702 |

| Figure | tt | ss | ff |
|---|---|---|---|
| vctrl_400_v | 0.6331 | 0.5763 | 0.4699 |
| vctrl_500_v | 0.5448 | 0.5796 | 0.5569 |
| vctrl_600_v | 0.6687 | 0.6122 | 0.6296 |
| best_band_400 | 0 | 1 | 0 |
| best_band_500 | 2 | 3 | 1 |
| best_band_600 | 3 | 5 | 2 |
| pulse_ratio | 0.8735 | 0.8973 | 0.8672 |
| drift_vctrl_min_v | 0.512 | 0.3672 | 0.4608 |
| drift_vctrl_max_v | 0.7204 | 0.8406 | 0.7615 |
| fmax_mhz | 971.8 | 797.8 | 1185 |
| ring_ma_600 | 0.56 | 0.5173 | 0.634 |

## Supply rejection, 10 mV at 100 MHz on AVDD (supply bench)

| Figure | tt | ss | ff |
|---|---|---|---|
| edge_pp_ps | 34.59 | 33.16 | 33.47 |
| quiet_edge_pp_ps | 0.03 | 0.035 | 0.035 |
| frequency_mhz | 601.7 | 601.4 | 601.6 |
| band | 3 | 4 | 2 |
| vctrl_v | 0.6647 | 0.7579 | 0.6272 |
| ripple_mhz_per_v | 634.9 | 590.6 | 619.6 |
| ripple_quadrature_mhz_per_v | -7.9 | -32.9 | -28.2 |

## Power-down and start-up of the oscillator core (powerdown bench)

| Figure | tt | ss | ff |
|---|---|---|---|
| off_current_ua | 0.01861 | 0.2464 | 0.01151 |
| rail_mv_buffer_a | 0.0003525 | 0.001599 | 0.0007574 |
| rail_mv_ph0 | 0.06756 | 0.1571 | 0.06519 |
| rail_mv_ph1 | 0.1208 | 0.2021 | 0.08877 |
| rail_mv_ph2 | 0.09738 | 0.1841 | 0.05868 |
| rail_mv_ph3 | 0.06328 | 0.105 | 0.0655 |
| rail_mv_ph4 | 0.3594 | 0.7462 | 0.2402 |
| rail_pct | 0.02995 | 0.06546 | 0.01906 |
| settled_mhz | 578 | 554 | 589.8 |
| startup_ns | 68.69 | 87.17 | 56.25 |

## Phase detector and pump, phase sweep (pfd bench)

| Figure | tt | ss | ff |
|---|---|---|---|
| gain_ratio | 0.8869 | 0.962 | 0.8612 |
| up_leads | 1 | 1 | 1 |
| offset_ps | 98.12 | 66.28 | 124.8 |
| pd_gain_near_ua | 13.88 | 14.06 | 15.33 |
| pd_gain_far_ua | 15.65 | 14.62 | 17.8 |
| up_width_ps | 154.3 | 170.4 | 135.6 |
| dn_width_ps | 0 | 0 | 0 |

Under mismatch at tt, 10 samples with fixed seeds gave offset_ps from 75.28 to 108.1.

## Charge pump (pump bench)

| Figure | tt | ss | ff |
|---|---|---|---|
| icp_ua_t0 | 8.832 | 7.473 | 10.5 |
| icp_ua_t1 | 10.27 | 8.68 | 12.22 |
| icp_ua_t2 | 11.7 | 9.884 | 13.92 |
| icp_ua_t3 | 13.13 | 11.08 | 15.62 |
| icp_ua_t4 | 14.56 | 12.28 | 17.32 |
| icp_ua_t5 | 15.98 | 13.47 | 19.01 |
| icp_ua_t6 | 17.4 | 14.67 | 20.7 |
| icp_ua_t7 | 18.81 | 15.85 | 22.39 |
| slope_up | 1.002 | 1.058 | 0.9546 |
| slope_dn | 0.937 | 0.9305 | 0.9006 |
| q0_up_fc | -0.1299 | -0.2602 | -0.03425 |
| q0_dn_fc | -0.4946 | -0.6005 | -0.2741 |
| match_pct | 2.319 | 2.901 | 2.911 |
| start_ns | 19.55 | 19.56 | 19.54 |
| bleed_na | 102.5 | 79.72 | 132.1 |
| icp_over_bleed | 128.1 | 139 | 118.2 |
| assist_up_ua | 42.42 | 35.79 | 51.19 |
| assist_dn_ua | 47.54 | 40.28 | 55.91 |
| open_bleed_error_pct | 1.81 | 6.797 | 1.696 |
| open_bleed_worst_code | 0 | 0 | 0 |
| open_bleed_worst_avdd_v | 1.26 | 1.14 | 1.26 |
| open_bleed_worst_vctrl_v | 0.25 | 0.25 | 0.25 |
| off_leak_na | 0.339 | 7.027 | 0.2044 |
| off_leak_worst_code | 7 | 7 | 7 |
| off_leak_worst_avdd_v | 1.14 | 1.26 | 1.26 |
| off_leak_worst_vctrl_v | 0.95 | 0.25 | 0.25 |
| up_width_ps_10 | 57.35 | 87.07 | 41.88 |
| up_charge_fc_10 | 0.3528 | 0.5118 | 0.3963 |
| up_width_ps_20 | 70.26 | 98.11 | 49.19 |
| up_charge_fc_20 | 0.7301 | 0.7889 | 0.7053 |
| up_width_ps_40 | 92.29 | 118.7 | 72.51 |
| up_charge_fc_40 | 1.219 | 1.212 | 1.076 |
| up_width_ps_70 | 124.1 | 148.1 | 107.8 |
| up_charge_fc_70 | 1.63 | 1.641 | 1.717 |
| up_width_ps_100 | 153.3 | 179.3 | 135.2 |
| up_charge_fc_100 | 1.995 | 1.994 | 2.078 |
| up_width_ps_150 | 205 | 231.6 | 185.5 |
| up_charge_fc_150 | 2.619 | 2.535 | 2.73 |
| up_width_ps_200 | 254.9 | 281.2 | 235.8 |
| up_charge_fc_200 | 3.277 | 3.049 | 3.447 |
| up_width_ps_300 | 355.1 | 381.5 | 335.8 |
| up_charge_fc_300 | 4.406 | 4.086 | 4.934 |
| up_width_ps_400 | 455.1 | 481.6 | 435.8 |
| up_charge_fc_400 | 5.697 | 5.128 | 6.265 |
| dn_width_ps_10 | 0 | 0 | 0 |
| dn_charge_fc_10 | 0.01249 | 0.06268 | 0.009608 |
| dn_width_ps_20 | 0 | 0 | 0 |
| dn_charge_fc_20 | 0.001266 | 0.006041 | -0.002271 |
| dn_width_ps_40 | 0 | 0 | 17.31 |
| dn_charge_fc_40 | -0.0009983 | 0.0002727 | -0.03136 |
| dn_width_ps_70 | 48.52 | 0 | 70.3 |
| dn_charge_fc_70 | 0.03702 | -0.006066 | -0.7186 |
| dn_width_ps_100 | 89.28 | 83.58 | 98.07 |
| dn_charge_fc_100 | -0.7121 | -0.1887 | -1.11 |
| dn_width_ps_150 | 141.9 | 151.3 | 144.6 |
| dn_charge_fc_150 | -1.298 | -1.027 | -1.757 |
| dn_width_ps_200 | 189.3 | 199.8 | 191.4 |
| dn_charge_fc_200 | -1.866 | -1.494 | -2.421 |
| dn_width_ps_300 | 283.5 | 292.3 | 285.7 |
| dn_charge_fc_300 | -2.972 | -2.416 | -3.728 |
| dn_width_ps_400 | 378.9 | 386 | 383 |
| dn_charge_fc_400 | -4.143 | -3.352 | -5.127 |

## Frequency detection (detector bench)

| Figure | tt | ss | ff |
|---|---|---|---|
| fd_sign_n8 | 1 | 1 | 1 |
| fd_fast_n8_na | -915.4 | -907.4 | -882.6 |
| fd_slow_n8_na | 518.8 | 526 | 881.3 |
| fb_duty_n8_pct | 50.14 | 50.23 | 50.08 |
| fd_sign_n10 | 1 | 1 | 1 |
| fd_fast_n10_na | -879.6 | -881.8 | -1162 |
| fd_slow_n10_na | 534.9 | 561.1 | 920 |
| fb_duty_n10_pct | 50.38 | 50.49 | 50.23 |
| fd_sign_n12 | 1 | 1 | 1 |
| fd_fast_n12_na | -735.8 | -723.7 | -1053 |
| fd_slow_n12_na | 368.7 | 423.7 | 626 |
| fb_duty_n12_pct | 50.26 | 50.33 | 50.11 |

## Dividers and reference buffer (divider bench)

| Figure | tt | ss | ff |
|---|---|---|---|
| div2_ok_1300 | 1 | 1 | 1 |
| div2_ok_low | 1 | 1 | 1 |
| div456_switch_ok | 1 | 1 | 1 |
| div456_ok_n8 | 1 | 1 | 1 |
| fb_duty_pct_n8 | 50.54 | 50.79 | 50.33 |
| fb_delay_ps_n8 | 375.8 | 533.4 | 272.3 |
| fb_delay_from_ph4_ps_n8 | 636.9 | 879.3 | 472.7 |
| div456_ok_n10 | 1 | 1 | 1 |
| fb_duty_pct_n10 | 50.61 | 50.78 | 50.4 |
| fb_delay_ps_n10 | 422.9 | 604.9 | 304.7 |
| fb_delay_from_ph4_ps_n10 | 683.9 | 950.7 | 505 |
| div456_ok_n12 | 1 | 1 | 1 |
| fb_duty_pct_n12 | 50.62 | 50.76 | 50.37 |
| fb_delay_ps_n12 | 425.6 | 608.9 | 307.3 |
| fb_delay_from_ph4_ps_n12 | 686.6 | 954.7 | 507.6 |
| divider_ua | 22.69 | 21.14 | 24.55 |
| refbuf_delay_ps | 48.18 | 60.08 | 39.55 |

## Taps (taps bench)

| Figure | tt | ss | ff |
|---|---|---|---|
| forcing_ua_hi | 148.7 | 126 | 174.9 |
| forcing_ua_lo | 148.7 | 126 | 174.7 |
| forcing_ua_mid | 148.7 | 126 | 174.8 |
| idle_na | 2.067 | 23.11 | 0.371 |
| release_mv_hi | 0.2034 | 0.2035 | 0.2335 |
| release_mv_lo | -0.07015 | -0.007147 | -0.09406 |
| release_mv_mid | 0.02651 | 0.05926 | 0.02112 |
| settle_error_mv | 0.09219 | 0.708 | 0.004852 |
| settle_ns_0v_hi | 485.2 | 640.5 | 365.9 |
| settle_ns_0v_lo | 332.2 | 437.4 | 263.4 |
| settle_ns_0v_mid | 568.8 | 754.1 | 429 |
| settle_ns_hi_lo | 422 | 545.3 | 326.7 |
| settle_ns_hi_mid | 520.2 | 697.7 | 383.3 |
| settle_ns_lo_hi | 447.7 | 587.7 | 338.1 |
| settle_ns_lo_mid | 503.2 | 669.2 | 376.4 |
| settle_ns_mid_hi | 369.5 | 478.8 | 283 |
| settle_ns_mid_lo | 345 | 440.7 | 272 |
| tap_v_hi | 0.8964 | 0.8509 | 0.9423 |
| tap_v_lo | 0.3019 | 0.2873 | 0.3172 |
| tap_v_mid | 0.5992 | 0.5691 | 0.6297 |

## Real-number model, every leaf measured at the corner (model bench)

| Figure | tt | ss | ff |
|---|---|---|---|
| icp_ua_t0 | 8.851 | 7.465 | 10.56 |
| icp_ua_t1 | 10.29 | 8.672 | 12.28 |
| icp_ua_t2 | 11.72 | 9.874 | 13.99 |
| icp_ua_t3 | 13.16 | 11.07 | 15.7 |
| icp_ua_t4 | 14.58 | 12.27 | 17.4 |
| icp_ua_t5 | 16.01 | 13.46 | 19.1 |
| icp_ua_t6 | 17.43 | 14.65 | 20.8 |
| icp_ua_t7 | 18.84 | 15.84 | 22.49 |
| assist_ratio | 3.419 | 3.425 | 3.42 |
| pump_slope_up | 1.124 | 1.169 | 1.071 |
| pump_slope_dn | 1.069 | 1.032 | 1.002 |
| pump_q0_up_fc | -0.2411 | -0.3578 | -0.1147 |
| pump_q0_dn_fc | -0.0543 | 0.1587 | 0.1498 |
| static_on_250mv_na | -100.6 | -72.37 | -129.9 |
| static_off_250mv_na | 0.14 | 6.18 | 0.14 |
| static_on_300mv_na | -101 | -73.07 | -130.4 |
| static_off_300mv_na | 0.08 | 5.82 | 0.1 |
| static_on_350mv_na | -101.3 | -73.62 | -130.8 |
| static_off_350mv_na | 0.07 | 5.52 | 0.09 |
| static_on_400mv_na | -101.6 | -74.14 | -131.1 |
| static_off_400mv_na | 0.07 | 5.23 | 0.08 |
| static_on_450mv_na | -101.8 | -74.63 | -131.4 |
| static_off_450mv_na | 0.06 | 4.95 | 0.07 |
| static_on_500mv_na | -102.1 | -75.19 | -131.7 |
| static_off_500mv_na | 0.04 | 4.56 | 0.06 |
| static_on_550mv_na | -102.3 | -75.94 | -131.9 |
| static_off_550mv_na | 0.03 | 3.98 | 0.05 |
| static_on_600mv_na | -102.5 | -76.47 | -132.1 |
| static_off_600mv_na | 0.02 | 3.61 | 0.04 |
| static_on_650mv_na | -102.6 | -76.95 | -132.3 |
| static_off_650mv_na | 0.02 | 3.27 | 0.03 |
| static_on_700mv_na | -102.8 | -77.48 | -132.5 |
| static_off_700mv_na | 0.01 | 2.86 | 0.02 |
| static_on_750mv_na | -102.9 | -77.9 | -132.6 |
| static_off_750mv_na | 0 | 2.56 | 0.02 |
| static_on_800mv_na | -103 | -78.3 | -132.8 |
| static_off_800mv_na | -0 | 2.26 | 0.01 |
| static_on_850mv_na | -103.1 | -78.71 | -132.9 |
| static_off_850mv_na | -0.01 | 1.95 | -0 |
| static_on_900mv_na | -103.2 | -79.15 | -133 |
| static_off_900mv_na | -0.01 | 1.6 | -0.01 |
| static_on_950mv_na | -103.3 | -79.77 | -133.2 |
| static_off_950mv_na | -0.03 | 1.06 | -0.02 |
| detector_vctrl_v | 0.6644 | 0.6093 | 0.6259 |
| static_held_na | -102.7 | -76.56 | -132.2 |
| detector_phase_ps_0 | -395.4 | -393.4 | -396.8 |
| detector_net_fc_0 | -7.28 | -6.135 | -8.801 |
| detector_phase_ps_1 | -295.4 | -293.2 | -296.7 |
| detector_net_fc_1 | -6.05 | -5.098 | -7.299 |
| detector_phase_ps_2 | -195.2 | -193.2 | -196.8 |
| detector_net_fc_2 | -4.827 | -4.092 | -5.838 |
| detector_phase_ps_3 | -95.23 | -92.86 | -96.59 |
| detector_net_fc_3 | -3.593 | -2.654 | -4.43 |
| detector_phase_ps_4 | -55.61 | -53.5 | -56.93 |
| detector_net_fc_4 | -2.179 | -1.633 | -3.789 |
| detector_phase_ps_5 | -35.65 | -33.48 | -36.86 |
| detector_net_fc_5 | -2.111 | -1.593 | -2.727 |
| detector_phase_ps_6 | -15.49 | -13.64 | -16.89 |
| detector_net_fc_6 | -2.101 | -1.577 | -2.694 |
| detector_phase_ps_7 | 4.59 | 6.68 | 3.2 |
| detector_net_fc_7 | -1.982 | -1.297 | -2.662 |
| detector_phase_ps_8 | 14.75 | 16.76 | 13.24 |
| detector_net_fc_8 | -1.613 | -0.9433 | -2.278 |
| detector_phase_ps_9 | 24.57 | 26.94 | 23.21 |
| detector_net_fc_9 | -1.295 | -0.6639 | -1.914 |
| detector_phase_ps_10 | 34.75 | 37.01 | 33.28 |
| detector_net_fc_10 | -1.048 | -0.4472 | -1.622 |
| detector_phase_ps_11 | 44.84 | 46.85 | 43.32 |
| detector_net_fc_11 | -0.808 | -0.2534 | -1.392 |
| detector_phase_ps_12 | 54.77 | 56.97 | 53.37 |
| detector_net_fc_12 | -0.611 | -0.0789 | -1.177 |
| detector_phase_ps_13 | 64.79 | 67.21 | 63.39 |
| detector_net_fc_13 | -0.4608 | 0.0752 | -1.024 |
| detector_phase_ps_14 | 74.52 | 76.73 | 73.12 |
| detector_net_fc_14 | -0.3095 | 0.2201 | -0.8659 |
| detector_phase_ps_15 | 84.61 | 86.6 | 83.32 |
| detector_net_fc_15 | -0.1678 | 0.373 | -0.6944 |
| detector_phase_ps_16 | 94.5 | 96.78 | 93.08 |
| detector_net_fc_16 | -0.0204 | 0.4718 | -0.5398 |
| detector_phase_ps_17 | 104.6 | 106.7 | 103.1 |
| detector_net_fc_17 | 0.1197 | 0.6057 | -0.3664 |
| detector_phase_ps_18 | 114.4 | 116.5 | 113.2 |
| detector_net_fc_18 | 0.2511 | 0.7374 | -0.2132 |
| detector_phase_ps_19 | 124.5 | 126.7 | 123.1 |
| detector_net_fc_19 | 0.3935 | 0.8323 | -0.0501 |
| detector_phase_ps_20 | 134.6 | 136.5 | 133.2 |
| detector_net_fc_20 | 0.5248 | 0.9622 | 0.1105 |
| detector_phase_ps_21 | 144.6 | 146.6 | 143.2 |
| detector_net_fc_21 | 0.6566 | 1.066 | 0.2424 |
| detector_phase_ps_22 | 154.5 | 156.7 | 153.1 |
| detector_net_fc_22 | 0.7847 | 1.172 | 0.4095 |
| detector_phase_ps_23 | 164.5 | 166.6 | 163.2 |
| detector_net_fc_23 | 0.9207 | 1.303 | 0.5515 |
| detector_phase_ps_24 | 174.4 | 176.5 | 173.2 |
| detector_net_fc_24 | 1.057 | 1.413 | 0.7154 |
| detector_phase_ps_25 | 184.6 | 186.7 | 183.4 |
| detector_net_fc_25 | 1.174 | 1.513 | 0.8702 |
| detector_phase_ps_26 | 204.7 | 206.7 | 203.2 |
| detector_net_fc_26 | 1.441 | 1.76 | 1.17 |
| detector_phase_ps_27 | 234.5 | 236.8 | 233.1 |
| detector_net_fc_27 | 1.847 | 2.075 | 1.626 |
| detector_phase_ps_28 | 264.7 | 266.6 | 263.1 |
| detector_net_fc_28 | 2.226 | 2.398 | 2.092 |
| detector_phase_ps_29 | 304.8 | 306.7 | 303.1 |
| detector_net_fc_29 | 2.752 | 2.852 | 2.702 |
| detector_phase_ps_30 | 404.4 | 406.7 | 403.1 |
| detector_net_fc_30 | 4.042 | 3.977 | 4.251 |
| detector_phase_ps_31 | 504.6 | 506.6 | 503.1 |
| detector_net_fc_31 | 5.344 | 5.072 | 5.787 |
| near_lock_phase_ps | 95.98 | 62.21 | 126.3 |
| near_lock_gain_ua | 14.36 | 15.13 | 16.14 |
| near_lock_gain_ratio | 1.092 | 1.366 | 1.028 |
| refbuf_rise_ps | 48.38 | 62.52 | 37.81 |
| refbuf_fall_ps | 128.9 | 171.3 | 99.33 |
| up_set_ps | 37.5 | 52.28 | 28.59 |
| up_clear_ps | 87.84 | 128.4 | 60.87 |
| dn_set_ps | 60.32 | 83.88 | 43.11 |
| dn_clear_ps | 51.1 | 86.08 | 33.79 |
| pulse_min_ps | 65.09 | 92.86 | 45.52 |
| clkout_delay_ps | 238.2 | 313.8 | 175.1 |
| fb_rise_ps | 661.2 | 928.3 | 484.8 |
| fb_fall_ps | 710.9 | 909.2 | 515.4 |
| ring_start_ns | 75.45 | 90.11 | 61.12 |
| fb_duty_n8_pct | 50.22 | 50.33 | 50.14 |
| fb_duty_n10_pct | 50.25 | 50.32 | 50.15 |
| fb_duty_n12_pct | 50.24 | 50.3 | 50.15 |
| r1_kohm | 20 | 22.43 | 17.84 |
| c0_pf | 39.7 | 43.67 | 35.73 |
| c2_pf | 1.038 | 1.138 | 0.938 |
| tap_lo_v | 0.3019 | 0.2872 | 0.3172 |
| tap_mid_v | 0.5992 | 0.5691 | 0.6297 |
| tap_hi_v | 0.8964 | 0.8509 | 0.9423 |
| tap_vctrl_tau_ns | 118.1 | 161.6 | 86 |
| tap_zero_tau_ns | 120.7 | 165.9 | 86.9 |
| ring_mhz_b0_mid | 392.1 | 344.6 | 448.5 |
| ring_mhz_b1_mid | 456.5 | 398.3 | 526.3 |
| ring_mhz_b2_mid | 518.5 | 449 | 601.6 |
| ring_mhz_b3_mid | 577.5 | 497.3 | 674.5 |
| ring_mhz_b4_mid | 635.2 | 543.6 | 746.2 |
| ring_mhz_b5_mid | 689.5 | 587.3 | 814.1 |
| ring_mhz_b6_mid | 742.1 | 629.7 | 880.5 |
| ring_mhz_b7_mid | 793.1 | 670 | 944.3 |
| band_n8 | 0 | 1 | 0 |
| trim_n8 | 3 | 4 | 1 |
| vctrl_lock_n8_v | 0.6318 | 0.5771 | 0.4668 |
| lock_time_n8_us | 15.47 | 17.21 | 18.11 |
| modulation_n8_ps | 15 | 15 | 15 |
| bandwidth_n8_mhz | 1.928 | 2.712 | 1.609 |
| crossover_n8_mhz | 1.382 | 1.775 | 1.163 |
| phase_margin_n8_deg | 66.81 | 62.87 | 66.9 |
| phase_margin_sampled_n8_deg | 70.64 | 67.96 | 69.96 |
| fit_bandwidth_n8_mhz | 2.125 | 3.004 | 1.67 |
| fit_crossover_n8_mhz | 1.383 | 1.77 | 1.142 |
| fit_phase_margin_n8_deg | 66.8 | 62.92 | 66.88 |
| fit_gap_n8_pct | 10.23 | 10.75 | 3.81 |
| band_n10 | 2 | 3 | 1 |
| trim_n10 | 3 | 5 | 2 |
| vctrl_lock_n10_v | 0.5429 | 0.5797 | 0.5544 |
| lock_time_n10_us | 17.25 | 17.19 | 16.21 |
| modulation_n10_ps | 15 | 15 | 15 |
| bandwidth_n10_mhz | 2.025 | 2.841 | 1.798 |
| crossover_n10_mhz | 1.444 | 1.824 | 1.299 |
| phase_margin_n10_deg | 66.49 | 62.42 | 66.86 |
| phase_margin_sampled_n10_deg | 70.62 | 67.14 | 70.41 |
| fit_bandwidth_n10_mhz | 2.225 | 3.191 | 1.87 |
| fit_crossover_n10_mhz | 1.434 | 1.856 | 1.262 |
| fit_phase_margin_n10_deg | 66.55 | 62.14 | 66.9 |
| fit_gap_n10_pct | 9.87 | 12.32 | 4 |
| band_n12 | 3 | 5 | 2 |
| trim_n12 | 4 | 5 | 3 |
| vctrl_lock_n12_v | 0.6644 | 0.6093 | 0.6259 |
| lock_time_n12_us | 14.73 | 16.51 | 17.21 |
| modulation_n12_ps | 15 | 15 | 15 |
| bandwidth_n12_mhz | 2.036 | 2.687 | 1.964 |
| crossover_n12_mhz | 1.455 | 1.754 | 1.431 |
| phase_margin_n12_deg | 66.44 | 63.05 | 66.61 |
| phase_margin_sampled_n12_deg | 70.67 | 67.79 | 70.65 |
| fit_bandwidth_n12_mhz | 2.214 | 3.014 | 2.229 |
| fit_crossover_n12_mhz | 1.429 | 1.774 | 1.463 |
| fit_phase_margin_n12_deg | 66.58 | 62.88 | 66.52 |
| fit_gap_n12_pct | 8.76 | 12.17 | 13.54 |
| bandwidth_mhz | 2.036 | 2.841 | 1.609 |
| phase_margin_deg | 66.44 | 62.42 | 66.61 |
| lock_time_us | 17.25 | 17.21 | 18.11 |
| static_phase_n8_300mv_ps | 142 | 118.6 | 173.3 |
| static_phase_table_n8_300mv_ps | 142.1 | 118.6 | 173.3 |
| static_phase_n8_400mv_ps | 142.8 | 119.8 | 174.5 |
| static_phase_table_n8_400mv_ps | 142.8 | 119.8 | 174.5 |
| static_phase_n8_500mv_ps | 143.5 | 121 | 175.5 |
| static_phase_table_n8_500mv_ps | 143.5 | 121 | 175.5 |
| static_phase_n8_600mv_ps | 144.1 | 122.6 | 176.2 |
| static_phase_table_n8_600mv_ps | 144.1 | 122.7 | 176.2 |
| static_phase_n8_700mv_ps | 144.5 | 123.9 | 176.8 |
| static_phase_table_n8_700mv_ps | 144.5 | 123.9 | 176.8 |
| static_phase_n8_800mv_ps | 144.9 | 124.9 | 177.3 |
| static_phase_table_n8_800mv_ps | 144.9 | 124.9 | 177.3 |
| static_phase_n8_900mv_ps | 145.2 | 126 | 177.8 |
| static_phase_table_n8_900mv_ps | 145.2 | 126 | 177.8 |
| static_phase_n10_300mv_ps | 142 | 117.4 | 166.8 |
| static_phase_table_n10_300mv_ps | 142.1 | 117.4 | 166.8 |
| static_phase_n10_400mv_ps | 142.8 | 118.5 | 167.8 |
| static_phase_table_n10_400mv_ps | 142.8 | 118.5 | 167.8 |
| static_phase_n10_500mv_ps | 143.5 | 119.5 | 168.5 |
| static_phase_table_n10_500mv_ps | 143.5 | 119.5 | 168.5 |
| static_phase_n10_600mv_ps | 144.1 | 121 | 169.1 |
| static_phase_table_n10_600mv_ps | 144.1 | 121 | 169.1 |
| static_phase_n10_700mv_ps | 144.5 | 122.1 | 169.6 |
| static_phase_table_n10_700mv_ps | 144.5 | 122.1 | 169.6 |
| static_phase_n10_800mv_ps | 144.9 | 123 | 170 |
| static_phase_table_n10_800mv_ps | 144.9 | 123.1 | 170 |
| static_phase_n10_900mv_ps | 145.2 | 124.1 | 170.3 |
| static_phase_table_n10_900mv_ps | 145.2 | 124.1 | 170.3 |
| static_phase_n12_300mv_ps | 138.8 | 117.4 | 161.8 |
| static_phase_table_n12_300mv_ps | 138.8 | 117.4 | 161.8 |
| static_phase_n12_400mv_ps | 139.6 | 118.5 | 162.7 |
| static_phase_table_n12_400mv_ps | 139.6 | 118.5 | 162.7 |
| static_phase_n12_500mv_ps | 140.2 | 119.5 | 163.4 |
| static_phase_table_n12_500mv_ps | 140.2 | 119.5 | 163.4 |
| static_phase_n12_600mv_ps | 140.7 | 120.9 | 164 |
| static_phase_table_n12_600mv_ps | 140.7 | 121 | 164 |
| static_phase_n12_700mv_ps | 141 | 122.1 | 164.4 |
| static_phase_table_n12_700mv_ps | 141.1 | 122.1 | 164.4 |
| static_phase_n12_800mv_ps | 141.4 | 123 | 164.8 |
| static_phase_table_n12_800mv_ps | 141.4 | 123.1 | 164.8 |
| static_phase_n12_900mv_ps | 141.7 | 124.1 | 165.2 |
| static_phase_table_n12_900mv_ps | 141.7 | 124.1 | 165.2 |
| static_phase_error_300mv_ps | 142 | 118.6 | 173.3 |
| static_phase_error_ps | 145.2 | 126 | 177.8 |
| static_phase_error_400mv_ps | 142.8 | 119.8 | 174.5 |
| static_phase_error_500mv_ps | 143.5 | 121 | 175.5 |
| static_phase_error_600mv_ps | 144.1 | 122.6 | 176.2 |
| static_phase_error_700mv_ps | 144.5 | 123.9 | 176.8 |
| static_phase_error_800mv_ps | 144.9 | 124.9 | 177.3 |
| static_phase_error_900mv_ps | 145.2 | 126 | 177.8 |
| static_phase_minutes | 0.24 | 0.26 | 0.26 |
| kicks | 24 | 24 | 24 |
| ring_noise_devices | 51 | 51 | 51 |
| kick_fit_residual_fs | 8.5 | 8.94 | 6.98 |
| kick_ring_mhz | 601.8 | 602.7 | 601.2 |
| isf_peak_ps_per_fc | 2.632 | 2.597 | 2.595 |
| isf_mean_ps_per_fc | 0.4137 | 0.3552 | 0.2116 |
| ring_free_l1mhz_dbc | -89.69 | -90.42 | -89.68 |
| reference_edge_fs | 30.47 | 46.22 | 20.39 |
| jitter_ring_n8_ps | 14.85 | 11.69 | 16.75 |
| jitter_bias_n8_ps | 57.7 | 54.92 | 64.66 |
| jitter_pump_n8_ps | 1.907 | 1.537 | 2.249 |
| jitter_r1_n8_ps | 2 | 2.033 | 2.099 |
| jitter_reference_n8_ps | 0.0102 | 0.0176 | 0.0063 |
| jitter_n8_ps | 59.65 | 56.21 | 66.87 |
| dither_pp_n8_ps | 3.017 | 2.105 | 4.054 |
| dither_rms_n8_ps | 0.908 | 0.633 | 1.222 |
| jitter_ring_n10_ps | 14.45 | 11.3 | 15.52 |
| jitter_bias_n10_ps | 58.71 | 51.46 | 59.25 |
| jitter_pump_n10_ps | 1.923 | 1.49 | 2.171 |
| jitter_r1_n10_ps | 2.042 | 1.908 | 1.949 |
| jitter_reference_n10_ps | 0.0104 | 0.0181 | 0.0066 |
| jitter_n10_ps | 60.53 | 52.74 | 61.32 |
| dither_pp_n10_ps | 3.125 | 2.18 | 4.36 |
| dither_rms_n10_ps | 0.94 | 0.655 | 1.314 |
| jitter_ring_n12_ps | 14.49 | 11.67 | 13.88 |
| jitter_bias_n12_ps | 52.87 | 50.13 | 50.95 |
| jitter_pump_n12_ps | 1.842 | 1.475 | 1.929 |
| jitter_r1_n12_ps | 1.838 | 1.856 | 1.707 |
| jitter_reference_n12_ps | 0.0104 | 0.0176 | 0.0071 |
| jitter_n12_ps | 54.88 | 51.53 | 52.87 |
| dither_pp_n12_ps | 3.05 | 2.085 | 4.473 |
| dither_rms_n12_ps | 0.918 | 0.626 | 1.348 |
| jitter_worst_n | 10 | 8 | 8 |
| jitter_ps | 60.53 | 56.21 | 66.87 |
| jitter_minutes | 1.77 | 1.49 | 1.38 |
| model_minutes | 6.97 | 6.5 | 7.09 |
| bench_wall_minutes | 6.98 | 6.51 | 7.09 |

## Closed loop at N = 12 (loop bench, the settling run with a behavioural oscillator and dividers, and ten reference cycles on transistors)

power_avdd_mw is tapro_pll on AVDD. power_dvdd_mw is the clock pins of the load's eight flops, the only load on DVDD in the run, and power_mw is the sum of the two. tapro_ctrl is not simulated, and its power is included in none of them.

| Figure | tt | ss | ff |
|---|---|---|---|
| tuning_lag_ps | 3195 | 4381 | 2634 |
| tuning_pole_mhz | 49.8 | 36.3 | 60.4 |
| tuning_gain_mhz_per_v | 349.4 | 319.7 | 392.4 |
| lag_run_minutes | 0.67 | 0.7 | 0.69 |
| preset_band | 3 | 5 | 2 |
| preset_trim | 4 | 5 | 3 |
| preset_count_difference | 43 | 39 | 51 |
| preset_estimate_mhz | 600.1 | 601 | 599.4 |
| preset_vctrl_v | 0.6642 | 0.6061 | 0.6275 |
| fit_low_mhz | 579.1 | 581.6 | 575.9 |
| fit_centre_mhz | 600.1 | 601 | 599.4 |
| fit_high_mhz | 620.8 | 620 | 622.7 |
| fit_gain_mhz_per_v | 346.9 | 320 | 389.7 |
| near_lock_minutes | 1.13 | 1.16 | 1.2 |
| settling_run_minutes | 1.3 | 1.4 | 1.4 |
| locked_cycles | 76 | 95 | 76 |
| initial_phase_ps | 495.8 | 496.3 | 493.3 |
| settle_10ps_us | 1.3 | 1 | 1.2 |
| phase_error_ps | 125.3 | 105.6 | 146.6 |
| clkout_mhz | 600 | 600 | 600 |
| spur_dbc | -56.71 | -61.76 | -52.55 |
| vctrl_final_v | 0.664 | 0.606 | 0.6274 |
| vctrl_ripple_mv | 2.174 | 1.621 | 2.813 |
| check_offset_ppm | -138.1 | -125.2 | 35.4 |
| check_start_vctrl_v | 0.6643 | 0.6062 | 0.6273 |
| check_first_fb_ns | 14.07 | 14.33 | 17.22 |
| static0_phase_ps | 118.7 | 95.2 | 145 |
| static0_trend_ps_per_cycle | -1.763 | -2.451 | -0.351 |
| static0_run_minutes | 1.3 | 1.2 | 1.5 |
| static1_phase_ps | 108 | 89.1 | 134 |
| static1_trend_ps_per_cycle | -0.221 | -0.364 | 0.903 |
| static1_run_minutes | 1.5 | 1.1 | 1.4 |
| check_static_lead_ps | 108.2 | 88 | 142.4 |
| check_lag_run_minutes | 2.8 | 2.7 | 3.1 |
| check_lag_trend_ps_per_cycle | -0.087 | -0.339 | -0.398 |
| check_lag_step_ps | 102.8 | 99.5 | 100.7 |
| check_lag_final_ps | 13 | 1.9 | 7.3 |
| check_lead_run_minutes | 2.7 | 2.6 | 2.9 |
| check_lead_trend_ps_per_cycle | -0.087 | -0.339 | -0.398 |
| check_lead_step_ps | -98.3 | -100.8 | -100.6 |
| check_lead_final_ps | 3 | 2.9 | -10.6 |
| check_flat_ps_per_cycle | 0.087 | 0.339 | 0.398 |
| check_correction_ps | 89.8 | 97.7 | 93.4 |
| check_lead_correction_ps | 101.2 | 103.8 | 90 |
| fb_count | 12 | 12 | 12 |
| power_avdd_mw | 1.133 | 1.005 | 1.316 |
| power_dvdd_mw | 0.09 | 0.08 | 0.102 |
| power_mw | 1.223 | 1.085 | 1.419 |
| model_lag_trend_ps_per_cycle | -0.002 | -0.006 | 0 |
| model_lag_flat_phase_ps | 143.7 | 126.2 | 164.1 |
| model_lag_final_ps | 9.2 | 5.4 | 6.9 |
| agreement_lag_pct | 3.88 | 4.7 | 4.4 |
| model_lead_trend_ps_per_cycle | 0.009 | 0.01 | 0.004 |
| model_lead_flat_phase_ps | 143.3 | 125.4 | 164 |
| model_lead_final_ps | 0.1 | 7.2 | -3.4 |
| agreement_lead_pct | 3.45 | 5.66 | 7.12 |
| agreement_pct | 3.88 | 5.66 | 7.12 |
| devices | 523 | 523 | 523 |
| bench_minutes | 14.8 | 13.9 | 15.3 |
| bench_cpu_minutes | 14.8 | 13.9 | 15.3 |

## Control logic (logic bench, digital, run once)

| Figure | tt |
|---|---|
| logic_cases | 35 |
| failures_icarus | 0 |
| failures_verilator | 0 |
| failures | 0 |
| unknown_outputs | 0 |
| logic_cpu_minutes | 1.34 |

## Drawn oscillator core (signoff/tapro_osc.toml)

From one whole run of `signoff run signoff/tapro_osc.toml` on commit 8a58fb4, on Magic's extraction with one device a finger, as the drawn block's own sign-off simulates it.

| Row | Where | Value | Unit |
|---|---|---|---|
| extracted_reach_600 | tt | 0.6669 | V |
| extracted_reach_600 | ss | 0.6088 | V |
| extracted_reach_600 | ff | 0.6293 | V |
