# Tapro datasheet

Every figure here comes from the schematic, from one whole run of `signoff run signoff/tapro.toml` on commit ac6cdd9. This file is written by `scripts/datasheet.py` from that run's logs and `spec/values.csv`, and is not edited by hand. Corners are tt (1.2 V, 27 C), ss (1.14 V, 125 C, slow resistors and capacitors) and ff (1.26 V, -40 C, fast resistors and capacitors).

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
| reach_600 | ss | 0.6179 | V |
| reach_600 | ff | 0.5979 | V |
| no_glitch | tt | 0.84 |  |
| no_glitch | ss | 0.8686 |  |
| no_glitch | ff | 0.8143 |  |
| pfd_gain_near_zero | tt | 0.5585 |  |
| pfd_gain_near_zero | ss | 0.5542 |  |
| pfd_gain_near_zero | ff | 0.601 |  |
| pfd_up_when_reference_leads | tt | 1.0 |  |
| pfd_up_when_reference_leads | ss | 1.0 |  |
| pfd_up_when_reference_leads | ff | 1.0 |  |
| static_phase_error_mismatch | tt sample 1 | 40.21 | ps |
| static_phase_error_mismatch | tt sample 2 | 39.46 | ps |
| static_phase_error_mismatch | tt sample 3 | 37.19 | ps |
| static_phase_error_mismatch | tt sample 4 | 34.59 | ps |
| static_phase_error_mismatch | tt sample 5 | 37.13 | ps |
| static_phase_error_mismatch | tt sample 6 | 38.17 | ps |
| static_phase_error_mismatch | tt sample 7 | 35.34 | ps |
| static_phase_error_mismatch | tt sample 8 | 38.27 | ps |
| static_phase_error_mismatch | tt sample 9 | 38.35 | ps |
| static_phase_error_mismatch | tt sample 10 | 38.31 | ps |
| band_drift_low | tt | 0.492 | V |
| band_drift_low | ss | 0.3469 | V |
| band_drift_low | ff | 0.4289 | V |
| band_drift_high | tt | 0.7248 | V |
| band_drift_high | ss | 1.1037 | V |
| band_drift_high | ff | 0.7407 | V |
| pfd_frequency_n8 | tt | -1.0 |  |
| pfd_frequency_n8 | ss | -1.0 |  |
| pfd_frequency_n8 | ff | -1.0 |  |
| pfd_frequency_n10 | tt | -1.0 |  |
| pfd_frequency_n10 | ss | -1.0 |  |
| pfd_frequency_n10 | ff | -1.0 |  |
| pfd_frequency_n12 | tt | -1.0 |  |
| pfd_frequency_n12 | ss | -1.0 |  |
| pfd_frequency_n12 | ff | -1.0 |  |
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

## Oscillator (vco bench)

The spread is the frequency at ff over that at ss, for the same band at vctrl = 0.6 V.

| Band | f at 0.6 V, tt (MHz) | f at 0.6 V, ss (MHz) | f at 0.6 V, ff (MHz) | spread ff/ss | Kvco/f, tt (1/V) | Kvco/f, ss (1/V) | Kvco/f, ff (1/V) | f at 0 V, tt (MHz) | f at 0 V, ss (MHz) | f at 0 V, ff (MHz) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 410 | 376 | 448 | 1.19 | 0.64 | 0.59 | 0.67 | 307 | 277 | 335 |
| 1 | 477 | 435 | 526 | 1.21 | 0.63 | 0.58 | 0.66 | 359 | 322 | 393 |
| 2 | 542 | 490 | 601 | 1.23 | 0.61 | 0.57 | 0.66 | 409 | 365 | 451 |
| 3 | 604 | 544 | 674 | 1.24 | 0.61 | 0.56 | 0.64 | 458 | 406 | 507 |
| 4 | 664 | 594 | 744 | 1.25 | 0.59 | 0.54 | 0.63 | 505 | 446 | 562 |
| 5 | 720 | 643 | 814 | 1.27 | 0.59 | 0.53 | 0.6 | 551 | 485 | 615 |
| 6 | 777 | 689 | 879 | 1.28 | 0.57 | 0.54 | 0.61 | 595 | 522 | 667 |
| 7 | 831 | 732 | 942 | 1.29 | 0.54 | 0.52 | 0.62 | 638 | 558 | 719 |

| Figure | tt | ss | ff |
|---|---|---|---|
| vctrl_400_v | 0.5622 | 0.7105 | 0.4386 |
| vctrl_500_v | 0.6752 | 0.634 | 0.5259 |
| vctrl_600_v | 0.5878 | 0.6179 | 0.5979 |
| best_band_400 | 0 | 0 | 0 |
| best_band_500 | 1 | 2 | 1 |
| best_band_600 | 3 | 4 | 2 |
| pulse_ratio | 0.84 | 0.8686 | 0.8143 |
| drift_vctrl_min_v | 0.492 | 0.3469 | 0.4289 |
| drift_vctrl_max_v | 0.7248 | 1.104 | 0.7407 |
| fmax_mhz | 1025 | 862.3 | 1221 |
| ring_ma_600 | 0.5275 | 0.4762 | 0.6097 |
| df_davdd_mhz_per_v | 124.1 | 217.6 | -39.3 |

## Phase detector and pump (pfd bench)

| Figure | tt | ss | ff |
|---|---|---|---|
| gain_ratio | 0.5585 | 0.5542 | 0.601 |
| up_leads | 1 | 1 | 1 |
| offset_ps | 37.48 | 50.2 | 22.67 |
| icp_ua_t0 | 8.569 | 7.255 | 10.17 |
| icp_ua_t1 | 9.99 | 8.453 | 11.86 |
| icp_ua_t2 | 11.41 | 9.65 | 13.54 |
| icp_ua_t3 | 12.83 | 10.84 | 15.23 |
| icp_ua_t4 | 14.24 | 12.04 | 16.91 |
| icp_ua_t5 | 15.66 | 13.23 | 18.59 |
| icp_ua_t6 | 17.07 | 14.42 | 20.27 |
| icp_ua_t7 | 18.48 | 15.61 | 21.95 |
| mismatch_pct | 3.025 | 4.038 | 3.842 |
| pd_gain_near_ua | 78.81 | 51.86 | 122.4 |
| pd_gain_far_ua | 141.1 | 93.57 | 203.7 |
| fd_sign_n8 | -1 | -1 | -1 |
| fd_sign_n10 | -1 | -1 | -1 |
| fd_sign_n12 | -1 | -1 | -1 |
| fd_charge_fast_pc | -0.1036 | -0.08414 | -0.1271 |
| fd_charge_slow_pc | -0.0537 | -0.04256 | -0.0672 |

Under mismatch at tt, 10 samples with fixed seeds gave offset_ps from 34.59 to 40.21.

## Dividers and reference buffer (divider bench)

| Figure | tt | ss | ff |
|---|---|---|---|
| div2_ok_1300 | 1 | 1 | 1 |
| div2_ok_low | 1 | 1 | 1 |
| div456_ok_n8 | 1 | 1 | 1 |
| div456_ok_n10 | 1 | 1 | 1 |
| div456_ok_n12 | 1 | 1 | 1 |
| div456_switch_ok | 1 | 1 | 1 |
| fb_duty_pct_n8 | 50.28 | 50.41 | 50.18 |
| fb_duty_pct_n10 | 60.25 | 60.35 | 60.15 |
| fb_duty_pct_n12 | 66.6 | 66.56 | 66.6 |
| refbuf_delay_ps | 50.53 | 62.31 | 38.72 |
| divider_ua | 20.89 | 19.5 | 22.58 |

## Closed loop at N = 12 (loop bench, every block on transistors)

| Figure | tt | ss | ff |
|---|---|---|---|
| preset_band | 3 | 4 | 2 |
| preset_trim | 4 | 6 | 3 |
| preset_count_difference | 45 | 38 | 51 |
| preset_vctrl_v | 0.5841 | 0.612 | 0.5987 |
| initial_phase_ps | 494.9 | 498.6 | 492.7 |
| locked_cycles | 190 | 187 | 193 |
| phase_error_ps | 10.18 | 20.75 | 0.77 |
| clkout_mhz | 600 | 600 | 600 |
| spur_dbc | -72.12 | -67.08 | -65.71 |
| power_avdd_mw |  | 0.876 | 1.184 |
| power_dvdd_mw |  | 0.208 | 0.267 |
| power_mw |  | 1.084 | 1.452 |
| vctrl_final_v | 0.5842 | 0.6116 | 0.5945 |
| vctrl_ripple_mv | 0.9945 | 0.7648 | 0.6037 |
| devices |  | 560 | 560 |
| loop_run_minutes |  | 61.8 | 68.5 |
| bench_minutes |  | 69.5 | 74.1 |
