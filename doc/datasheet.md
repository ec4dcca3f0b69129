# Tapro datasheet

Every figure here comes from one whole run of `signoff run signoff/tapro.toml` on commit 0149a13. The ring, band legs and bias are Magic's extraction of their drawn layout, capacitance only, with each device's identical fingers folded into one. The other circuits are schematics with junction areas and estimated wire loads. The model bench's loop figures come from the real-number model built on those blocks as measured at each corner. The loop bench's lock, static phase error, spur and ripple figures come from its settling run, whose oscillator and dividers are behavioural and fitted at each corner to the transistor ring, and its fb counts, correction and power from ten reference cycles of the whole loop on transistors. This file is written by `scripts/datasheet.py` from that run's logs and `spec/values.csv`, and is not edited by hand. Corners are tt (1.2 V, 27 C), ss (1.14 V, 125 C, slow resistors and capacitors) and ff (1.26 V, -40 C, fast resistors and capacitors).

## Rows of the specification

| Row | Where | Value | Unit |
|---|---|---|---|
| reach_400 | tt | 0.6331 | V |
| reach_400 | ss | 0.5763 | V |
| reach_400 | ff | 0.4698 | V |
| reach_500 | tt | 0.5448 | V |
| reach_500 | ss | 0.5796 | V |
| reach_500 | ff | 0.5568 | V |
| reach_600 | tt | 0.6687 | V |
| reach_600 | ss | 0.6122 | V |
| reach_600 | ff | 0.6293 | V |
| no_glitch | tt | 0.874 |  |
| no_glitch | ss | 0.8985 |  |
| no_glitch | ff | 0.8672 |  |
| supply_edge_deviation | tt | 34.592 | ps |
| supply_edge_deviation | ss | 33.158 | ps |
| supply_edge_deviation | ff | 33.473 | ps |
| pfd_gain_near_zero | tt | 0.8501 |  |
| pfd_gain_near_zero | ss | 1.14 |  |
| pfd_gain_near_zero | ff | 0.8044 |  |
| pfd_up_when_reference_leads | tt | 1.0 |  |
| pfd_up_when_reference_leads | ss | 1.0 |  |
| pfd_up_when_reference_leads | ff | 1.0 |  |
| static_phase_error_mismatch | tt sample 1 | 96.27 | ps |
| static_phase_error_mismatch | tt sample 2 | 89.67 | ps |
| static_phase_error_mismatch | tt sample 3 | 94.84 | ps |
| static_phase_error_mismatch | tt sample 4 | 95.8 | ps |
| static_phase_error_mismatch | tt sample 5 | 77.08 | ps |
| static_phase_error_mismatch | tt sample 6 | 82.6 | ps |
| static_phase_error_mismatch | tt sample 7 | 98.51 | ps |
| static_phase_error_mismatch | tt sample 8 | 92.3 | ps |
| static_phase_error_mismatch | tt sample 9 | 88.17 | ps |
| static_phase_error_mismatch | tt sample 10 | 92.26 | ps |
| lock_typical | tt | 76.0 |  |
| lock | tt | 76.0 |  |
| lock | ss | 100.0 |  |
| lock | ff | 119.0 |  |
| static_phase_error | tt | 116.97 | ps |
| static_phase_error | ss | 100.11 | ps |
| static_phase_error | ff | 142.96 | ps |
| reference_spur | tt | -53.4617 | dBc |
| reference_spur | ss | -56.9278 | dBc |
| reference_spur | ff | -50.0365 | dBc |
| power | tt | 1.2 | mW |
| bandwidth | tt | 2.1218 | MHz |
| bandwidth | ss | 2.7162 | MHz |
| bandwidth | ff | 1.6381 | MHz |
| phase_margin | tt | 66.11 | deg |
| phase_margin | ss | 62.78 | deg |
| phase_margin | ff | 66.69 | deg |
| jitter | tt | 59.197 | ps |
| jitter | ss | 57.661 | ps |
| jitter | ff | 64.356 | ps |
| jitter_stretch | tt | 59.197 | ps |
| jitter_stretch | ss | 57.661 | ps |
| jitter_stretch | ff | 64.356 | ps |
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
| pfd_frequency_n8 | tt | 1.0 |  |
| pfd_frequency_n8 | ss | 1.0 |  |
| pfd_frequency_n8 | ff | 1.0 |  |
| pfd_frequency_n10 | tt | 1.0 |  |
| pfd_frequency_n10 | ss | 1.0 |  |
| pfd_frequency_n10 | ff | 1.0 |  |
| pfd_frequency_n12 | tt | 1.0 |  |
| pfd_frequency_n12 | ss | 1.0 |  |
| pfd_frequency_n12 | ff | 1.0 |  |
| pump_slope_up | tt | 1.042 |  |
| pump_slope_up | ss | 1.094 |  |
| pump_slope_up | ff | 0.9949 |  |
| pump_slope_dn | tt | 0.9528 |  |
| pump_slope_dn | ss | 0.9416 |  |
| pump_slope_dn | ff | 0.9202 |  |
| pump_q0_up | tt | -0.1191 | fC |
| pump_q0_up | ss | -0.2485 | fC |
| pump_q0_up | ff | -0.0117 | fC |
| pump_match | tt | 2.669 | % |
| pump_match | ss | 3.748 | % |
| pump_match | ff | 2.961 | % |
| pump_start | tt | 19.55 | ns |
| pump_start | ss | 19.56 | ns |
| pump_start | ff | 19.54 | ns |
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
| taps_settle | tt | 0.1025 | mV |
| taps_settle | ss | 0.6883 | mV |
| taps_settle | ff | 0.01517 | mV |
| bandwidth_n8 | tt | 2.0293 | MHz |
| bandwidth_n8 | ss | 2.6399 | MHz |
| bandwidth_n8 | ff | 1.6381 | MHz |
| bandwidth_n10 | tt | 2.1218 | MHz |
| bandwidth_n10 | ss | 2.7162 | MHz |
| bandwidth_n10 | ff | 1.8263 | MHz |
| bandwidth_n12 | tt | 2.1172 | MHz |
| bandwidth_n12 | ss | 2.5863 | MHz |
| bandwidth_n12 | ff | 1.9411 | MHz |
| phase_margin_n8 | tt | 66.45 | deg |
| phase_margin_n8 | ss | 63.02 | deg |
| phase_margin_n8 | ff | 66.91 | deg |
| phase_margin_n10 | tt | 66.11 | deg |
| phase_margin_n10 | ss | 62.78 | deg |
| phase_margin_n10 | ff | 66.83 | deg |
| phase_margin_n12 | tt | 66.11 | deg |
| phase_margin_n12 | ss | 63.34 | deg |
| phase_margin_n12 | ff | 66.69 | deg |
| lock_time_n8 | tt | 15.47 | us |
| lock_time_n8 | ss | 17.21 | us |
| lock_time_n8 | ff | 18.11 | us |
| lock_time_n10 | tt | 17.25 | us |
| lock_time_n10 | ss | 17.19 | us |
| lock_time_n10 | ff | 16.21 | us |
| lock_time_n12 | tt | 14.73 | us |
| lock_time_n12 | ss | 16.51 | us |
| lock_time_n12 | ff | 17.21 | us |
| model_fit_n8 | tt | 9.88 | % |
| model_fit_n8 | ss | 6.8 | % |
| model_fit_n8 | ff | 9.11 | % |
| model_fit_n10 | tt | 10.05 | % |
| model_fit_n10 | ss | 10.3 | % |
| model_fit_n10 | ff | 9.75 | % |
| model_fit_n12 | tt | 9.69 | % |
| model_fit_n12 | ss | 9.32 | % |
| model_fit_n12 | ff | 9.61 | % |
| lock_time_typical | tt | 17.25 | us |
| loop_count | tt | 12.0 |  |
| loop_count | ss | 12.0 |  |
| loop_count | ff | 12.0 |  |
| loop_correction | tt | 121.3 | ps |
| loop_correction | ss | 120.2 | ps |
| loop_correction | ff | 122.8 | ps |

## Oscillator (vco bench)

The spread is the frequency at ff over that at ss, for the same band at vctrl = 0.6 V.

| Band | f at 0.6 V, tt (MHz) | f at 0.6 V, ss (MHz) | f at 0.6 V, ff (MHz) | spread ff/ss | Kvco/f, tt (1/V) | Kvco/f, ss (1/V) | Kvco/f, ff (1/V) | f at 0 V, tt (MHz) | f at 0 V, ss (MHz) | f at 0 V, ff (MHz) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 392 | 351 | 439 | 1.25 | 0.64 | 0.59 | 0.68 | 293 | 259 | 327 |
| 1 | 456 | 406 | 515 | 1.27 | 0.62 | 0.58 | 0.67 | 343 | 301 | 384 |
| 2 | 518 | 457 | 588 | 1.29 | 0.61 | 0.56 | 0.66 | 390 | 340 | 440 |
| 3 | 576 | 506 | 659 | 1.3 | 0.59 | 0.55 | 0.64 | 437 | 379 | 495 |
| 4 | 632 | 552 | 729 | 1.32 | 0.58 | 0.54 | 0.63 | 481 | 416 | 549 |
| 5 | 687 | 596 | 794 | 1.33 | 0.58 | 0.52 | 0.63 | 525 | 451 | 601 |
| 6 | 739 | 638 | 858 | 1.34 | 0.57 | 0.52 | 0.6 | 567 | 485 | 652 |
| 7 | 788 | 678 | 919 | 1.36 | 0.56 | 0.52 | 0.61 | 607 | 518 | 702 |

| Figure | tt | ss | ff |
|---|---|---|---|
| vctrl_400_v | 0.6331 | 0.5763 | 0.4698 |
| vctrl_500_v | 0.5448 | 0.5796 | 0.5568 |
| vctrl_600_v | 0.6687 | 0.6122 | 0.6293 |
| best_band_400 | 0 | 1 | 0 |
| best_band_500 | 2 | 3 | 1 |
| best_band_600 | 3 | 5 | 2 |
| pulse_ratio | 0.874 | 0.8985 | 0.8672 |
| drift_vctrl_min_v | 0.512 | 0.3672 | 0.4608 |
| drift_vctrl_max_v | 0.7204 | 0.8406 | 0.7615 |
| fmax_mhz | 972 | 797.8 | 1184 |
| ring_ma_600 | 0.56 | 0.5173 | 0.6343 |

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
| gain_ratio | 0.8501 | 1.14 | 0.8044 |
| up_leads | 1 | 1 | 1 |
| offset_ps | 94.5 | 52.71 | 117.3 |
| pd_gain_near_ua | 13.68 | 17.1 | 14.61 |
| pd_gain_far_ua | 16.1 | 15 | 18.16 |
| up_width_ps | 150.7 | 171.4 | 129.4 |
| dn_width_ps | 0 | 0 | 0 |

Under mismatch at tt, 10 samples with fixed seeds gave offset_ps from 77.08 to 98.51.

## Charge pump (pump bench)

| Figure | tt | ss | ff |
|---|---|---|---|
| icp_ua_t0 | 8.834 | 7.475 | 10.51 |
| icp_ua_t1 | 10.27 | 8.683 | 12.22 |
| icp_ua_t2 | 11.7 | 9.886 | 13.92 |
| icp_ua_t3 | 13.13 | 11.09 | 15.62 |
| icp_ua_t4 | 14.56 | 12.28 | 17.32 |
| icp_ua_t5 | 15.98 | 13.48 | 19.02 |
| icp_ua_t6 | 17.4 | 14.67 | 20.71 |
| icp_ua_t7 | 18.81 | 15.86 | 22.39 |
| slope_up | 1.042 | 1.094 | 0.9949 |
| slope_dn | 0.9528 | 0.9416 | 0.9202 |
| q0_up_fc | -0.1191 | -0.2485 | -0.0117 |
| q0_dn_fc | -0.4892 | -0.5854 | -0.2715 |
| match_pct | 2.669 | 3.748 | 2.961 |
| start_ns | 19.55 | 19.56 | 19.54 |
| bleed_na | 100.1 | 77.62 | 128.2 |
| icp_over_bleed | 131.2 | 142.8 | 121.9 |
| assist_up_ua | 42.42 | 35.8 | 51.19 |
| assist_dn_ua | 47.54 | 40.28 | 55.91 |
| up_width_ps_10 | 57.36 | 87.1 | 41.88 |
| up_charge_fc_10 | 0.3821 | 0.5557 | 0.4357 |
| up_width_ps_20 | 70.26 | 98.13 | 49.19 |
| up_charge_fc_20 | 0.7756 | 0.8419 | 0.7608 |
| up_width_ps_40 | 92.28 | 118.7 | 72.5 |
| up_charge_fc_40 | 1.282 | 1.274 | 1.147 |
| up_width_ps_70 | 124.1 | 148.1 | 107.8 |
| up_charge_fc_70 | 1.711 | 1.712 | 1.811 |
| up_width_ps_100 | 153.3 | 179.3 | 135.2 |
| up_charge_fc_100 | 2.092 | 2.076 | 2.186 |
| up_width_ps_150 | 205 | 231.6 | 185.5 |
| up_charge_fc_150 | 2.739 | 2.639 | 2.871 |
| up_width_ps_200 | 254.9 | 281.2 | 235.8 |
| up_charge_fc_200 | 3.418 | 3.175 | 3.62 |
| up_width_ps_300 | 355.1 | 381.5 | 335.8 |
| up_charge_fc_300 | 4.598 | 4.249 | 5.164 |
| up_width_ps_400 | 455.1 | 481.6 | 435.8 |
| up_charge_fc_400 | 5.933 | 5.327 | 6.556 |
| dn_width_ps_10 | 0 | 0 | 0 |
| dn_charge_fc_10 | 0.02004 | 0.07561 | 0.0131 |
| dn_width_ps_20 | 0 | 0 | 0 |
| dn_charge_fc_20 | 0.004783 | 0.01197 | -0.001398 |
| dn_width_ps_40 | 0 | 0 | 17.31 |
| dn_charge_fc_40 | -0.001419 | 0.000617 | -0.03069 |
| dn_width_ps_70 | 48.51 | 0 | 70.3 |
| dn_charge_fc_70 | 0.02566 | -0.01189 | -0.7453 |
| dn_width_ps_100 | 89.27 | 83.56 | 98.07 |
| dn_charge_fc_100 | -0.7376 | -0.2133 | -1.141 |
| dn_width_ps_150 | 141.9 | 151.3 | 144.6 |
| dn_charge_fc_150 | -1.335 | -1.063 | -1.803 |
| dn_width_ps_200 | 189.3 | 199.8 | 191.4 |
| dn_charge_fc_200 | -1.912 | -1.533 | -2.481 |
| dn_width_ps_300 | 283.5 | 292.3 | 285.7 |
| dn_charge_fc_300 | -3.036 | -2.468 | -3.818 |
| dn_width_ps_400 | 378.9 | 386 | 383 |
| dn_charge_fc_400 | -4.226 | -3.415 | -5.248 |

## Frequency detection (detector bench)

| Figure | tt | ss | ff |
|---|---|---|---|
| fd_sign_n8 | 1 | 1 | 1 |
| fd_fast_n8_na | -916.7 | -905.9 | -965.5 |
| fd_slow_n8_na | 514.9 | 519.3 | 934.3 |
| fb_duty_n8_pct | 50.14 | 50.23 | 50.08 |
| fd_sign_n10 | 1 | 1 | 1 |
| fd_fast_n10_na | -875.8 | -868.9 | -1153 |
| fd_slow_n10_na | 529 | 546.6 | 902.3 |
| fb_duty_n10_pct | 50.38 | 50.49 | 50.23 |
| fd_sign_n12 | 1 | 1 | 1 |
| fd_fast_n12_na | -718.8 | -711.2 | -1165 |
| fd_slow_n12_na | 359.8 | 410.8 | 974.9 |
| fb_duty_n12_pct | 50.26 | 50.33 | 50.11 |

## Dividers and reference buffer (divider bench)

| Figure | tt | ss | ff |
|---|---|---|---|
| div2_ok_1300 | 1 | 1 | 1 |
| div2_ok_low | 1 | 1 | 1 |
| div456_switch_ok | 1 | 1 | 1 |
| div456_ok_n8 | 1 | 1 | 1 |
| fb_duty_pct_n8 | 50.54 | 50.79 | 50.33 |
| fb_delay_ps_n8 | 376.1 | 533.4 | 272.3 |
| fb_delay_from_ph4_ps_n8 | 637.2 | 879.3 | 472.6 |
| div456_ok_n10 | 1 | 1 | 1 |
| fb_duty_pct_n10 | 50.61 | 50.78 | 50.4 |
| fb_delay_ps_n10 | 422.9 | 604.9 | 304.7 |
| fb_delay_from_ph4_ps_n10 | 683.9 | 950.7 | 505 |
| div456_ok_n12 | 1 | 1 | 1 |
| fb_duty_pct_n12 | 50.62 | 50.76 | 50.37 |
| fb_delay_ps_n12 | 425.5 | 608.9 | 307.3 |
| fb_delay_from_ph4_ps_n12 | 686.6 | 954.7 | 507.6 |
| divider_ua | 22.69 | 21.14 | 24.55 |
| refbuf_delay_ps | 48.18 | 60.08 | 39.55 |

## Taps (taps bench)

| Figure | tt | ss | ff |
|---|---|---|---|
| forcing_ua_hi | 148.7 | 126.1 | 174.8 |
| forcing_ua_lo | 148.7 | 125.9 | 174.8 |
| forcing_ua_mid | 148.7 | 126 | 174.8 |
| idle_na | -1.219 | 19.6 | -3.397 |
| release_mv_hi | 0.1668 | -0.1612 | 0.229 |
| release_mv_lo | 0.3766 | 3.349 | -0.05829 |
| release_mv_mid | 0.02186 | 0.04579 | 0.01765 |
| settle_error_mv | 0.1025 | 0.6883 | 0.01517 |
| settle_ns_0v_hi | 481 | 632.7 | 362.6 |
| settle_ns_0v_lo | 310.3 | 389.9 | 248.6 |
| settle_ns_0v_mid | 561.8 | 745.3 | 422.3 |
| settle_ns_hi_lo | 422.4 | 542 | 327.7 |
| settle_ns_hi_mid | 520.2 | 697.4 | 383.3 |
| settle_ns_lo_hi | 447.8 | 585.4 | 338.2 |
| settle_ns_lo_mid | 503 | 669.3 | 376.8 |
| settle_ns_mid_hi | 369.3 | 476.4 | 283.2 |
| settle_ns_mid_lo | 345.1 | 435.7 | 273 |
| tap_v_hi | 0.8964 | 0.8508 | 0.9423 |
| tap_v_lo | 0.302 | 0.2885 | 0.3172 |
| tap_v_mid | 0.5992 | 0.5691 | 0.6297 |

## Real-number model, every leaf measured at the corner (model bench)

| Figure | tt | ss | ff |
|---|---|---|---|
| icp_ua_t0 | 8.877 | 7.488 | 10.59 |
| icp_ua_t1 | 10.31 | 8.687 | 12.3 |
| icp_ua_t2 | 11.73 | 9.883 | 14 |
| icp_ua_t3 | 13.16 | 11.07 | 15.7 |
| icp_ua_t4 | 14.57 | 12.26 | 17.39 |
| icp_ua_t5 | 15.99 | 13.45 | 19.08 |
| icp_ua_t6 | 17.4 | 14.63 | 20.77 |
| icp_ua_t7 | 18.81 | 15.81 | 22.45 |
| bleed_ratio | 0.00761 | 0.00699 | 0.00818 |
| assist_ratio | 3.419 | 3.425 | 3.42 |
| pump_slope_up | 1.133 | 1.181 | 1.075 |
| pump_slope_dn | 1.058 | 1.032 | 0.9913 |
| pump_q0_up_fc | -0.2497 | -0.3666 | -0.0533 |
| pump_q0_dn_fc | -0.0666 | 0.1178 | 0.1312 |
| detector_vctrl_v | 0.6644 | 0.6093 | 0.6259 |
| detector_phase_ps_0 | -395.5 | -393.3 | -396.7 |
| detector_net_fc_0 | -7.152 | -6.087 | -8.632 |
| detector_phase_ps_1 | -295.5 | -293.3 | -296.7 |
| detector_net_fc_1 | -5.89 | -5.053 | -7.161 |
| detector_phase_ps_2 | -195.5 | -193.2 | -196.7 |
| detector_net_fc_2 | -4.713 | -4.057 | -5.71 |
| detector_phase_ps_3 | -94.69 | -92.95 | -94.9 |
| detector_net_fc_3 | -3.451 | -2.605 | -4.291 |
| detector_phase_ps_4 | -57.53 | -54.11 | -56.45 |
| detector_net_fc_4 | -2.13 | -1.644 | -3.655 |
| detector_phase_ps_5 | -35.47 | -33.64 | -35.7 |
| detector_net_fc_5 | -2.054 | -1.597 | -2.623 |
| detector_phase_ps_6 | -14.32 | -12.71 | -14.54 |
| detector_net_fc_6 | -2.043 | -1.583 | -2.595 |
| detector_phase_ps_7 | 4.49 | 6.74 | 3.27 |
| detector_net_fc_7 | -1.958 | -1.333 | -2.585 |
| detector_phase_ps_8 | 11.05 | 15.72 | 12.72 |
| detector_net_fc_8 | -1.721 | -1.037 | -2.163 |
| detector_phase_ps_9 | 23.2 | 25.69 | 20.82 |
| detector_net_fc_9 | -1.282 | -0.7288 | -1.781 |
| detector_phase_ps_10 | 32.5 | 37.12 | 31.7 |
| detector_net_fc_10 | -1.001 | -0.4529 | -1.512 |
| detector_phase_ps_11 | 44.07 | 47.16 | 41.7 |
| detector_net_fc_11 | -0.7244 | -0.2589 | -1.296 |
| detector_phase_ps_12 | 54.77 | 56.06 | 53.27 |
| detector_net_fc_12 | -0.517 | -0.1041 | -1.067 |
| detector_phase_ps_13 | 64.65 | 66.47 | 63.94 |
| detector_net_fc_13 | -0.3946 | 0.0576 | -0.869 |
| detector_phase_ps_14 | 74.26 | 75.72 | 74.62 |
| detector_net_fc_14 | -0.2811 | 0.1968 | -0.6866 |
| detector_phase_ps_15 | 85.16 | 88.22 | 85.04 |
| detector_net_fc_15 | -0.115 | 0.3633 | -0.4859 |
| detector_phase_ps_16 | 96.18 | 98.21 | 93.45 |
| detector_net_fc_16 | 0.0552 | 0.4843 | -0.3516 |
| detector_phase_ps_17 | 104.5 | 106.7 | 102.8 |
| detector_net_fc_17 | 0.1733 | 0.5856 | -0.2403 |
| detector_phase_ps_18 | 113.7 | 118.1 | 111.2 |
| detector_net_fc_18 | 0.2856 | 0.7184 | -0.1099 |
| detector_phase_ps_19 | 123.8 | 128.2 | 121.4 |
| detector_net_fc_19 | 0.4339 | 0.8433 | 0.0278 |
| detector_phase_ps_20 | 133.8 | 138.2 | 133.3 |
| detector_net_fc_20 | 0.5614 | 0.957 | 0.2303 |
| detector_phase_ps_21 | 144.5 | 146.7 | 142.4 |
| detector_net_fc_21 | 0.731 | 1.059 | 0.3279 |
| detector_phase_ps_22 | 154.5 | 156.7 | 153.3 |
| detector_net_fc_22 | 0.8544 | 1.172 | 0.495 |
| detector_phase_ps_23 | 164.5 | 166.7 | 163.3 |
| detector_net_fc_23 | 0.9791 | 1.288 | 0.6587 |
| detector_phase_ps_24 | 174.4 | 174.8 | 175 |
| detector_net_fc_24 | 1.087 | 1.384 | 0.8687 |
| detector_phase_ps_25 | 184.5 | 186.7 | 183.3 |
| detector_net_fc_25 | 1.216 | 1.521 | 1.005 |
| detector_phase_ps_26 | 204.5 | 206.7 | 203.3 |
| detector_net_fc_26 | 1.501 | 1.737 | 1.32 |
| detector_phase_ps_27 | 234.4 | 234.8 | 235 |
| detector_net_fc_27 | 1.904 | 2.046 | 1.807 |
| detector_phase_ps_28 | 264.5 | 266.7 | 263.3 |
| detector_net_fc_28 | 2.297 | 2.403 | 2.248 |
| detector_phase_ps_29 | 304.5 | 306.7 | 303.3 |
| detector_net_fc_29 | 2.822 | 2.848 | 2.866 |
| detector_phase_ps_30 | 404.5 | 406.7 | 403.3 |
| detector_net_fc_30 | 4.132 | 3.956 | 4.412 |
| detector_phase_ps_31 | 504.5 | 506.7 | 503.3 |
| detector_net_fc_31 | 5.441 | 5.062 | 5.958 |
| near_lock_phase_ps | 92.61 | 62.76 | 119.3 |
| near_lock_gain_ua | 14.96 | 15.31 | 15.5 |
| near_lock_gain_ratio | 1.137 | 1.383 | 0.9874 |
| refbuf_rise_ps | 48.38 | 62.52 | 37.81 |
| refbuf_fall_ps | 128.9 | 171.3 | 99.33 |
| up_set_ps | 38.78 | 53.17 | 29.42 |
| up_clear_ps | 88.4 | 127.8 | 60.93 |
| dn_set_ps | 62.23 | 85.64 | 43.37 |
| dn_clear_ps | 50.74 | 86.08 | 33.87 |
| pulse_min_ps | 72.82 | 90.32 | 44.23 |
| clkout_delay_ps | 238.2 | 313.8 | 175.1 |
| fb_rise_ps | 661.2 | 928.3 | 484.8 |
| fb_fall_ps | 710.9 | 909.2 | 515.4 |
| ring_start_ns | 75.45 | 90.11 | 61.12 |
| fb_duty_n8_pct | 50.22 | 50.33 | 50.13 |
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
| bandwidth_n8_mhz | 2.029 | 2.64 | 1.638 |
| crossover_n8_mhz | 1.452 | 1.758 | 1.188 |
| phase_margin_n8_deg | 66.45 | 63.02 | 66.91 |
| phase_margin_sampled_n8_deg | 70.48 | 68.05 | 70.11 |
| fit_bandwidth_n8_mhz | 2.23 | 2.819 | 1.788 |
| fit_crossover_n8_mhz | 1.437 | 1.685 | 1.213 |
| fit_phase_margin_n8_deg | 66.53 | 63.67 | 66.92 |
| fit_gap_n8_pct | 9.88 | 6.8 | 9.11 |
| band_n10 | 2 | 3 | 1 |
| trim_n10 | 3 | 5 | 2 |
| vctrl_lock_n10_v | 0.5429 | 0.5797 | 0.5544 |
| lock_time_n10_us | 17.25 | 17.19 | 16.21 |
| modulation_n10_ps | 15 | 15 | 15 |
| bandwidth_n10_mhz | 2.122 | 2.716 | 1.826 |
| crossover_n10_mhz | 1.515 | 1.785 | 1.321 |
| phase_margin_n10_deg | 66.11 | 62.78 | 66.83 |
| phase_margin_sampled_n10_deg | 70.4 | 67.36 | 70.45 |
| fit_bandwidth_n10_mhz | 2.335 | 2.996 | 2.004 |
| fit_crossover_n10_mhz | 1.49 | 1.766 | 1.339 |
| fit_phase_margin_n10_deg | 66.25 | 62.95 | 66.81 |
| fit_gap_n10_pct | 10.05 | 10.3 | 9.75 |
| band_n12 | 3 | 5 | 2 |
| trim_n12 | 4 | 5 | 3 |
| vctrl_lock_n12_v | 0.6644 | 0.6093 | 0.6259 |
| lock_time_n12_us | 14.73 | 16.51 | 17.21 |
| modulation_n12_ps | 15 | 15 | 15 |
| bandwidth_n12_mhz | 2.117 | 2.586 | 1.941 |
| crossover_n12_mhz | 1.515 | 1.723 | 1.397 |
| phase_margin_n12_deg | 66.11 | 63.34 | 66.69 |
| phase_margin_sampled_n12_deg | 70.49 | 67.98 | 70.66 |
| fit_bandwidth_n12_mhz | 2.322 | 2.827 | 2.128 |
| fit_crossover_n12_mhz | 1.484 | 1.688 | 1.408 |
| fit_phase_margin_n12_deg | 66.28 | 63.64 | 66.67 |
| fit_gap_n12_pct | 9.69 | 9.32 | 9.61 |
| bandwidth_mhz | 2.122 | 2.716 | 1.638 |
| phase_margin_deg | 66.11 | 62.78 | 66.69 |
| lock_time_us | 17.25 | 17.21 | 18.11 |
| kicks | 24 | 24 | 24 |
| ring_noise_devices | 51 | 51 | 51 |
| kick_fit_residual_fs | 8.5 | 8.94 | 6.98 |
| kick_ring_mhz | 601.8 | 602.7 | 601.2 |
| isf_peak_ps_per_fc | 2.632 | 2.597 | 2.595 |
| isf_mean_ps_per_fc | 0.4137 | 0.3552 | 0.2116 |
| ring_free_l1mhz_dbc | -89.69 | -90.42 | -89.68 |
| reference_edge_fs | 30.47 | 46.22 | 20.39 |
| jitter_ring_n8_ps | 14.43 | 12.11 | 15.99 |
| jitter_bias_n8_ps | 56.44 | 56.32 | 62.27 |
| jitter_pump_n8_ps | 1.753 | 1.569 | 1.915 |
| jitter_r1_n8_ps | 1.963 | 2.081 | 2.038 |
| jitter_reference_n8_ps | 0.0104 | 0.0171 | 0.0065 |
| jitter_n8_ps | 58.32 | 57.66 | 64.36 |
| dither_pp_n8_ps | 2.946 | 2.179 | 3.716 |
| dither_rms_n8_ps | 0.886 | 0.655 | 1.119 |
| jitter_ring_n10_ps | 14.04 | 11.71 | 14.83 |
| jitter_bias_n10_ps | 57.44 | 52.75 | 57.14 |
| jitter_pump_n10_ps | 1.771 | 1.534 | 1.896 |
| jitter_r1_n10_ps | 2.005 | 1.953 | 1.894 |
| jitter_reference_n10_ps | 0.0106 | 0.0176 | 0.0068 |
| jitter_n10_ps | 59.2 | 54.09 | 59.1 |
| dither_pp_n10_ps | 3.061 | 2.293 | 4.123 |
| dither_rms_n10_ps | 0.921 | 0.689 | 1.242 |
| jitter_ring_n12_ps | 14.09 | 12.09 | 14.28 |
| jitter_bias_n12_ps | 51.74 | 51.41 | 52.13 |
| jitter_pump_n12_ps | 1.719 | 1.516 | 1.855 |
| jitter_r1_n12_ps | 1.806 | 1.9 | 1.739 |
| jitter_reference_n12_ps | 0.0106 | 0.0171 | 0.007 |
| jitter_n12_ps | 53.69 | 52.87 | 54.11 |
| dither_pp_n12_ps | 3.047 | 2.184 | 4.346 |
| dither_rms_n12_ps | 0.917 | 0.656 | 1.309 |
| jitter_worst_n | 10 | 8 | 8 |
| jitter_ps | 59.2 | 57.66 | 64.36 |
| jitter_minutes | 2.19 | 2.12 | 2.18 |
| model_minutes | 10.54 | 11.4 | 12.16 |
| bench_wall_minutes | 9.73 | 9.87 | 10.01 |

## Closed loop at N = 12 (loop bench, the settling run with a behavioural oscillator and dividers, and ten reference cycles on transistors)

| Figure | tt | ss | ff |
|---|---|---|---|
| preset_band | 3 | 5 | 2 |
| preset_trim | 4 | 5 | 3 |
| preset_count_difference | 43 | 39 | 51 |
| preset_estimate_mhz | 600.1 | 601 | 599.5 |
| preset_vctrl_v | 0.6642 | 0.6061 | 0.6273 |
| fit_low_mhz | 579.2 | 581.6 | 576 |
| fit_centre_mhz | 600.1 | 601 | 599.5 |
| fit_high_mhz | 620.7 | 620 | 622.7 |
| fit_gain_mhz_per_v | 346.5 | 320 | 389.3 |
| settling_run_minutes | 2.9 | 3 | 4.1 |
| locked_cycles | 76 | 100 | 119 |
| initial_phase_ps | 472.7 | 472.5 | 468.6 |
| settle_10ps_us | 1.26 | 0.96 | 1.42 |
| phase_error_ps | 117 | 100.1 | 143 |
| clkout_mhz | 600 | 600 | 600 |
| spur_dbc | -53.46 | -56.93 | -50.04 |
| vctrl_final_v | 0.6642 | 0.606 | 0.6273 |
| vctrl_ripple_mv | 2.175 | 1.584 | 2.779 |
| check_run_minutes | 3.3 | 3 | 4.7 |
| check_initial_phase_ps | 206.6 | 186.8 | 218.9 |
| check_final_phase_ps | 85.3 | 66.7 | 96 |
| check_correction_ps | 121.3 | 120.2 | 122.8 |
| fb_count | 12 | 12 | 12 |
| power_avdd_mw | 1.11 | 0.986 | 1.288 |
| power_dvdd_mw | 0.09 | 0.08 | 0.102 |
| power_mw | 1.2 | 1.067 | 1.39 |
| model_phase_error_ps | 137.9 |  |  |
| agreement_pct | 21.3 |  |  |
| devices | 461 | 461 | 461 |
| bench_minutes | 17 | 12.8 | 15.5 |

## Control logic (logic bench, digital, run once)

| Figure | tt |
|---|---|
| logic_cases | 35 |
| failures_icarus | 0 |
| failures_verilator | 0 |
| failures | 0 |
| unknown_outputs | 0 |
| logic_cpu_minutes | 1.59 |

## Drawn oscillator core (signoff/tapro_osc.toml)

From one whole run of `signoff run signoff/tapro_osc.toml` on commit 0149a13, on Magic's extraction with one device a finger, as the drawn block's own sign-off simulates it.

| Row | Where | Value | Unit |
|---|---|---|---|
| extracted_reach_600 | tt | 0.6669 | V |
| extracted_reach_600 | ss | 0.6088 | V |
| extracted_reach_600 | ff | 0.6293 | V |
