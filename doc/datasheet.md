# Tapro datasheet

Every figure here comes from one whole run of `signoff run signoff/tapro.toml` on commit 1a250b7. The circuits are schematics with junction areas and estimated wire loads, and the model bench's loop figures come from the real-number model built on the schematic blocks measured at each corner. This file is written by `scripts/datasheet.py` from that run's logs and `spec/values.csv`, and is not edited by hand. Corners are tt (1.2 V, 27 C), ss (1.14 V, 125 C, slow resistors and capacitors) and ff (1.26 V, -40 C, fast resistors and capacitors).

## Rows of the specification

| Row | Where | Value | Unit |
|---|---|---|---|
| reach_400 | tt | 0.5664 | V |
| reach_400 | ss | 0.7158 | V |
| reach_400 | ff | 0.4422 | V |
| reach_500 | tt | 0.68 | V |
| reach_500 | ss | 0.6391 | V |
| reach_500 | ff | 0.5297 | V |
| reach_600 | tt | 0.5921 | V |
| reach_600 | ss | 0.6237 | V |
| reach_600 | ff | 0.6016 | V |
| no_glitch | tt | 0.8823 |  |
| no_glitch | ss | 0.9163 |  |
| no_glitch | ff | 0.8773 |  |
| supply_edge_deviation | tt | 26.019 | ps |
| supply_edge_deviation | ss | 25.608 | ps |
| supply_edge_deviation | ff | 22.563 | ps |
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
| lock_typical | tt | 85.0 |  |
| lock | tt | 85.0 |  |
| lock | ss | 86.0 |  |
| lock | ff | 79.0 |  |
| static_phase_error | tt | 104.79 | ps |
| static_phase_error | ss | 79.14 | ps |
| static_phase_error | ff | 147.88 | ps |
| reference_spur | tt | -60.1894 | dBc |
| reference_spur | ss | -62.5081 | dBc |
| reference_spur | ff | -53.1045 | dBc |
| power | tt | 1.156 | mW |
| bandwidth | tt | 2.1817 | MHz |
| bandwidth | ss | 2.7121 | MHz |
| bandwidth | ff | 1.638 | MHz |
| phase_margin | tt | 65.89 | deg |
| phase_margin | ss | 62.8 | deg |
| phase_margin | ff | 66.61 | deg |
| jitter | tt | 59.072 | ps |
| jitter | ss | 54.164 | ps |
| jitter | ff | 64.312 | ps |
| jitter_stretch | tt | 59.072 | ps |
| jitter_stretch | ss | 54.164 | ps |
| jitter_stretch | ff | 64.312 | ps |
| lock_time | tt | 17.91 | us |
| lock_time | ss | 18.31 | us |
| lock_time | ff | 18.17 | us |
| logic_bench | tt | 0.0 |  |
| logic_reset | tt | 0.0 |  |
| band_drift_low | tt | 0.4961 | V |
| band_drift_low | ss | 0.3044 | V |
| band_drift_low | ff | 0.4327 | V |
| band_drift_high | tt | 0.7282 | V |
| band_drift_high | ss | 1.1193 | V |
| band_drift_high | ff | 0.7446 | V |
| powerdown_current | tt | 0.019 | uA |
| powerdown_current | ss | 0.2466 | uA |
| powerdown_current | ff | 0.01238 | uA |
| powerdown_rails | tt | 0.02494 | % |
| powerdown_rails | ss | 0.06182 | % |
| powerdown_rails | ff | 0.01509 | % |
| startup | tt | 47.58 | ns |
| startup | ss | 56.47 | ns |
| startup | ff | 40.29 | ns |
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
| bandwidth_n8 | tt | 2.1078 | MHz |
| bandwidth_n8 | ss | 2.6144 | MHz |
| bandwidth_n8 | ff | 1.638 | MHz |
| bandwidth_n10 | tt | 2.1817 | MHz |
| bandwidth_n10 | ss | 2.7121 | MHz |
| bandwidth_n10 | ff | 1.7712 | MHz |
| bandwidth_n12 | tt | 2.0335 | MHz |
| bandwidth_n12 | ss | 2.6081 | MHz |
| bandwidth_n12 | ff | 1.9942 | MHz |
| phase_margin_n8 | tt | 66.17 | deg |
| phase_margin_n8 | ss | 63.14 | deg |
| phase_margin_n8 | ff | 66.91 | deg |
| phase_margin_n10 | tt | 65.89 | deg |
| phase_margin_n10 | ss | 62.8 | deg |
| phase_margin_n10 | ff | 66.88 | deg |
| phase_margin_n12 | tt | 66.41 | deg |
| phase_margin_n12 | ss | 63.23 | deg |
| phase_margin_n12 | ff | 66.61 | deg |
| lock_time_n8 | tt | 17.91 | us |
| lock_time_n8 | ss | 15.99 | us |
| lock_time_n8 | ff | 18.17 | us |
| lock_time_n10 | tt | 14.73 | us |
| lock_time_n10 | ss | 17.13 | us |
| lock_time_n10 | ff | 16.01 | us |
| lock_time_n12 | tt | 16.57 | us |
| lock_time_n12 | ss | 18.31 | us |
| lock_time_n12 | ff | 15.47 | us |
| model_fit_n8 | tt | 10.57 | % |
| model_fit_n8 | ss | 7.68 | % |
| model_fit_n8 | ff | 8.9 | % |
| model_fit_n10 | tt | 10.47 | % |
| model_fit_n10 | ss | 10.35 | % |
| model_fit_n10 | ff | 9.17 | % |
| model_fit_n12 | tt | 9.02 | % |
| model_fit_n12 | ss | 9.42 | % |
| model_fit_n12 | ff | 9.6 | % |
| lock_time_typical | tt | 17.91 | us |

## Oscillator (vco bench)

The spread is the frequency at ff over that at ss, for the same band at vctrl = 0.6 V.

| Band | f at 0.6 V, tt (MHz) | f at 0.6 V, ss (MHz) | f at 0.6 V, ff (MHz) | spread ff/ss | Kvco/f, tt (1/V) | Kvco/f, ss (1/V) | Kvco/f, ff (1/V) | f at 0 V, tt (MHz) | f at 0 V, ss (MHz) | f at 0 V, ff (MHz) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 409 | 375 | 447 | 1.19 | 0.64 | 0.59 | 0.67 | 306 | 276 | 334 |
| 1 | 476 | 433 | 525 | 1.21 | 0.63 | 0.58 | 0.66 | 358 | 321 | 392 |
| 2 | 541 | 489 | 599 | 1.23 | 0.62 | 0.57 | 0.66 | 408 | 364 | 450 |
| 3 | 603 | 542 | 672 | 1.24 | 0.61 | 0.55 | 0.64 | 457 | 405 | 505 |
| 4 | 662 | 592 | 742 | 1.25 | 0.59 | 0.54 | 0.63 | 504 | 445 | 560 |
| 5 | 719 | 641 | 811 | 1.27 | 0.59 | 0.52 | 0.61 | 549 | 483 | 613 |
| 6 | 775 | 686 | 877 | 1.28 | 0.58 | 0.53 | 0.6 | 594 | 520 | 666 |
| 7 | 829 | 730 | 940 | 1.29 | 0.55 | 0.52 | 0.61 | 637 | 556 | 717 |

| Figure | tt | ss | ff |
|---|---|---|---|
| vctrl_400_v | 0.5664 | 0.7158 | 0.4422 |
| vctrl_500_v | 0.68 | 0.6391 | 0.5297 |
| vctrl_600_v | 0.5921 | 0.6237 | 0.6016 |
| best_band_400 | 0 | 0 | 0 |
| best_band_500 | 1 | 2 | 1 |
| best_band_600 | 3 | 4 | 2 |
| pulse_ratio | 0.8823 | 0.9163 | 0.8773 |
| drift_vctrl_min_v | 0.4961 | 0.3044 | 0.4327 |
| drift_vctrl_max_v | 0.7282 | 1.119 | 0.7446 |
| fmax_mhz | 1022 | 860 | 1211 |
| ring_ma_600 | 0.5288 | 0.4773 | 0.6106 |

## Supply rejection, 10 mV at 100 MHz on AVDD (supply bench)

| Figure | tt | ss | ff |
|---|---|---|---|
| edge_pp_ps | 26.02 | 25.61 | 22.56 |
| quiet_edge_pp_ps | 0.101 | 0.089 | 0.07 |
| frequency_mhz | 601.7 | 601.7 | 601.6 |
| band | 3 | 4 | 2 |
| vctrl_v | 0.5886 | 0.6175 | 0.5981 |
| ripple_mhz_per_v | 476.3 | 464.6 | 410.1 |
| ripple_quadrature_mhz_per_v | -76.7 | -69.9 | -113.8 |

## Power-down and start-up of the oscillator core (powerdown bench)

| Figure | tt | ss | ff |
|---|---|---|---|
| off_current_ua | 0.019 | 0.2466 | 0.01238 |
| rail_mv_buffer_a | 0.000643 | 0.001418 | 0.0009509 |
| rail_mv_ph0 | 0.01754 | 0.2675 | 0.08601 |
| rail_mv_ph1 | 0.01553 | 0.1917 | 0.1687 |
| rail_mv_ph2 | 0.1169 | 0.1825 | 0.107 |
| rail_mv_ph3 | 0.1158 | 0.09148 | 0.1018 |
| rail_mv_ph4 | 0.2992 | 0.7048 | 0.1901 |
| rail_pct | 0.02494 | 0.06182 | 0.01509 |
| settled_mhz | 628.4 | 618.8 | 623.6 |
| startup_ns | 47.58 | 56.47 | 40.29 |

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
| pump_slope_dn | 1.046 | 1.034 | 0.9875 |
| pump_q0_up_fc | -0.2363 | -0.3686 | -0.0468 |
| pump_q0_dn_fc | -0.0792 | 0.1205 | 0.1227 |
| detector_vctrl_v | 0.5877 | 0.6182 | 0.5958 |
| detector_phase_ps_0 | -395.5 | -393.3 | -396.7 |
| detector_net_fc_0 | -7.08 | -6.095 | -8.601 |
| detector_phase_ps_1 | -295.5 | -293.3 | -296.7 |
| detector_net_fc_1 | -5.834 | -5.061 | -7.136 |
| detector_phase_ps_2 | -195.5 | -193.2 | -196.7 |
| detector_net_fc_2 | -4.667 | -4.064 | -5.689 |
| detector_phase_ps_3 | -94.69 | -92.95 | -94.9 |
| detector_net_fc_3 | -3.417 | -2.609 | -4.275 |
| detector_phase_ps_4 | -57.53 | -54.11 | -56.45 |
| detector_net_fc_4 | -2.119 | -1.645 | -3.642 |
| detector_phase_ps_5 | -35.47 | -33.64 | -35.7 |
| detector_net_fc_5 | -2.045 | -1.599 | -2.618 |
| detector_phase_ps_6 | -14.32 | -12.71 | -14.54 |
| detector_net_fc_6 | -2.035 | -1.584 | -2.59 |
| detector_phase_ps_7 | 4.49 | 6.74 | 3.27 |
| detector_net_fc_7 | -1.951 | -1.334 | -2.581 |
| detector_phase_ps_8 | 11.05 | 15.72 | 12.72 |
| detector_net_fc_8 | -1.712 | -1.038 | -2.159 |
| detector_phase_ps_9 | 23.2 | 25.69 | 20.82 |
| detector_net_fc_9 | -1.274 | -0.7298 | -1.776 |
| detector_phase_ps_10 | 32.5 | 37.12 | 31.7 |
| detector_net_fc_10 | -0.9941 | -0.4538 | -1.509 |
| detector_phase_ps_11 | 44.07 | 47.16 | 41.7 |
| detector_net_fc_11 | -0.7191 | -0.2596 | -1.294 |
| detector_phase_ps_12 | 54.77 | 56.06 | 53.27 |
| detector_net_fc_12 | -0.5132 | -0.1047 | -1.064 |
| detector_phase_ps_13 | 64.65 | 66.47 | 63.94 |
| detector_net_fc_13 | -0.3921 | 0.0571 | -0.8671 |
| detector_phase_ps_14 | 74.26 | 75.72 | 74.62 |
| detector_net_fc_14 | -0.2794 | 0.1964 | -0.6851 |
| detector_phase_ps_15 | 85.16 | 88.22 | 85.04 |
| detector_net_fc_15 | -0.1145 | 0.3631 | -0.4847 |
| detector_phase_ps_16 | 96.18 | 98.21 | 93.45 |
| detector_net_fc_16 | 0.0547 | 0.4842 | -0.3508 |
| detector_phase_ps_17 | 104.5 | 106.7 | 102.8 |
| detector_net_fc_17 | 0.1721 | 0.5856 | -0.2397 |
| detector_phase_ps_18 | 113.7 | 118.1 | 111.2 |
| detector_net_fc_18 | 0.2837 | 0.7185 | -0.1097 |
| detector_phase_ps_19 | 123.8 | 128.2 | 121.4 |
| detector_net_fc_19 | 0.431 | 0.8435 | 0.0298 |
| detector_phase_ps_20 | 133.8 | 138.2 | 133.3 |
| detector_net_fc_20 | 0.5575 | 0.9573 | 0.2296 |
| detector_phase_ps_21 | 144.5 | 146.7 | 142.4 |
| detector_net_fc_21 | 0.7263 | 1.059 | 0.3269 |
| detector_phase_ps_22 | 154.5 | 156.7 | 153.3 |
| detector_net_fc_22 | 0.8487 | 1.173 | 0.4935 |
| detector_phase_ps_23 | 164.5 | 166.7 | 163.3 |
| detector_net_fc_23 | 0.9727 | 1.289 | 0.657 |
| detector_phase_ps_24 | 174.4 | 174.8 | 175 |
| detector_net_fc_24 | 1.08 | 1.385 | 0.8665 |
| detector_phase_ps_25 | 184.5 | 186.7 | 183.3 |
| detector_net_fc_25 | 1.208 | 1.522 | 1.003 |
| detector_phase_ps_26 | 204.5 | 206.7 | 203.3 |
| detector_net_fc_26 | 1.492 | 1.738 | 1.316 |
| detector_phase_ps_27 | 234.4 | 234.8 | 235 |
| detector_net_fc_27 | 1.892 | 2.047 | 1.802 |
| detector_phase_ps_28 | 264.5 | 266.7 | 263.3 |
| detector_net_fc_28 | 2.283 | 2.404 | 2.243 |
| detector_phase_ps_29 | 304.5 | 306.7 | 303.3 |
| detector_net_fc_29 | 2.804 | 2.85 | 2.859 |
| detector_phase_ps_30 | 404.5 | 406.7 | 403.3 |
| detector_net_fc_30 | 4.105 | 3.959 | 4.401 |
| detector_phase_ps_31 | 504.5 | 506.7 | 503.3 |
| detector_net_fc_31 | 5.407 | 5.066 | 5.943 |
| near_lock_phase_ps | 92.62 | 62.8 | 119.2 |
| near_lock_gain_ua | 14.87 | 15.32 | 15.46 |
| near_lock_gain_ratio | 1.13 | 1.384 | 0.9845 |
| refbuf_rise_ps | 48.38 | 62.52 | 37.81 |
| refbuf_fall_ps | 128.9 | 171.3 | 99.33 |
| up_set_ps | 38.78 | 53.17 | 29.42 |
| up_clear_ps | 88.4 | 127.8 | 60.9 |
| dn_set_ps | 62.23 | 85.64 | 43.37 |
| dn_clear_ps | 50.74 | 86.08 | 33.87 |
| pulse_min_ps | 72.83 | 90.32 | 44.2 |
| clkout_delay_ps | 227.1 | 299.4 | 167.6 |
| fb_rise_ps | 661.2 | 928.3 | 484.8 |
| fb_fall_ps | 711 | 909.2 | 515.4 |
| ring_start_ns | 48.8 | 58.81 | 39.83 |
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
| ring_mhz_b0_mid | 408.9 | 367.8 | 457.1 |
| ring_mhz_b1_mid | 476.9 | 425.9 | 536.5 |
| ring_mhz_b2_mid | 542.3 | 481.3 | 613.7 |
| ring_mhz_b3_mid | 604.6 | 533.5 | 688.3 |
| ring_mhz_b4_mid | 665.2 | 584.4 | 761 |
| ring_mhz_b5_mid | 723.3 | 631.7 | 831.7 |
| ring_mhz_b6_mid | 779.3 | 677.5 | 899.7 |
| ring_mhz_b7_mid | 833.6 | 721.7 | 966.1 |
| band_n8 | 0 | 0 | 0 |
| trim_n8 | 3 | 5 | 1 |
| vctrl_lock_n8_v | 0.566 | 0.7159 | 0.4402 |
| lock_time_n8_us | 17.91 | 15.99 | 18.17 |
| modulation_n8_ps | 15 | 15 | 15 |
| bandwidth_n8_mhz | 2.108 | 2.614 | 1.638 |
| crossover_n8_mhz | 1.504 | 1.745 | 1.188 |
| phase_margin_n8_deg | 66.17 | 63.14 | 66.91 |
| phase_margin_sampled_n8_deg | 70.31 | 68.15 | 70.09 |
| fit_bandwidth_n8_mhz | 2.331 | 2.815 | 1.784 |
| fit_crossover_n8_mhz | 1.488 | 1.683 | 1.211 |
| fit_phase_margin_n8_deg | 66.26 | 63.69 | 66.92 |
| fit_gap_n8_pct | 10.57 | 7.68 | 8.9 |
| band_n10 | 1 | 2 | 0 |
| trim_n10 | 4 | 5 | 3 |
| vctrl_lock_n10_v | 0.6765 | 0.6364 | 0.7726 |
| lock_time_n10_us | 14.73 | 17.13 | 16.01 |
| modulation_n10_ps | 15 | 15 | 15 |
| bandwidth_n10_mhz | 2.182 | 2.712 | 1.771 |
| crossover_n10_mhz | 1.553 | 1.783 | 1.284 |
| phase_margin_n10_deg | 65.89 | 62.8 | 66.88 |
| phase_margin_sampled_n10_deg | 70.28 | 67.38 | 70.39 |
| fit_bandwidth_n10_mhz | 2.41 | 2.993 | 1.934 |
| fit_crossover_n10_mhz | 1.528 | 1.765 | 1.298 |
| fit_phase_margin_n10_deg | 66.04 | 62.96 | 66.86 |
| fit_gap_n10_pct | 10.47 | 10.35 | 9.17 |
| band_n12 | 3 | 4 | 2 |
| trim_n12 | 3 | 5 | 3 |
| vctrl_lock_n12_v | 0.5877 | 0.6182 | 0.5958 |
| lock_time_n12_us | 16.57 | 18.31 | 15.47 |
| modulation_n12_ps | 15 | 15 | 15 |
| bandwidth_n12_mhz | 2.034 | 2.608 | 1.994 |
| crossover_n12_mhz | 1.46 | 1.735 | 1.43 |
| phase_margin_n12_deg | 66.41 | 63.23 | 66.61 |
| phase_margin_sampled_n12_deg | 70.67 | 67.9 | 70.65 |
| fit_bandwidth_n12_mhz | 2.217 | 2.854 | 2.186 |
| fit_crossover_n12_mhz | 1.43 | 1.7 | 1.439 |
| fit_phase_margin_n12_deg | 66.57 | 63.53 | 66.59 |
| fit_gap_n12_pct | 9.02 | 9.42 | 9.6 |
| bandwidth_mhz | 2.182 | 2.712 | 1.638 |
| phase_margin_deg | 65.89 | 62.8 | 66.61 |
| lock_time_us | 17.91 | 18.31 | 18.17 |
| kicks | 24 | 24 | 24 |
| ring_noise_devices | 51 | 51 | 51 |
| kick_fit_residual_fs | 10.66 | 11.7 | 6.16 |
| kick_ring_mhz | 601.6 | 602.1 | 600.7 |
| isf_peak_ps_per_fc | 2.846 | 2.849 | 2.672 |
| isf_mean_ps_per_fc | 0.4059 | 0.4056 | 0.127 |
| ring_free_l1mhz_dbc | -89.47 | -90.44 | -89.17 |
| reference_edge_fs | 30.47 | 46.22 | 20.39 |
| jitter_ring_n8_ps | 14.43 | 12.1 | 17.01 |
| jitter_bias_n8_ps | 57.22 | 51.42 | 61.96 |
| jitter_pump_n8_ps | 1.778 | 1.514 | 1.916 |
| jitter_r1_n8_ps | 2.015 | 1.894 | 2.042 |
| jitter_reference_n8_ps | 0.0106 | 0.0171 | 0.0065 |
| jitter_n8_ps | 59.07 | 52.88 | 64.31 |
| dither_pp_n8_ps | 3.074 | 2.174 | 3.72 |
| dither_rms_n8_ps | 0.925 | 0.654 | 1.12 |
| jitter_ring_n10_ps | 14.15 | 11.7 | 16.13 |
| jitter_bias_n10_ps | 52.32 | 52.83 | 50.06 |
| jitter_pump_n10_ps | 1.741 | 1.533 | 1.817 |
| jitter_r1_n10_ps | 1.847 | 1.95 | 1.665 |
| jitter_reference_n10_ps | 0.0107 | 0.0176 | 0.0067 |
| jitter_n10_ps | 54.26 | 54.16 | 52.65 |
| dither_pp_n10_ps | 3.161 | 2.289 | 4.004 |
| dither_rms_n10_ps | 0.951 | 0.688 | 1.206 |
| jitter_ring_n12_ps | 14.86 | 12.01 | 14.92 |
| jitter_bias_n12_ps | 56.13 | 51.73 | 52.44 |
| jitter_pump_n12_ps | 1.759 | 1.518 | 1.867 |
| jitter_r1_n12_ps | 1.97 | 1.907 | 1.766 |
| jitter_reference_n12_ps | 0.0104 | 0.0172 | 0.007 |
| jitter_n12_ps | 58.12 | 53.16 | 54.58 |
| dither_pp_n12_ps | 2.949 | 2.199 | 4.462 |
| dither_rms_n12_ps | 0.887 | 0.661 | 1.344 |
| jitter_worst_n | 8 | 10 | 8 |
| jitter_ps | 59.07 | 54.16 | 64.31 |
| jitter_minutes | 1.77 | 1.8 | 2.36 |
| model_minutes | 13.74 | 13.77 | 15.09 |
| bench_wall_minutes | 11.38 | 11.18 | 10.86 |

## Closed loop at N = 12 (loop bench, every block on transistors)

| Figure | tt | ss | ff |
|---|---|---|---|
| preset_band | 3 | 4 | 2 |
| preset_trim | 3 | 5 | 2 |
| preset_count_difference | 47 | 39 | 52 |
| preset_estimate_mhz | 599.7 | 600.4 | 598.9 |
| preset_vctrl_v | 0.5885 | 0.617 | 0.5987 |
| loop_run_minutes | 37.9 | 35.9 | 52.1 |
| locked_cycles | 85 | 86 | 79 |
| initial_phase_ps | 504.6 | 488.3 | 454.8 |
| settle_10ps_us | 1.36 | 1.18 | 2.1 |
| phase_error_ps | 104.8 | 79.14 | 147.9 |
| clkout_mhz | 600 | 600 | 600 |
| spur_dbc | -60.19 | -62.51 | -53.1 |
| vctrl_final_v | 0.5886 | 0.617 | 0.5983 |
| vctrl_ripple_mv | 2.126 | 1.681 | 2.616 |
| power_avdd_mw | 1.063 | 0.934 | 1.252 |
| power_dvdd_mw | 0.094 | 0.083 | 0.109 |
| power_mw | 1.156 | 1.017 | 1.362 |
| model_phase_error_ps | 137.8 |  |  |
| agreement_pct | 19.36 |  |  |
| devices | 684 | 684 | 684 |
| bench_minutes | 50 | 42.7 | 59.4 |

## Control logic (logic bench, digital, run once)

| Figure | tt |
|---|---|
| logic_cases | 35 |
| failures_icarus | 0 |
| failures_verilator | 0 |
| failures | 0 |
| unknown_outputs | 0 |
| logic_cpu_minutes | 1.63 |

## Drawn oscillator core (signoff/tapro_osc.toml)

From one whole run of `signoff run signoff/tapro_osc.toml` on commit 1a250b7, on Magic's extraction with one device a finger, as the drawn block's own sign-off simulates it.

| Row | Where | Value | Unit |
|---|---|---|---|
| extracted_reach_600 | tt | 0.6742 | V |
| extracted_reach_600 | ss | 0.6156 | V |
| extracted_reach_600 | ff | 0.6354 | V |
