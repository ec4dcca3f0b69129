# Tapro datasheet

Every figure here comes from one whole run of `signoff run signoff/tapro.toml` on commit 8c3d28b. The circuits are schematics, and the model bench's loop figures come from the real-number model built on the schematic blocks measured at each corner. This file is written by `scripts/datasheet.py` from that run's logs and `spec/values.csv`, and is not edited by hand. Corners are tt (1.2 V, 27 C), ss (1.14 V, 125 C, slow resistors and capacitors) and ff (1.26 V, -40 C, fast resistors and capacitors).

## Rows of the specification

| Row | Where | Value | Unit |
|---|---|---|---|
| reach_400 | tt | 0.5622 | V |
| reach_400 | ss | 0.7105 | V |
| reach_400 | ff | 0.4386 | V |
| reach_500 | tt | 0.6752 | V |
| reach_500 | ss | 0.634 | V |
| reach_500 | ff | 0.5259 | V |
| reach_600 | tt | 0.5878 | V |
| reach_600 | ss | 0.618 | V |
| reach_600 | ff | 0.5979 | V |
| no_glitch | tt | 0.8783 |  |
| no_glitch | ss | 0.9108 |  |
| no_glitch | ff | 0.8785 |  |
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
| lock_typical | tt | 78.0 |  |
| lock | tt | 78.0 |  |
| lock | ss | 92.0 |  |
| lock | ff | 77.0 |  |
| static_phase_error | tt | 105.63 | ps |
| static_phase_error | ss | 80.16 | ps |
| static_phase_error | ff | 147.9 | ps |
| reference_spur | tt | -58.7708 | dBc |
| reference_spur | ss | -61.5699 | dBc |
| reference_spur | ff | -52.9499 | dBc |
| power | tt | 1.155 | mW |
| bandwidth | tt | 2.267 | MHz |
| bandwidth | ss | 2.9271 | MHz |
| bandwidth | ff | 1.6421 | MHz |
| phase_margin | tt | 65.56 | deg |
| phase_margin | ss | 61.63 | deg |
| phase_margin | ff | 66.88 | deg |
| lock_time | tt | 15.53 | us |
| lock_time | ss | 17.39 | us |
| lock_time | ff | 17.53 | us |
| logic_bench | tt | 0.0 |  |
| logic_reset | tt | 0.0 |  |
| band_drift_low | tt | 0.492 | V |
| band_drift_low | ss | 0.3469 | V |
| band_drift_low | ff | 0.4289 | V |
| band_drift_high | tt | 0.7248 | V |
| band_drift_high | ss | 1.1045 | V |
| band_drift_high | ff | 0.7406 | V |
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
| bandwidth_n8 | tt | 2.1114 | MHz |
| bandwidth_n8 | ss | 2.9271 | MHz |
| bandwidth_n8 | ff | 1.6421 | MHz |
| bandwidth_n10 | tt | 2.1812 | MHz |
| bandwidth_n10 | ss | 2.7275 | MHz |
| bandwidth_n10 | ff | 1.775 | MHz |
| bandwidth_n12 | tt | 2.267 | MHz |
| bandwidth_n12 | ss | 2.6516 | MHz |
| bandwidth_n12 | ff | 1.7605 | MHz |
| phase_margin_n8 | tt | 66.16 | deg |
| phase_margin_n8 | ss | 61.63 | deg |
| phase_margin_n8 | ff | 66.92 | deg |
| phase_margin_n10 | tt | 65.89 | deg |
| phase_margin_n10 | ss | 62.73 | deg |
| phase_margin_n10 | ff | 66.88 | deg |
| phase_margin_n12 | tt | 65.56 | deg |
| phase_margin_n12 | ss | 63.03 | deg |
| phase_margin_n12 | ff | 66.89 | deg |
| lock_time_n8 | tt | 15.53 | us |
| lock_time_n8 | ss | 17.39 | us |
| lock_time_n8 | ff | 17.53 | us |
| lock_time_n10 | tt | 15.37 | us |
| lock_time_n10 | ss | 16.53 | us |
| lock_time_n10 | ff | 15.37 | us |
| lock_time_n12 | tt | 15.43 | us |
| lock_time_n12 | ss | 17.19 | us |
| lock_time_n12 | ff | 16.63 | us |
| model_fit_n8 | tt | 10.62 | % |
| model_fit_n8 | ss | 7.09 | % |
| model_fit_n8 | ff | 8.9 | % |
| model_fit_n10 | tt | 10.46 | % |
| model_fit_n10 | ss | 10.29 | % |
| model_fit_n10 | ff | 9.18 | % |
| model_fit_n12 | tt | 10.45 | % |
| model_fit_n12 | ss | 9.44 | % |
| model_fit_n12 | ff | 8.63 | % |
| lock_time_typical | tt | 15.53 | us |

## Oscillator (vco bench)

The spread is the frequency at ff over that at ss, for the same band at vctrl = 0.6 V.

| Band | f at 0.6 V, tt (MHz) | f at 0.6 V, ss (MHz) | f at 0.6 V, ff (MHz) | spread ff/ss | Kvco/f, tt (1/V) | Kvco/f, ss (1/V) | Kvco/f, ff (1/V) | f at 0 V, tt (MHz) | f at 0 V, ss (MHz) | f at 0 V, ff (MHz) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 410 | 376 | 448 | 1.19 | 0.64 | 0.59 | 0.67 | 307 | 277 | 335 |
| 1 | 477 | 435 | 526 | 1.21 | 0.63 | 0.58 | 0.66 | 359 | 322 | 393 |
| 2 | 542 | 490 | 601 | 1.23 | 0.62 | 0.57 | 0.66 | 409 | 365 | 451 |
| 3 | 604 | 544 | 674 | 1.24 | 0.61 | 0.56 | 0.64 | 458 | 406 | 507 |
| 4 | 664 | 594 | 744 | 1.25 | 0.59 | 0.54 | 0.63 | 505 | 446 | 562 |
| 5 | 721 | 643 | 813 | 1.27 | 0.58 | 0.53 | 0.6 | 551 | 485 | 615 |
| 6 | 777 | 689 | 879 | 1.28 | 0.57 | 0.54 | 0.62 | 595 | 522 | 667 |
| 7 | 830 | 732 | 942 | 1.29 | 0.54 | 0.52 | 0.6 | 638 | 558 | 719 |

| Figure | tt | ss | ff |
|---|---|---|---|
| vctrl_400_v | 0.5622 | 0.7105 | 0.4386 |
| vctrl_500_v | 0.6752 | 0.634 | 0.5259 |
| vctrl_600_v | 0.5878 | 0.618 | 0.5979 |
| best_band_400 | 0 | 0 | 0 |
| best_band_500 | 1 | 2 | 1 |
| best_band_600 | 3 | 4 | 2 |
| pulse_ratio | 0.8783 | 0.9108 | 0.8785 |
| drift_vctrl_min_v | 0.492 | 0.3469 | 0.4289 |
| drift_vctrl_max_v | 0.7248 | 1.105 | 0.7406 |
| fmax_mhz | 1024 | 862.2 | 1219 |
| ring_ma_600 | 0.5275 | 0.4763 | 0.6097 |
| df_davdd_mhz_per_v | 124.1 | 217.7 | -39.3 |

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
| fd_fast_n8_na | -926.8 | -903.8 | -959.3 |
| fd_slow_n8_na | 509.7 | 510.9 | 937.5 |
| fb_duty_n8_pct | 50.17 | 50.26 | 50.1 |
| fd_sign_n10 | 1 | 1 | 1 |
| fd_fast_n10_na | -885.4 | -876.4 | -1156 |
| fd_slow_n10_na | 523.6 | 540 | 889.7 |
| fb_duty_n10_pct | 50.39 | 50.49 | 50.27 |
| fd_sign_n12 | 1 | 1 | 1 |
| fd_fast_n12_na | -702.7 | -719 | -1176 |
| fd_slow_n12_na | 352.1 | 403.9 | 968.3 |
| fb_duty_n12_pct | 50.28 | 50.34 | 50.16 |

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
| pump_slope_up | 1.126 | 1.182 | 1.072 |
| pump_slope_dn | 1.045 | 1.033 | 0.987 |
| pump_q0_up_fc | -0.2355 | -0.3674 | -0.046 |
| pump_q0_dn_fc | -0.0802 | 0.1189 | 0.1216 |
| detector_vctrl_v | 0.5831 | 0.6127 | 0.592 |
| detector_phase_ps_0 | -395.5 | -393.3 | -396.7 |
| detector_net_fc_0 | -7.075 | -6.09 | -8.597 |
| detector_phase_ps_1 | -295.5 | -293.3 | -296.7 |
| detector_net_fc_1 | -5.83 | -5.056 | -7.132 |
| detector_phase_ps_2 | -195.5 | -193.2 | -196.7 |
| detector_net_fc_2 | -4.663 | -4.06 | -5.686 |
| detector_phase_ps_3 | -94.69 | -92.95 | -94.9 |
| detector_net_fc_3 | -3.415 | -2.607 | -4.272 |
| detector_phase_ps_4 | -57.53 | -54.11 | -56.45 |
| detector_net_fc_4 | -2.118 | -1.645 | -3.64 |
| detector_phase_ps_5 | -35.47 | -33.64 | -35.7 |
| detector_net_fc_5 | -2.044 | -1.598 | -2.618 |
| detector_phase_ps_6 | -14.32 | -12.71 | -14.54 |
| detector_net_fc_6 | -2.034 | -1.583 | -2.59 |
| detector_phase_ps_7 | 4.49 | 6.74 | 3.27 |
| detector_net_fc_7 | -1.95 | -1.333 | -2.58 |
| detector_phase_ps_8 | 11.05 | 15.72 | 12.72 |
| detector_net_fc_8 | -1.712 | -1.038 | -2.158 |
| detector_phase_ps_9 | 23.2 | 25.69 | 20.82 |
| detector_net_fc_9 | -1.273 | -0.7292 | -1.776 |
| detector_phase_ps_10 | 32.5 | 37.12 | 31.7 |
| detector_net_fc_10 | -0.9937 | -0.4532 | -1.508 |
| detector_phase_ps_11 | 44.07 | 47.16 | 41.7 |
| detector_net_fc_11 | -0.7188 | -0.2591 | -1.293 |
| detector_phase_ps_12 | 54.77 | 56.06 | 53.27 |
| detector_net_fc_12 | -0.513 | -0.1044 | -1.064 |
| detector_phase_ps_13 | 64.65 | 66.47 | 63.94 |
| detector_net_fc_13 | -0.3919 | 0.0574 | -0.8669 |
| detector_phase_ps_14 | 74.26 | 75.72 | 74.62 |
| detector_net_fc_14 | -0.2794 | 0.1966 | -0.6849 |
| detector_phase_ps_15 | 85.16 | 88.22 | 85.04 |
| detector_net_fc_15 | -0.1145 | 0.3632 | -0.4846 |
| detector_phase_ps_16 | 96.18 | 98.21 | 93.45 |
| detector_net_fc_16 | 0.0546 | 0.4842 | -0.3507 |
| detector_phase_ps_17 | 104.5 | 106.7 | 102.8 |
| detector_net_fc_17 | 0.172 | 0.5856 | -0.2397 |
| detector_phase_ps_18 | 113.7 | 118.1 | 111.2 |
| detector_net_fc_18 | 0.2835 | 0.7184 | -0.1097 |
| detector_phase_ps_19 | 123.8 | 128.2 | 121.4 |
| detector_net_fc_19 | 0.4308 | 0.8434 | 0.03 |
| detector_phase_ps_20 | 133.8 | 138.2 | 133.3 |
| detector_net_fc_20 | 0.5573 | 0.9571 | 0.2295 |
| detector_phase_ps_21 | 144.5 | 146.7 | 142.4 |
| detector_net_fc_21 | 0.7259 | 1.059 | 0.3268 |
| detector_phase_ps_22 | 154.5 | 156.7 | 153.3 |
| detector_net_fc_22 | 0.8484 | 1.172 | 0.4933 |
| detector_phase_ps_23 | 164.5 | 166.7 | 163.3 |
| detector_net_fc_23 | 0.9722 | 1.288 | 0.6567 |
| detector_phase_ps_24 | 174.4 | 174.8 | 175 |
| detector_net_fc_24 | 1.079 | 1.384 | 0.8662 |
| detector_phase_ps_25 | 184.5 | 186.7 | 183.3 |
| detector_net_fc_25 | 1.208 | 1.521 | 1.002 |
| detector_phase_ps_26 | 204.5 | 206.7 | 203.3 |
| detector_net_fc_26 | 1.491 | 1.737 | 1.316 |
| detector_phase_ps_27 | 234.4 | 234.8 | 235 |
| detector_net_fc_27 | 1.891 | 2.047 | 1.802 |
| detector_phase_ps_28 | 264.5 | 266.7 | 263.3 |
| detector_net_fc_28 | 2.282 | 2.403 | 2.242 |
| detector_phase_ps_29 | 304.5 | 306.7 | 303.3 |
| detector_net_fc_29 | 2.803 | 2.849 | 2.858 |
| detector_phase_ps_30 | 404.5 | 406.7 | 403.3 |
| detector_net_fc_30 | 4.104 | 3.957 | 4.4 |
| detector_phase_ps_31 | 504.5 | 506.7 | 503.3 |
| detector_net_fc_31 | 5.405 | 5.064 | 5.941 |
| near_lock_phase_ps | 92.62 | 62.78 | 119.2 |
| near_lock_gain_ua | 14.86 | 15.32 | 15.45 |
| near_lock_gain_ratio | 1.13 | 1.383 | 0.9841 |
| refbuf_rise_ps | 48.38 | 62.52 | 37.81 |
| refbuf_fall_ps | 128.9 | 171.3 | 99.33 |
| up_set_ps | 38.78 | 53.17 | 29.42 |
| up_clear_ps | 88.4 | 127.8 | 60.9 |
| dn_set_ps | 62.23 | 85.64 | 43.37 |
| dn_clear_ps | 50.74 | 86.08 | 33.87 |
| pulse_min_ps | 72.83 | 90.32 | 44.2 |
| clkout_delay_ps | 227 | 299.6 | 167.7 |
| fb_rise_ps | 661.2 | 928.3 | 484.8 |
| fb_fall_ps | 711 | 909.2 | 515.4 |
| ring_start_ns | 45.11 | 54.55 | 37.31 |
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
| ring_mhz_b0_mid | 409.9 | 369 | 458.4 |
| ring_mhz_b1_mid | 478.2 | 426.8 | 537.9 |
| ring_mhz_b2_mid | 543.7 | 482.3 | 615.2 |
| ring_mhz_b3_mid | 606.3 | 535.1 | 690.2 |
| ring_mhz_b4_mid | 666.9 | 585.9 | 762.9 |
| ring_mhz_b5_mid | 725.5 | 633.8 | 833.7 |
| ring_mhz_b6_mid | 781.7 | 679.5 | 902.2 |
| ring_mhz_b7_mid | 835.9 | 723.8 | 968.6 |
| band_n8 | 0 | 1 | 0 |
| trim_n8 | 3 | 4 | 1 |
| vctrl_lock_n8_v | 0.562 | 0.4656 | 0.436 |
| lock_time_n8_us | 15.53 | 17.39 | 17.53 |
| modulation_n8_ps | 15 | 15 | 15 |
| bandwidth_n8_mhz | 2.111 | 2.927 | 1.642 |
| crossover_n8_mhz | 1.506 | 1.91 | 1.191 |
| phase_margin_n8_deg | 66.16 | 61.63 | 66.92 |
| phase_margin_sampled_n8_deg | 70.3 | 67.09 | 70.11 |
| fit_bandwidth_n8_mhz | 2.336 | 3.135 | 1.788 |
| fit_crossover_n8_mhz | 1.49 | 1.83 | 1.214 |
| fit_phase_margin_n8_deg | 66.25 | 62.37 | 66.92 |
| fit_gap_n8_pct | 10.62 | 7.09 | 8.9 |
| band_n10 | 1 | 2 | 0 |
| trim_n10 | 4 | 5 | 3 |
| vctrl_lock_n10_v | 0.6721 | 0.6326 | 0.7681 |
| lock_time_n10_us | 15.37 | 16.53 | 15.37 |
| modulation_n10_ps | 15 | 15 | 15 |
| bandwidth_n10_mhz | 2.181 | 2.728 | 1.775 |
| crossover_n10_mhz | 1.553 | 1.79 | 1.286 |
| phase_margin_n10_deg | 65.89 | 62.73 | 66.88 |
| phase_margin_sampled_n10_deg | 70.28 | 67.33 | 70.39 |
| fit_bandwidth_n10_mhz | 2.409 | 3.008 | 1.938 |
| fit_crossover_n10_mhz | 1.527 | 1.772 | 1.301 |
| fit_phase_margin_n10_deg | 66.04 | 62.9 | 66.86 |
| fit_gap_n10_pct | 10.46 | 10.29 | 9.18 |
| band_n12 | 3 | 4 | 2 |
| trim_n12 | 4 | 5 | 2 |
| vctrl_lock_n12_v | 0.5831 | 0.6127 | 0.592 |
| lock_time_n12_us | 15.43 | 17.19 | 16.63 |
| modulation_n12_ps | 15 | 15 | 15 |
| bandwidth_n12_mhz | 2.267 | 2.652 | 1.76 |
| crossover_n12_mhz | 1.607 | 1.758 | 1.278 |
| phase_margin_n12_deg | 65.56 | 63.03 | 66.89 |
| phase_margin_sampled_n12_deg | 70.21 | 67.74 | 70.48 |
| fit_bandwidth_n12_mhz | 2.504 | 2.902 | 1.912 |
| fit_crossover_n12_mhz | 1.574 | 1.723 | 1.286 |
| fit_phase_margin_n12_deg | 65.76 | 63.33 | 66.88 |
| fit_gap_n12_pct | 10.45 | 9.44 | 8.63 |
| bandwidth_mhz | 2.267 | 2.927 | 1.642 |
| phase_margin_deg | 65.56 | 61.63 | 66.88 |
| lock_time_us | 15.53 | 17.39 | 17.53 |
| model_minutes | 5.42 | 5.28 | 5.48 |
| bench_wall_minutes | 4.25 | 4.23 | 3.63 |

## Closed loop at N = 12 (loop bench, every block on transistors)

| Figure | tt | ss | ff |
|---|---|---|---|
| preset_band | 3 | 4 | 2 |
| preset_trim | 3 | 5 | 2 |
| preset_count_difference | 47 | 40 | 53 |
| preset_estimate_mhz | 599.7 | 600.4 | 598.9 |
| preset_vctrl_v | 0.584 | 0.6114 | 0.5947 |
| loop_run_minutes | 16.7 | 15.6 | 25.6 |
| locked_cycles | 78 | 92 | 77 |
| initial_phase_ps | 506.8 | 488.7 | 449.4 |
| settle_10ps_us | 1.3 | 1.3 | 2.08 |
| phase_error_ps | 105.6 | 80.16 | 147.9 |
| clkout_mhz | 600 | 600 | 600 |
| spur_dbc | -58.77 | -61.57 | -52.95 |
| vctrl_final_v | 0.5841 | 0.6115 | 0.5944 |
| vctrl_ripple_mv | 2.128 | 1.685 | 2.618 |
| power_avdd_mw | 1.061 | 0.932 | 1.251 |
| power_dvdd_mw | 0.094 | 0.083 | 0.109 |
| power_mw | 1.155 | 1.015 | 1.36 |
| model_phase_error_ps | 137.8 |  |  |
| agreement_pct | 18.74 |  |  |
| devices | 676 | 676 | 676 |
| bench_minutes | 22 | 18.6 | 28.9 |

## Control logic (logic bench, digital, run once)

| Figure | tt |
|---|---|
| logic_cases | 35 |
| failures_icarus | 0 |
| failures_verilator | 0 |
| failures | 0 |
| unknown_outputs | 0 |
| logic_cpu_minutes | 0.69 |
