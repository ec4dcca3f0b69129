# Tapro datasheet

Every figure here comes from one whole run of `signoff run signoff/tapro.toml` on commit 56b8c3b. The circuits are schematics with junction areas and estimated wire loads, and the model bench's loop figures come from the real-number model built on the schematic blocks measured at each corner. The loop bench's lock, static phase error, spur and ripple figures come from its settling run, whose oscillator and dividers are behavioural and fitted at each corner to the transistor ring, and its fb counts, correction and power from ten reference cycles of the whole loop on transistors. This file is written by `scripts/datasheet.py` from that run's logs and `spec/values.csv`, and is not edited by hand. Corners are tt (1.2 V, 27 C), ss (1.14 V, 125 C, slow resistors and capacitors) and ff (1.26 V, -40 C, fast resistors and capacitors).

## Rows of the specification

| Row | Where | Value | Unit |
|---|---|---|---|
| reach_400 | tt | 0.5663 | V |
| reach_400 | ss | 0.7158 | V |
| reach_400 | ff | 0.4423 | V |
| reach_500 | tt | 0.6798 | V |
| reach_500 | ss | 0.639 | V |
| reach_500 | ff | 0.5297 | V |
| reach_600 | tt | 0.5925 | V |
| reach_600 | ss | 0.6235 | V |
| reach_600 | ff | 0.6013 | V |
| no_glitch | tt | 0.8824 |  |
| no_glitch | ss | 0.9133 |  |
| no_glitch | ff | 0.8779 |  |
| supply_edge_deviation | tt | 26.01 | ps |
| supply_edge_deviation | ss | 25.602 | ps |
| supply_edge_deviation | ff | 22.574 | ps |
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
| lock_typical | tt | 79.0 |  |
| lock | tt | 79.0 |  |
| lock | ss | 100.0 |  |
| lock | ff | 107.0 |  |
| static_phase_error | tt | 117.08 | ps |
| static_phase_error | ss | 100.34 | ps |
| static_phase_error | ff | 151.14 | ps |
| reference_spur | tt | -52.8862 | dBc |
| reference_spur | ss | -56.7232 | dBc |
| reference_spur | ff | -50.5586 | dBc |
| power | tt | 1.157 | mW |
| bandwidth | tt | 2.2643 | MHz |
| bandwidth | ss | 2.7042 | MHz |
| bandwidth | ff | 1.7629 | MHz |
| phase_margin | tt | 65.57 | deg |
| phase_margin | ss | 62.83 | deg |
| phase_margin | ff | 66.8 | deg |
| jitter | tt | 58.891 | ps |
| jitter | ss | 54.103 | ps |
| jitter | ff | 59.484 | ps |
| jitter_stretch | tt | 58.891 | ps |
| jitter_stretch | ss | 54.103 | ps |
| jitter_stretch | ff | 59.484 | ps |
| lock_time | tt | 17.27 | us |
| lock_time | ss | 18.31 | us |
| lock_time | ff | 18.09 | us |
| logic_bench | tt | 0.0 |  |
| logic_reset | tt | 0.0 |  |
| band_drift_low | tt | 0.4961 | V |
| band_drift_low | ss | 0.3044 | V |
| band_drift_low | ff | 0.4333 | V |
| band_drift_high | tt | 0.7282 | V |
| band_drift_high | ss | 1.1201 | V |
| band_drift_high | ff | 0.7446 | V |
| powerdown_current | tt | 0.019 | uA |
| powerdown_current | ss | 0.2466 | uA |
| powerdown_current | ff | 0.01238 | uA |
| powerdown_rails | tt | 0.02739 | % |
| powerdown_rails | ss | 0.0548 | % |
| powerdown_rails | ff | 0.01588 | % |
| startup | tt | 48.07 | ns |
| startup | ss | 57.13 | ns |
| startup | ff | 40.7 | ns |
| powerdown_current_typical | tt | 0.019 | uA |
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
| div456_duty_n10 | ff | 50.39 | % |
| div456_duty_n12 | tt | 50.62 | % |
| div456_duty_n12 | ss | 50.76 | % |
| div456_duty_n12 | ff | 50.37 | % |
| taps_settle | tt | 0.1025 | mV |
| taps_settle | ss | 0.6883 | mV |
| taps_settle | ff | 0.01517 | mV |
| bandwidth_n8 | tt | 2.1048 | MHz |
| bandwidth_n8 | ss | 2.6103 | MHz |
| bandwidth_n8 | ff | 1.8606 | MHz |
| bandwidth_n10 | tt | 2.1584 | MHz |
| bandwidth_n10 | ss | 2.7042 | MHz |
| bandwidth_n10 | ff | 1.7664 | MHz |
| bandwidth_n12 | tt | 2.2643 | MHz |
| bandwidth_n12 | ss | 2.6081 | MHz |
| bandwidth_n12 | ff | 1.7629 | MHz |
| phase_margin_n8 | tt | 66.18 | deg |
| phase_margin_n8 | ss | 63.16 | deg |
| phase_margin_n8 | ff | 66.8 | deg |
| phase_margin_n10 | tt | 65.97 | deg |
| phase_margin_n10 | ss | 62.83 | deg |
| phase_margin_n10 | ff | 66.88 | deg |
| phase_margin_n12 | tt | 65.57 | deg |
| phase_margin_n12 | ss | 63.23 | deg |
| phase_margin_n12 | ff | 66.88 | deg |
| lock_time_n8 | tt | 17.27 | us |
| lock_time_n8 | ss | 15.99 | us |
| lock_time_n8 | ff | 18.09 | us |
| lock_time_n10 | tt | 15.37 | us |
| lock_time_n10 | ss | 17.17 | us |
| lock_time_n10 | ff | 15.37 | us |
| lock_time_n12 | tt | 16.55 | us |
| lock_time_n12 | ss | 18.31 | us |
| lock_time_n12 | ff | 17.27 | us |
| model_fit_n8 | tt | 10.58 | % |
| model_fit_n8 | ss | 7.38 | % |
| model_fit_n8 | ff | 10.43 | % |
| model_fit_n10 | tt | 10.36 | % |
| model_fit_n10 | ss | 10.35 | % |
| model_fit_n10 | ff | 9.14 | % |
| model_fit_n12 | tt | 10.42 | % |
| model_fit_n12 | ss | 9.42 | % |
| model_fit_n12 | ff | 8.67 | % |
| lock_time_typical | tt | 17.27 | us |
| loop_count | tt | 12.0 |  |
| loop_count | ss | 12.0 |  |
| loop_count | ff | 12.0 |  |
| loop_correction | tt | 124.7 | ps |
| loop_correction | ss | 116.5 | ps |
| loop_correction | ff | 129.2 | ps |

## Oscillator (vco bench)

The spread is the frequency at ff over that at ss, for the same band at vctrl = 0.6 V.

| Band | f at 0.6 V, tt (MHz) | f at 0.6 V, ss (MHz) | f at 0.6 V, ff (MHz) | spread ff/ss | Kvco/f, tt (1/V) | Kvco/f, ss (1/V) | Kvco/f, ff (1/V) | f at 0 V, tt (MHz) | f at 0 V, ss (MHz) | f at 0 V, ff (MHz) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 409 | 375 | 447 | 1.19 | 0.64 | 0.59 | 0.67 | 306 | 276 | 334 |
| 1 | 476 | 433 | 524 | 1.21 | 0.63 | 0.58 | 0.66 | 358 | 321 | 392 |
| 2 | 541 | 489 | 600 | 1.23 | 0.61 | 0.57 | 0.66 | 408 | 364 | 450 |
| 3 | 603 | 542 | 672 | 1.24 | 0.61 | 0.55 | 0.64 | 457 | 405 | 505 |
| 4 | 662 | 592 | 742 | 1.25 | 0.59 | 0.54 | 0.64 | 504 | 445 | 560 |
| 5 | 719 | 641 | 811 | 1.27 | 0.58 | 0.52 | 0.62 | 549 | 483 | 613 |
| 6 | 775 | 687 | 876 | 1.28 | 0.58 | 0.53 | 0.62 | 594 | 520 | 666 |
| 7 | 829 | 729 | 940 | 1.29 | 0.55 | 0.52 | 0.61 | 637 | 556 | 716 |

| Figure | tt | ss | ff |
|---|---|---|---|
| vctrl_400_v | 0.5663 | 0.7158 | 0.4423 |
| vctrl_500_v | 0.6798 | 0.639 | 0.5297 |
| vctrl_600_v | 0.5925 | 0.6235 | 0.6013 |
| best_band_400 | 0 | 0 | 0 |
| best_band_500 | 1 | 2 | 1 |
| best_band_600 | 3 | 4 | 2 |
| pulse_ratio | 0.8824 | 0.9133 | 0.8779 |
| drift_vctrl_min_v | 0.4961 | 0.3044 | 0.4333 |
| drift_vctrl_max_v | 0.7282 | 1.12 | 0.7446 |
| fmax_mhz | 1022 | 859.6 | 1215 |
| ring_ma_600 | 0.5286 | 0.4773 | 0.6107 |

## Supply rejection, 10 mV at 100 MHz on AVDD (supply bench)

| Figure | tt | ss | ff |
|---|---|---|---|
| edge_pp_ps | 26.01 | 25.6 | 22.57 |
| quiet_edge_pp_ps | 0.107 | 0.087 | 0.074 |
| frequency_mhz | 601.7 | 601.7 | 601.6 |
| band | 3 | 4 | 2 |
| vctrl_v | 0.5886 | 0.6175 | 0.5981 |
| ripple_mhz_per_v | 476.6 | 464.6 | 410.1 |
| ripple_quadrature_mhz_per_v | -76.7 | -69.7 | -113.7 |

## Power-down and start-up of the oscillator core (powerdown bench)

| Figure | tt | ss | ff |
|---|---|---|---|
| off_current_ua | 0.019 | 0.2466 | 0.01238 |
| rail_mv_buffer_a | 0.0008218 | 0.0005059 | 0.002529 |
| rail_mv_ph0 | 0.155 | 0.188 | 0.1016 |
| rail_mv_ph1 | 0.1596 | 0.2363 | 0.1597 |
| rail_mv_ph2 | 0.1536 | 0.2372 | 0.04993 |
| rail_mv_ph3 | 0.08632 | 0.1063 | 0.0398 |
| rail_mv_ph4 | 0.3287 | 0.6247 | 0.2001 |
| rail_pct | 0.02739 | 0.0548 | 0.01588 |
| settled_mhz | 604.8 | 594.9 | 601.1 |
| startup_ns | 48.07 | 57.13 | 40.7 |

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
| fb_delay_from_ph4_ps_n8 | 637.2 | 879.3 | 472.7 |
| div456_ok_n10 | 1 | 1 | 1 |
| fb_duty_pct_n10 | 50.61 | 50.78 | 50.39 |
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
| release_mv_lo | 0.3766 | 3.349 | -0.0583 |
| release_mv_mid | 0.02188 | 0.04579 | 0.01765 |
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
| pump_slope_up | 1.126 | 1.182 | 1.073 |
| pump_slope_dn | 1.046 | 1.034 | 0.9876 |
| pump_q0_up_fc | -0.2366 | -0.3686 | -0.0471 |
| pump_q0_dn_fc | -0.079 | 0.1205 | 0.1231 |
| detector_vctrl_v | 0.589 | 0.6182 | 0.5972 |
| detector_phase_ps_0 | -395.5 | -393.3 | -396.7 |
| detector_net_fc_0 | -7.081 | -6.095 | -8.603 |
| detector_phase_ps_1 | -295.5 | -293.3 | -296.7 |
| detector_net_fc_1 | -5.835 | -5.061 | -7.137 |
| detector_phase_ps_2 | -195.5 | -193.2 | -196.7 |
| detector_net_fc_2 | -4.667 | -4.064 | -5.69 |
| detector_phase_ps_3 | -94.69 | -92.95 | -94.9 |
| detector_net_fc_3 | -3.418 | -2.609 | -4.275 |
| detector_phase_ps_4 | -57.53 | -54.11 | -56.45 |
| detector_net_fc_4 | -2.119 | -1.645 | -3.643 |
| detector_phase_ps_5 | -35.47 | -33.64 | -35.7 |
| detector_net_fc_5 | -2.045 | -1.599 | -2.618 |
| detector_phase_ps_6 | -14.32 | -12.71 | -14.54 |
| detector_net_fc_6 | -2.035 | -1.584 | -2.591 |
| detector_phase_ps_7 | 4.49 | 6.74 | 3.27 |
| detector_net_fc_7 | -1.951 | -1.334 | -2.581 |
| detector_phase_ps_8 | 11.05 | 15.72 | 12.72 |
| detector_net_fc_8 | -1.712 | -1.038 | -2.159 |
| detector_phase_ps_9 | 23.2 | 25.69 | 20.82 |
| detector_net_fc_9 | -1.274 | -0.7298 | -1.776 |
| detector_phase_ps_10 | 32.5 | 37.12 | 31.7 |
| detector_net_fc_10 | -0.9943 | -0.4538 | -1.509 |
| detector_phase_ps_11 | 44.07 | 47.16 | 41.7 |
| detector_net_fc_11 | -0.7192 | -0.2596 | -1.294 |
| detector_phase_ps_12 | 54.77 | 56.06 | 53.27 |
| detector_net_fc_12 | -0.5133 | -0.1047 | -1.064 |
| detector_phase_ps_13 | 64.65 | 66.47 | 63.94 |
| detector_net_fc_13 | -0.3921 | 0.0571 | -0.8672 |
| detector_phase_ps_14 | 74.26 | 75.72 | 74.62 |
| detector_net_fc_14 | -0.2795 | 0.1964 | -0.6852 |
| detector_phase_ps_15 | 85.16 | 88.22 | 85.04 |
| detector_net_fc_15 | -0.1145 | 0.3631 | -0.4848 |
| detector_phase_ps_16 | 96.18 | 98.21 | 93.45 |
| detector_net_fc_16 | 0.0547 | 0.4842 | -0.3508 |
| detector_phase_ps_17 | 104.5 | 106.7 | 102.8 |
| detector_net_fc_17 | 0.1722 | 0.5856 | -0.2398 |
| detector_phase_ps_18 | 113.7 | 118.1 | 111.2 |
| detector_net_fc_18 | 0.2837 | 0.7185 | -0.1097 |
| detector_phase_ps_19 | 123.8 | 128.2 | 121.4 |
| detector_net_fc_19 | 0.4311 | 0.8435 | 0.0297 |
| detector_phase_ps_20 | 133.8 | 138.2 | 133.3 |
| detector_net_fc_20 | 0.5576 | 0.9573 | 0.2296 |
| detector_phase_ps_21 | 144.5 | 146.7 | 142.4 |
| detector_net_fc_21 | 0.7263 | 1.059 | 0.327 |
| detector_phase_ps_22 | 154.5 | 156.7 | 153.3 |
| detector_net_fc_22 | 0.8489 | 1.173 | 0.4936 |
| detector_phase_ps_23 | 164.5 | 166.7 | 163.3 |
| detector_net_fc_23 | 0.9728 | 1.289 | 0.657 |
| detector_phase_ps_24 | 174.4 | 174.8 | 175 |
| detector_net_fc_24 | 1.08 | 1.385 | 0.8666 |
| detector_phase_ps_25 | 184.5 | 186.7 | 183.3 |
| detector_net_fc_25 | 1.208 | 1.522 | 1.003 |
| detector_phase_ps_26 | 204.5 | 206.7 | 203.3 |
| detector_net_fc_26 | 1.492 | 1.738 | 1.317 |
| detector_phase_ps_27 | 234.4 | 234.8 | 235 |
| detector_net_fc_27 | 1.892 | 2.047 | 1.802 |
| detector_phase_ps_28 | 264.5 | 266.7 | 263.3 |
| detector_net_fc_28 | 2.283 | 2.404 | 2.243 |
| detector_phase_ps_29 | 304.5 | 306.7 | 303.3 |
| detector_net_fc_29 | 2.804 | 2.85 | 2.859 |
| detector_phase_ps_30 | 404.5 | 406.7 | 403.3 |
| detector_net_fc_30 | 4.106 | 3.959 | 4.402 |
| detector_phase_ps_31 | 504.5 | 506.7 | 503.3 |
| detector_net_fc_31 | 5.408 | 5.066 | 5.944 |
| near_lock_phase_ps | 92.62 | 62.8 | 119.2 |
| near_lock_gain_ua | 14.87 | 15.32 | 15.46 |
| near_lock_gain_ratio | 1.13 | 1.384 | 0.9846 |
| refbuf_rise_ps | 48.38 | 62.52 | 37.81 |
| refbuf_fall_ps | 128.9 | 171.3 | 99.33 |
| up_set_ps | 38.78 | 53.17 | 29.42 |
| up_clear_ps | 88.4 | 127.8 | 60.9 |
| dn_set_ps | 62.23 | 85.64 | 43.37 |
| dn_clear_ps | 50.74 | 86.08 | 33.87 |
| pulse_min_ps | 72.83 | 90.32 | 44.2 |
| clkout_delay_ps | 227.9 | 299.8 | 168.4 |
| fb_rise_ps | 661.2 | 928.3 | 484.8 |
| fb_fall_ps | 711 | 909.2 | 515.4 |
| ring_start_ns | 48.8 | 58.8 | 39.82 |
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
| ring_mhz_b0_mid | 408.7 | 367.7 | 456.8 |
| ring_mhz_b1_mid | 476.7 | 425.7 | 536.1 |
| ring_mhz_b2_mid | 541.9 | 481.1 | 613.2 |
| ring_mhz_b3_mid | 604.1 | 533.2 | 687.6 |
| ring_mhz_b4_mid | 665.2 | 584.4 | 761 |
| ring_mhz_b5_mid | 723.3 | 631.7 | 831.7 |
| ring_mhz_b6_mid | 779.3 | 677.5 | 899.7 |
| ring_mhz_b7_mid | 833.6 | 721.7 | 966.1 |
| band_n8 | 0 | 0 | 0 |
| trim_n8 | 3 | 5 | 2 |
| vctrl_lock_n8_v | 0.5665 | 0.7164 | 0.4406 |
| lock_time_n8_us | 17.27 | 15.99 | 18.09 |
| modulation_n8_ps | 15 | 15 | 15 |
| bandwidth_n8_mhz | 2.105 | 2.61 | 1.861 |
| crossover_n8_mhz | 1.502 | 1.743 | 1.342 |
| phase_margin_n8_deg | 66.18 | 63.16 | 66.8 |
| phase_margin_sampled_n8_deg | 70.31 | 68.16 | 70.32 |
| fit_bandwidth_n8_mhz | 2.328 | 2.803 | 2.055 |
| fit_crossover_n8_mhz | 1.486 | 1.677 | 1.367 |
| fit_phase_margin_n8_deg | 66.27 | 63.74 | 66.75 |
| fit_gap_n8_pct | 10.58 | 7.38 | 10.43 |
| band_n10 | 1 | 2 | 0 |
| trim_n10 | 4 | 5 | 3 |
| vctrl_lock_n10_v | 0.678 | 0.6373 | 0.7739 |
| lock_time_n10_us | 15.37 | 17.17 | 15.37 |
| modulation_n10_ps | 15 | 15 | 15 |
| bandwidth_n10_mhz | 2.158 | 2.704 | 1.766 |
| crossover_n10_mhz | 1.539 | 1.779 | 1.28 |
| phase_margin_n10_deg | 65.97 | 62.83 | 66.88 |
| phase_margin_sampled_n10_deg | 70.33 | 67.41 | 70.37 |
| fit_bandwidth_n10_mhz | 2.382 | 2.984 | 1.928 |
| fit_crossover_n10_mhz | 1.514 | 1.761 | 1.295 |
| fit_phase_margin_n10_deg | 66.12 | 63 | 66.87 |
| fit_gap_n10_pct | 10.36 | 10.35 | 9.14 |
| band_n12 | 3 | 4 | 2 |
| trim_n12 | 4 | 5 | 2 |
| vctrl_lock_n12_v | 0.589 | 0.6182 | 0.5972 |
| lock_time_n12_us | 16.55 | 18.31 | 17.27 |
| modulation_n12_ps | 15 | 15 | 15 |
| bandwidth_n12_mhz | 2.264 | 2.608 | 1.763 |
| crossover_n12_mhz | 1.605 | 1.735 | 1.279 |
| phase_margin_n12_deg | 65.57 | 63.23 | 66.88 |
| phase_margin_sampled_n12_deg | 70.22 | 67.9 | 70.48 |
| fit_bandwidth_n12_mhz | 2.5 | 2.854 | 1.916 |
| fit_crossover_n12_mhz | 1.572 | 1.7 | 1.288 |
| fit_phase_margin_n12_deg | 65.77 | 63.53 | 66.87 |
| fit_gap_n12_pct | 10.42 | 9.42 | 8.67 |
| bandwidth_mhz | 2.264 | 2.704 | 1.763 |
| phase_margin_deg | 65.57 | 62.83 | 66.8 |
| lock_time_us | 17.27 | 18.31 | 18.09 |
| kicks | 24 | 24 | 24 |
| ring_noise_devices | 51 | 51 | 51 |
| kick_fit_residual_fs | 8.98 | 11.7 | 7.3 |
| kick_ring_mhz | 602 | 602.1 | 601.2 |
| isf_peak_ps_per_fc | 2.798 | 2.849 | 2.662 |
| isf_mean_ps_per_fc | 0.4 | 0.4056 | 0.1539 |
| ring_free_l1mhz_dbc | -89.85 | -90.44 | -89.31 |
| reference_edge_fs | 30.47 | 46.22 | 20.39 |
| jitter_ring_n8_ps | 13.81 | 12.13 | 15.24 |
| jitter_bias_n8_ps | 57.19 | 51.33 | 57.43 |
| jitter_pump_n8_ps | 1.778 | 1.513 | 1.909 |
| jitter_r1_n8_ps | 2.014 | 1.891 | 1.923 |
| jitter_reference_n8_ps | 0.0106 | 0.0171 | 0.0069 |
| jitter_n8_ps | 58.89 | 52.8 | 59.48 |
| dither_pp_n8_ps | 3.07 | 2.167 | 4.227 |
| dither_rms_n8_ps | 0.924 | 0.651 | 1.273 |
| jitter_ring_n10_ps | 13.63 | 11.71 | 15.88 |
| jitter_bias_n10_ps | 52.08 | 52.76 | 50 |
| jitter_pump_n10_ps | 1.736 | 1.532 | 1.816 |
| jitter_r1_n10_ps | 1.837 | 1.947 | 1.662 |
| jitter_reference_n10_ps | 0.0107 | 0.0176 | 0.0067 |
| jitter_n10_ps | 53.9 | 54.1 | 52.52 |
| dither_pp_n10_ps | 3.13 | 2.283 | 3.993 |
| dither_rms_n10_ps | 0.942 | 0.686 | 1.203 |
| jitter_ring_n12_ps | 13.25 | 12.01 | 15.94 |
| jitter_bias_n12_ps | 53.07 | 51.73 | 55.93 |
| jitter_pump_n12_ps | 1.754 | 1.518 | 1.878 |
| jitter_r1_n12_ps | 1.879 | 1.907 | 1.858 |
| jitter_reference_n12_ps | 0.0109 | 0.0172 | 0.0067 |
| jitter_n12_ps | 54.76 | 53.16 | 58.21 |
| dither_pp_n12_ps | 3.257 | 2.199 | 3.97 |
| dither_rms_n12_ps | 0.98 | 0.661 | 1.196 |
| jitter_worst_n | 8 | 10 | 8 |
| jitter_ps | 58.89 | 54.1 | 59.48 |
| jitter_minutes | 1.81 | 1.79 | 1.7 |
| model_minutes | 11.54 | 11.59 | 11.38 |
| bench_wall_minutes | 9.13 | 9.56 | 9.02 |

## Closed loop at N = 12 (loop bench, the settling run with a behavioural oscillator and dividers, and ten reference cycles on transistors)

| Figure | tt | ss | ff |
|---|---|---|---|
| preset_band | 3 | 4 | 2 |
| preset_trim | 4 | 5 | 2 |
| preset_count_difference | 46 | 39 | 52 |
| preset_estimate_mhz | 600.3 | 600.5 | 599.4 |
| preset_vctrl_v | 0.5883 | 0.6168 | 0.5986 |
| fit_low_mhz | 578 | 580.7 | 575.6 |
| fit_centre_mhz | 600.3 | 600.5 | 599.4 |
| fit_high_mhz | 622.4 | 619.9 | 623.3 |
| fit_gain_mhz_per_v | 370.7 | 326.7 | 397.7 |
| settling_run_minutes | 3 | 3.4 | 4.2 |
| locked_cycles | 79 | 100 | 107 |
| initial_phase_ps | 470.9 | 471.6 | 468.8 |
| settle_10ps_us | 1.22 | 0.94 | 2.16 |
| phase_error_ps | 117.1 | 100.3 | 151.1 |
| clkout_mhz | 600 | 600 | 600 |
| spur_dbc | -52.89 | -56.72 | -50.56 |
| vctrl_final_v | 0.5883 | 0.6167 | 0.5986 |
| vctrl_ripple_mv | 2.166 | 1.589 | 2.569 |
| check_run_minutes | 2.9 | 3.2 | 3.4 |
| check_initial_phase_ps | 223 | 186.3 | 222.9 |
| check_final_phase_ps | 98.3 | 69.8 | 93.8 |
| check_correction_ps | 124.7 | 116.5 | 129.2 |
| fb_count | 12 | 12 | 12 |
| power_avdd_mw | 1.069 | 0.933 | 1.253 |
| power_dvdd_mw | 0.089 | 0.08 | 0.103 |
| power_mw | 1.157 | 1.013 | 1.356 |
| model_phase_error_ps | 138.1 |  |  |
| agreement_pct | 23.07 |  |  |
| devices | 444 | 444 | 444 |
| bench_minutes | 16.1 | 14 | 15.4 |

## Control logic (logic bench, digital, run once)

| Figure | tt |
|---|---|
| logic_cases | 35 |
| failures_icarus | 0 |
| failures_verilator | 0 |
| failures | 0 |
| unknown_outputs | 0 |
| logic_cpu_minutes | 1.39 |

## Drawn oscillator core (signoff/tapro_osc.toml)

From one whole run of `signoff run signoff/tapro_osc.toml` on commit 56b8c3b, on Magic's extraction with one device a finger, as the drawn block's own sign-off simulates it.

| Row | Where | Value | Unit |
|---|---|---|---|
| extracted_reach_600 | tt | 0.6742 | V |
| extracted_reach_600 | ss | 0.6153 | V |
| extracted_reach_600 | ff | 0.6352 | V |
