Made by crossings/crossings_report.py from the run folder build/crossings.

# Receiver at the crossings of the ranges

Each bench was run with `signoff sim` of crossings/clock_receiver_crossings.toml at the crossings of the specification's supply and temperature ranges below, and the receiver's duty cycle was run with mismatch samples at the 2 crossings whose nominal duty (tune start 0) lies furthest from 50 %. `make crossings` makes every run and this file, and keeps each run's log and signoff folder in the run folder.

Every figure is judged against the rows of the configuration that hold at a crossing. Stretch rows and rows narrowed to fewer corners than the specification's are left out, and a row with samples is judged on the nominal run too. A run that crashed or printed nothing, a line that could not be read and a missing figure are failures.

## Corners

| crossing | process | vdd (V) | temp (C) | passives |
|---|---|---|---|---|
| ss_hot_low | ss | 1.08 | 85 | wcs |
| ff_hot_low | ff | 1.08 | 85 | bcs |
| ff_cold_high | ff | 1.32 | 0 | bcs |
| ss_bcs | ss | 1.08 | 0 | bcs |
| ff_wcs | ff | 1.32 | 85 | wcs |

## Summary

| crossing | receiver | jitter | cm_servo | dump_follower | disabled | duty samples |
|---|---|---|---|---|---|---|
| ss_hot_low | missed 1 | met | met | met | met |  |
| ff_hot_low | missed 1 | met | met | met | met |  |
| ff_cold_high | missed 2 | met | met | met | met | missed 1 |
| ss_bcs | missed 4 | missed 1 | met | met | met |  |
| ff_wcs | missed 4 | met | met | met | met | missed 2 |

## Duty cycle selection

| crossing | nominal duty (%) | from 50 % (pp) | samples |
|---|---|---|---|
| ss_hot_low | 50.605 | 0.605 |  |
| ff_hot_low | 50.139 | 0.139 |  |
| ff_cold_high | 48.886 | 1.11 | run |
| ss_bcs | 50.241 | 0.241 |  |
| ff_wcs | 48.982 | 1.02 | run |

## ss_hot_low

| bench | tune start | run | figure | value | row | limit | status |
|---|---|---|---|---|---|---|---|
| receiver | 0 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 0 | nominal | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 0 | nominal | drift_ui | 0.00056124 | lock_drift | at most 0.1 UI | met |
| receiver | 0 | nominal | lock_time_ns | 24.814 | lock_time | at most 30 ns | met |
| receiver | 0 | nominal | lock_time_ns | 24.814 | lock_time_samples | at most 30 ns | met |
| receiver | 0 | nominal | duty_pct | 50.605 | duty_cycle | 47 to 53 % | met |
| receiver | 0 | nominal | duty_settle_cycle | 36 | duty_settle | at most 40 cycles | met |
| receiver | 0 | nominal | power_uw | 1077.9 |  |  | no limit |
| receiver | 0 | nominal | tune_overshoot_pct | 2.4523 | tune_overshoot | at most 20 % | met |
| receiver | 0 | nominal | cm_error_mv | 5.8486 | input_common_mode | -10 to 10 mV | met |
| receiver | 0 | nominal | vcm_v | 0.59332 |  |  | no limit |
| receiver | 0 | nominal | loop_delay_ps | 371.72 |  |  | no limit |
| receiver | 0 | nominal | tail1_min_v | 0.22293 | tail1_headroom | at least 0.16 V | met |
| receiver | 0 | nominal | sink_min_v | 0.49959 |  |  | no limit |
| receiver | 0 | nominal | source_vsd_min_v | 0.394 | source_headroom | at least 0.25 V | met |
| receiver | 0 | nominal | tune_final_v | 0.60434 |  |  | no limit |
| receiver | 0 | nominal | dump_error_max_mv | 21.606 |  |  | no limit |
| receiver | 0 | nominal | dump_follow_max_mv | 412.12 | dump_follow | at most 100 mV | missed |
| receiver | 0 | nominal | bias_settle_ns | 0.17874 | bias_start | at most 2 ns | met |
| receiver | 0 | nominal | phase_ui | 0.65202 |  |  | no limit |
| receiver | 1 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 1 | nominal | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 1 | nominal | drift_ui | 0.0033374 | lock_drift | at most 0.1 UI | met |
| receiver | 1 | nominal | lock_time_ns | 14.893 | lock_time | at most 30 ns | met |
| receiver | 1 | nominal | lock_time_ns | 14.893 | lock_time_samples | at most 30 ns | met |
| receiver | 1 | nominal | duty_pct | 50.712 | duty_from_vdd | 47 to 53 % | met |
| receiver | 1 | nominal | duty_settle_cycle | 25 | duty_settle | at most 40 cycles | met |
| receiver | 1 | nominal | power_uw | 1068.8 |  |  | no limit |
| receiver | 1 | nominal | tune_overshoot_pct | 6.5715 | tune_overshoot | at most 20 % | met |
| receiver | 1 | nominal | cm_error_mv | 5.7619 | input_common_mode | -10 to 10 mV | met |
| receiver | 1 | nominal | vcm_v | 0.59333 |  |  | no limit |
| receiver | 1 | nominal | loop_delay_ps | 365.36 |  |  | no limit |
| receiver | 1 | nominal | tail1_min_v | 0.22703 | tail1_headroom | at least 0.16 V | met |
| receiver | 1 | nominal | sink_min_v | 0.49399 |  |  | no limit |
| receiver | 1 | nominal | source_vsd_min_v | 0.37966 | source_headroom | at least 0.25 V | met |
| receiver | 1 | nominal | tune_final_v | 0.60642 |  |  | no limit |
| receiver | 1 | nominal | dump_error_max_mv | 21.57 |  |  | no limit |
| receiver | 1 | nominal | dump_follow_max_mv | 96.467 | dump_follow | at most 100 mV | met |
| receiver | 1 | nominal | bias_settle_ns | 0.17188 | bias_start | at most 2 ns | met |
| receiver | 1 | nominal | phase_ui | 0.65512 |  |  | no limit |
| jitter |  | nominal | below_s | 3.0343e-08 |  |  | no limit |
| jitter |  | nominal | above_s | 3.0421e-08 |  |  | no limit |
| jitter |  | nominal | slope_v_per_ns | 1.2732 |  |  | no limit |
| jitter |  | nominal | falling_s | 3.0984e-08 |  |  | no limit |
| jitter |  | nominal | opening_s | 3.1283e-08 |  |  | no limit |
| jitter |  | nominal | rising_s | 3.0381e-08 |  |  | no limit |
| jitter |  | nominal | loop_delay_ps | 298.64 |  |  | no limit |
| jitter |  | nominal | light_ps | 165.71 |  |  | no limit |
| jitter |  | nominal | offset_mv | -0.09771 |  |  | no limit |
| jitter |  | nominal | lock_offset_mv | -0.53425 |  |  | no limit |
| jitter |  | nominal | lock_tune_v | 0.64658 |  |  | no limit |
| jitter |  | nominal | noise_uv | 2547.6 |  |  | no limit |
| jitter |  | nominal | jitter_open_ps | 2.0009 |  |  | no limit |
| jitter |  | nominal | shot_density_ratio | 1 |  |  | no limit |
| jitter |  | nominal | jitter_shot_ps | 0.7911 |  |  | no limit |
| jitter |  | nominal | jitter_reset_ps | 0.55782 |  |  | no limit |
| jitter |  | nominal | jitter_tune_ps | 0.72504 |  |  | no limit |
| jitter |  | nominal | jitter_ps | 2.338 | jitter | at most 3 ps | met |
| cm_servo |  | nominal | tune_v | 0.64658 |  |  | no limit |
| cm_servo |  | nominal | cm_error_mv | -1.1226 |  |  | no limit |
| cm_servo |  | nominal | dc_gain_db | 49.549 |  |  | no limit |
| cm_servo |  | nominal | crossover_hz | 6.6413e+06 |  |  | no limit |
| cm_servo |  | nominal | crossover_phase | -111 |  |  | no limit |
| cm_servo |  | nominal | phase_margin_deg | 69 | cm_servo_stability | at least 60 deg | met |
| dump_follower |  | nominal | tune_v | 0.64658 |  |  | no limit |
| dump_follower |  | nominal | dump_error_mv | 10.87 |  |  | no limit |
| dump_follower |  | nominal | dc_gain_db | 30.012 |  |  | no limit |
| dump_follower |  | nominal | crossover_hz | 1.3207e+08 |  |  | no limit |
| dump_follower |  | nominal | crossover_phase | -109.28 |  |  | no limit |
| dump_follower |  | nominal | phase_margin_deg | 70.723 | dump_follower_stability | at least 60 deg | met |
| disabled |  | nominal | supply_a | 2.2776e-05 |  |  | no limit |
| disabled |  | nominal | out_max_v | 2.7473e-07 | disabled_out | at most 0.12 V | met |
| disabled |  | nominal | reset_max_v | 3.3042e-05 | disabled_reset | at most 0.12 V | met |
| disabled |  | nominal | vcm_v | 0.14449 |  |  | no limit |
| disabled |  | nominal | input_cm_v | 0.17167 |  |  | no limit |
| disabled |  | nominal | supply_ua | 22.776 | disabled_supply | at most 25 uA | met |
| disabled |  | nominal | input_cm_error_mv | 27.18 |  |  | no limit |

## ff_hot_low

| bench | tune start | run | figure | value | row | limit | status |
|---|---|---|---|---|---|---|---|
| receiver | 0 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 0 | nominal | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 0 | nominal | drift_ui | 0.0017075 | lock_drift | at most 0.1 UI | met |
| receiver | 0 | nominal | lock_time_ns | 20.65 | lock_time | at most 30 ns | met |
| receiver | 0 | nominal | lock_time_ns | 20.65 | lock_time_samples | at most 30 ns | met |
| receiver | 0 | nominal | duty_pct | 50.139 | duty_cycle | 47 to 53 % | met |
| receiver | 0 | nominal | duty_settle_cycle | 37 | duty_settle | at most 40 cycles | met |
| receiver | 0 | nominal | power_uw | 1177.6 |  |  | no limit |
| receiver | 0 | nominal | tune_overshoot_pct | 2.6463 | tune_overshoot | at most 20 % | met |
| receiver | 0 | nominal | cm_error_mv | -1.5279 | input_common_mode | -10 to 10 mV | met |
| receiver | 0 | nominal | vcm_v | 0.59457 |  |  | no limit |
| receiver | 0 | nominal | loop_delay_ps | 276.03 |  |  | no limit |
| receiver | 0 | nominal | tail1_min_v | 0.29574 | tail1_headroom | at least 0.16 V | met |
| receiver | 0 | nominal | sink_min_v | 0.49193 |  |  | no limit |
| receiver | 0 | nominal | source_vsd_min_v | 0.36957 | source_headroom | at least 0.25 V | met |
| receiver | 0 | nominal | tune_final_v | 0.50663 |  |  | no limit |
| receiver | 0 | nominal | dump_error_max_mv | 24.327 |  |  | no limit |
| receiver | 0 | nominal | dump_follow_max_mv | 281.67 | dump_follow | at most 100 mV | missed |
| receiver | 0 | nominal | bias_settle_ns | 0.17156 | bias_start | at most 2 ns | met |
| receiver | 0 | nominal | phase_ui | 0.50012 |  |  | no limit |
| receiver | 1 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 1 | nominal | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 1 | nominal | drift_ui | 0.0037888 | lock_drift | at most 0.1 UI | met |
| receiver | 1 | nominal | lock_time_ns | 17.766 | lock_time | at most 30 ns | met |
| receiver | 1 | nominal | lock_time_ns | 17.766 | lock_time_samples | at most 30 ns | met |
| receiver | 1 | nominal | duty_pct | 50.594 | duty_from_vdd | 47 to 53 % | met |
| receiver | 1 | nominal | duty_settle_cycle | 38 | duty_settle | at most 40 cycles | met |
| receiver | 1 | nominal | power_uw | 1170.2 |  |  | no limit |
| receiver | 1 | nominal | tune_overshoot_pct | 4.4023 | tune_overshoot | at most 20 % | met |
| receiver | 1 | nominal | cm_error_mv | 9.8217 | input_common_mode | -10 to 10 mV | met |
| receiver | 1 | nominal | vcm_v | 0.59467 |  |  | no limit |
| receiver | 1 | nominal | loop_delay_ps | 279.14 |  |  | no limit |
| receiver | 1 | nominal | tail1_min_v | 0.30114 | tail1_headroom | at least 0.16 V | met |
| receiver | 1 | nominal | sink_min_v | 0.49352 |  |  | no limit |
| receiver | 1 | nominal | source_vsd_min_v | 0.33978 | source_headroom | at least 0.25 V | met |
| receiver | 1 | nominal | tune_final_v | 0.50278 |  |  | no limit |
| receiver | 1 | nominal | dump_error_max_mv | 24.162 |  |  | no limit |
| receiver | 1 | nominal | dump_follow_max_mv | 59.004 | dump_follow | at most 100 mV | met |
| receiver | 1 | nominal | bias_settle_ns | 0.17471 | bias_start | at most 2 ns | met |
| receiver | 1 | nominal | phase_ui | 0.50082 |  |  | no limit |
| jitter |  | nominal | below_s | 3.031e-08 |  |  | no limit |
| jitter |  | nominal | above_s | 3.0398e-08 |  |  | no limit |
| jitter |  | nominal | slope_v_per_ns | 1.14 |  |  | no limit |
| jitter |  | nominal | falling_s | 3.0875e-08 |  |  | no limit |
| jitter |  | nominal | opening_s | 3.1143e-08 |  |  | no limit |
| jitter |  | nominal | rising_s | 3.0353e-08 |  |  | no limit |
| jitter |  | nominal | loop_delay_ps | 267.85 |  |  | no limit |
| jitter |  | nominal | light_ps | 137.85 |  |  | no limit |
| jitter |  | nominal | offset_mv | -0.15007 |  |  | no limit |
| jitter |  | nominal | lock_offset_mv | -1.8108 |  |  | no limit |
| jitter |  | nominal | lock_tune_v | 0.51892 |  |  | no limit |
| jitter |  | nominal | noise_uv | 2362.2 |  |  | no limit |
| jitter |  | nominal | jitter_open_ps | 2.0721 |  |  | no limit |
| jitter |  | nominal | shot_density_ratio | 1 |  |  | no limit |
| jitter |  | nominal | jitter_shot_ps | 0.71272 |  |  | no limit |
| jitter |  | nominal | jitter_reset_ps | 0.56935 |  |  | no limit |
| jitter |  | nominal | jitter_tune_ps | 0.18818 |  |  | no limit |
| jitter |  | nominal | jitter_ps | 2.2718 | jitter | at most 3 ps | met |
| cm_servo |  | nominal | tune_v | 0.51892 |  |  | no limit |
| cm_servo |  | nominal | cm_error_mv | -0.39154 |  |  | no limit |
| cm_servo |  | nominal | dc_gain_db | 49.86 |  |  | no limit |
| cm_servo |  | nominal | crossover_hz | 9.2345e+06 |  |  | no limit |
| cm_servo |  | nominal | crossover_phase | -116.51 |  |  | no limit |
| cm_servo |  | nominal | phase_margin_deg | 63.486 | cm_servo_stability | at least 60 deg | met |
| dump_follower |  | nominal | tune_v | 0.51892 |  |  | no limit |
| dump_follower |  | nominal | dump_error_mv | 21.722 |  |  | no limit |
| dump_follower |  | nominal | dc_gain_db | 30.733 |  |  | no limit |
| dump_follower |  | nominal | crossover_hz | 1.6934e+08 |  |  | no limit |
| dump_follower |  | nominal | crossover_phase | -114.33 |  |  | no limit |
| dump_follower |  | nominal | phase_margin_deg | 65.672 | dump_follower_stability | at least 60 deg | met |
| disabled |  | nominal | supply_a | 2.4178e-05 |  |  | no limit |
| disabled |  | nominal | out_max_v | 1.7294e-06 | disabled_out | at most 0.12 V | met |
| disabled |  | nominal | reset_max_v | 3.7571e-05 | disabled_reset | at most 0.12 V | met |
| disabled |  | nominal | vcm_v | 0.22772 |  |  | no limit |
| disabled |  | nominal | input_cm_v | 0.24094 |  |  | no limit |
| disabled |  | nominal | supply_ua | 24.178 | disabled_supply | at most 25 uA | met |
| disabled |  | nominal | input_cm_error_mv | 13.223 |  |  | no limit |

## ff_cold_high

| bench | tune start | run | figure | value | row | limit | status |
|---|---|---|---|---|---|---|---|
| receiver | 0 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 0 | nominal | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 0 | nominal | drift_ui | 0.00056834 | lock_drift | at most 0.1 UI | met |
| receiver | 0 | nominal | lock_time_ns | 16.585 | lock_time | at most 30 ns | met |
| receiver | 0 | nominal | lock_time_ns | 16.585 | lock_time_samples | at most 30 ns | met |
| receiver | 0 | nominal | duty_pct | 48.886 | duty_cycle | 47 to 53 % | met |
| receiver | 0 | nominal | duty_settle_cycle | 26 | duty_settle | at most 40 cycles | met |
| receiver | 0 | nominal | power_uw | 1661.7 |  |  | no limit |
| receiver | 0 | nominal | tune_overshoot_pct | 3.3374 | tune_overshoot | at most 20 % | met |
| receiver | 0 | nominal | cm_error_mv | -2.6527 | input_common_mode | -10 to 10 mV | met |
| receiver | 0 | nominal | vcm_v | 0.72708 |  |  | no limit |
| receiver | 0 | nominal | loop_delay_ps | 222.19 |  |  | no limit |
| receiver | 0 | nominal | tail1_min_v | 0.44323 | tail1_headroom | at least 0.16 V | met |
| receiver | 0 | nominal | sink_min_v | 0.63153 |  |  | no limit |
| receiver | 0 | nominal | source_vsd_min_v | 0.48132 | source_headroom | at least 0.25 V | met |
| receiver | 0 | nominal | tune_final_v | 0.50582 |  |  | no limit |
| receiver | 0 | nominal | dump_error_max_mv | 32.328 |  |  | no limit |
| receiver | 0 | nominal | dump_follow_max_mv | 368.64 | dump_follow | at most 100 mV | missed |
| receiver | 0 | nominal | bias_settle_ns | 0.2053 | bias_start | at most 2 ns | met |
| receiver | 0 | nominal | phase_ui | 0.40432 |  |  | no limit |
| receiver | 1 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 1 | nominal | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 1 | nominal | drift_ui | 0.0027756 | lock_drift | at most 0.1 UI | met |
| receiver | 1 | nominal | lock_time_ns | 17.662 | lock_time | at most 30 ns | met |
| receiver | 1 | nominal | lock_time_ns | 17.662 | lock_time_samples | at most 30 ns | met |
| receiver | 1 | nominal | duty_pct | 48.839 | duty_from_vdd | 47 to 53 % | met |
| receiver | 1 | nominal | duty_settle_cycle | 44 | duty_settle | at most 40 cycles | missed |
| receiver | 1 | nominal | power_uw | 1657.8 |  |  | no limit |
| receiver | 1 | nominal | tune_overshoot_pct | 5.4386 | tune_overshoot | at most 20 % | met |
| receiver | 1 | nominal | cm_error_mv | -6.395 | input_common_mode | -10 to 10 mV | met |
| receiver | 1 | nominal | vcm_v | 0.72703 |  |  | no limit |
| receiver | 1 | nominal | loop_delay_ps | 200.71 |  |  | no limit |
| receiver | 1 | nominal | tail1_min_v | 0.44973 | tail1_headroom | at least 0.16 V | met |
| receiver | 1 | nominal | sink_min_v | 0.60239 |  |  | no limit |
| receiver | 1 | nominal | source_vsd_min_v | 0.47156 | source_headroom | at least 0.25 V | met |
| receiver | 1 | nominal | tune_final_v | 0.51219 |  |  | no limit |
| receiver | 1 | nominal | dump_error_max_mv | 32.557 |  |  | no limit |
| receiver | 1 | nominal | dump_follow_max_mv | 82.146 | dump_follow | at most 100 mV | met |
| receiver | 1 | nominal | bias_settle_ns | 0.21197 | bias_start | at most 2 ns | met |
| receiver | 1 | nominal | phase_ui | 0.40214 |  |  | no limit |
| jitter |  | nominal | below_s | 3.031e-08 |  |  | no limit |
| jitter |  | nominal | above_s | 3.04e-08 |  |  | no limit |
| jitter |  | nominal | slope_v_per_ns | 1.1106 |  |  | no limit |
| jitter |  | nominal | falling_s | 3.0791e-08 |  |  | no limit |
| jitter |  | nominal | opening_s | 3.1033e-08 |  |  | no limit |
| jitter |  | nominal | rising_s | 3.0354e-08 |  |  | no limit |
| jitter |  | nominal | loop_delay_ps | 241.76 |  |  | no limit |
| jitter |  | nominal | light_ps | 139.08 |  |  | no limit |
| jitter |  | nominal | offset_mv | -0.11535 |  |  | no limit |
| jitter |  | nominal | lock_offset_mv | -1.9152 |  |  | no limit |
| jitter |  | nominal | lock_tune_v | 0.50848 |  |  | no limit |
| jitter |  | nominal | noise_uv | 1957.4 |  |  | no limit |
| jitter |  | nominal | jitter_open_ps | 1.7624 |  |  | no limit |
| jitter |  | nominal | shot_density_ratio | 1 |  |  | no limit |
| jitter |  | nominal | jitter_shot_ps | 0.71633 |  |  | no limit |
| jitter |  | nominal | jitter_reset_ps | 0.54464 |  |  | no limit |
| jitter |  | nominal | jitter_tune_ps | 0.25004 |  |  | no limit |
| jitter |  | nominal | jitter_ps | 1.9946 | jitter | at most 3 ps | met |
| cm_servo |  | nominal | tune_v | 0.50848 |  |  | no limit |
| cm_servo |  | nominal | cm_error_mv | 0.10004 |  |  | no limit |
| cm_servo |  | nominal | dc_gain_db | 56.685 |  |  | no limit |
| cm_servo |  | nominal | crossover_hz | 1.7468e+07 |  |  | no limit |
| cm_servo |  | nominal | crossover_phase | -117.97 |  |  | no limit |
| cm_servo |  | nominal | phase_margin_deg | 62.027 | cm_servo_stability | at least 60 deg | met |
| dump_follower |  | nominal | tune_v | 0.50848 |  |  | no limit |
| dump_follower |  | nominal | dump_error_mv | 25.643 |  |  | no limit |
| dump_follower |  | nominal | dc_gain_db | 33.813 |  |  | no limit |
| dump_follower |  | nominal | crossover_hz | 2.266e+08 |  |  | no limit |
| dump_follower |  | nominal | crossover_phase | -117.99 |  |  | no limit |
| dump_follower |  | nominal | phase_margin_deg | 62.013 | dump_follower_stability | at least 60 deg | met |
| disabled |  | nominal | supply_a | 2.4468e-05 |  |  | no limit |
| disabled |  | nominal | out_max_v | 5.5784e-07 | disabled_out | at most 0.12 V | met |
| disabled |  | nominal | reset_max_v | 2.3565e-05 | disabled_reset | at most 0.12 V | met |
| disabled |  | nominal | vcm_v | 0.26885 |  |  | no limit |
| disabled |  | nominal | input_cm_v | 0.29356 |  |  | no limit |
| disabled |  | nominal | supply_ua | 24.468 | disabled_supply | at most 25 uA | met |
| disabled |  | nominal | input_cm_error_mv | 24.704 |  |  | no limit |
| receiver | 0 | 10 samples | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 0 | 10 samples | drift_ui | 0.00035672 to 0.0011915 (sigma 0.00025) |  |  | no limit |
| receiver | 0 | 10 samples | lock_time_ns | 15.548 to 17.599 (sigma 0.678) | lock_time_samples | at most 30 ns | met |
| receiver | 0 | 10 samples | duty_pct | 48.302 to 49.721 (sigma 0.382) | duty_cycle | 47 to 53 % | met |
| receiver | 0 | 10 samples | duty_settle_cycle | 26 to 36 (sigma 3.1) | duty_settle | at most 40 cycles | met |
| receiver | 0 | 10 samples | power_uw | 1560 to 1725.5 (sigma 49.9) |  |  | no limit |
| receiver | 0 | 10 samples | tune_overshoot_pct | 3.0729 to 5.227 (sigma 0.61) |  |  | no limit |
| receiver | 0 | 10 samples | cm_error_mv | -13.57 to 7.4099 (sigma 6.19) |  |  | no limit |
| receiver | 0 | 10 samples | vcm_v | 0.72453 to 0.72966 (sigma 0.00144) |  |  | no limit |
| receiver | 0 | 10 samples | loop_delay_ps | 213.74 to 257.57 (sigma 14) |  |  | no limit |
| receiver | 0 | 10 samples | tail1_min_v | 0.4258 to 0.46587 (sigma 0.0134) | tail1_headroom | at least 0.16 V | met |
| receiver | 0 | 10 samples | sink_min_v | 0.61394 to 0.64976 (sigma 0.0123) |  |  | no limit |
| receiver | 0 | 10 samples | source_vsd_min_v | 0.45946 to 0.50623 (sigma 0.0136) | source_headroom | at least 0.25 V | met |
| receiver | 0 | 10 samples | tune_final_v | 0.49892 to 0.51675 (sigma 0.00669) |  |  | no limit |
| receiver | 0 | 10 samples | dump_error_max_mv | 30.733 to 48.601 (sigma 6.49) |  |  | no limit |
| receiver | 0 | 10 samples | dump_follow_max_mv | 358.87 to 378.67 (sigma 6.29) | dump_follow | at most 100 mV | missed |
| receiver | 0 | 10 samples | bias_settle_ns | 0.19136 to 0.21935 (sigma 0.00822) |  |  | no limit |
| receiver | 0 | 10 samples | phase_ui | 0.38281 to 0.42879 (sigma 0.0129) |  |  | no limit |

## ss_bcs

| bench | tune start | run | figure | value | row | limit | status |
|---|---|---|---|---|---|---|---|
| receiver | 0 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 0 | nominal | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 0 | nominal | drift_ui | 0.0013001 | lock_drift | at most 0.1 UI | met |
| receiver | 0 | nominal | lock_time_ns | 18.901 | lock_time | at most 30 ns | met |
| receiver | 0 | nominal | lock_time_ns | 18.901 | lock_time_samples | at most 30 ns | met |
| receiver | 0 | nominal | duty_pct | 50.241 | duty_cycle | 47 to 53 % | met |
| receiver | 0 | nominal | duty_settle_cycle | 34 | duty_settle | at most 40 cycles | met |
| receiver | 0 | nominal | power_uw | 1080.8 |  |  | no limit |
| receiver | 0 | nominal | tune_overshoot_pct | 7.2294 | tune_overshoot | at most 20 % | met |
| receiver | 0 | nominal | cm_error_mv | -2.6243 | input_common_mode | -10 to 10 mV | met |
| receiver | 0 | nominal | vcm_v | 0.59352 |  |  | no limit |
| receiver | 0 | nominal | loop_delay_ps | 392.99 |  |  | no limit |
| receiver | 0 | nominal | tail1_min_v | 0.14895 | tail1_headroom | at least 0.16 V | missed |
| receiver | 0 | nominal | sink_min_v | 0.50411 |  |  | no limit |
| receiver | 0 | nominal | source_vsd_min_v | 0.41283 | source_headroom | at least 0.25 V | met |
| receiver | 0 | nominal | tune_final_v | 0.59481 |  |  | no limit |
| receiver | 0 | nominal | dump_error_max_mv | 30.35 |  |  | no limit |
| receiver | 0 | nominal | dump_follow_max_mv | 503.3 | dump_follow | at most 100 mV | missed |
| receiver | 0 | nominal | bias_settle_ns | 0.20622 | bias_start | at most 2 ns | met |
| receiver | 0 | nominal | phase_ui | 0.68038 |  |  | no limit |
| receiver | 1 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 1 | nominal | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 1 | nominal | drift_ui | 0.0074319 | lock_drift | at most 0.1 UI | met |
| receiver | 1 | nominal | lock_time_ns | 13.774 | lock_time | at most 30 ns | met |
| receiver | 1 | nominal | lock_time_ns | 13.774 | lock_time_samples | at most 30 ns | met |
| receiver | 1 | nominal | duty_pct | 50.169 | duty_from_vdd | 47 to 53 % | met |
| receiver | 1 | nominal | duty_settle_cycle | 32 | duty_settle | at most 40 cycles | met |
| receiver | 1 | nominal | power_uw | 1077.1 |  |  | no limit |
| receiver | 1 | nominal | tune_overshoot_pct | 18.752 | tune_overshoot | at most 20 % | met |
| receiver | 1 | nominal | cm_error_mv | -5.069 | input_common_mode | -10 to 10 mV | met |
| receiver | 1 | nominal | vcm_v | 0.5935 |  |  | no limit |
| receiver | 1 | nominal | loop_delay_ps | 390.3 |  |  | no limit |
| receiver | 1 | nominal | tail1_min_v | 0.14874 | tail1_headroom | at least 0.16 V | missed |
| receiver | 1 | nominal | sink_min_v | 0.49259 |  |  | no limit |
| receiver | 1 | nominal | source_vsd_min_v | 0.41104 | source_headroom | at least 0.25 V | met |
| receiver | 1 | nominal | tune_final_v | 0.5958 |  |  | no limit |
| receiver | 1 | nominal | dump_error_max_mv | 30.321 |  |  | no limit |
| receiver | 1 | nominal | dump_follow_max_mv | 109.67 | dump_follow | at most 100 mV | missed |
| receiver | 1 | nominal | bias_settle_ns | 0.20403 | bias_start | at most 2 ns | met |
| receiver | 1 | nominal | phase_ui | 0.68162 |  |  | no limit |
| jitter |  | nominal | below_s | 3.0348e-08 |  |  | no limit |
| jitter |  | nominal | above_s | 3.0421e-08 |  |  | no limit |
| jitter |  | nominal | slope_v_per_ns | 1.3827 |  |  | no limit |
| jitter |  | nominal | falling_s | 3.0993e-08 |  |  | no limit |
| jitter |  | nominal | opening_s | 3.1298e-08 |  |  | no limit |
| jitter |  | nominal | rising_s | 3.0384e-08 |  |  | no limit |
| jitter |  | nominal | loop_delay_ps | 305.15 |  |  | no limit |
| jitter |  | nominal | light_ps | 168.98 |  |  | no limit |
| jitter |  | nominal | offset_mv | -0.16597 |  |  | no limit |
| jitter |  | nominal | lock_offset_mv | -0.72024 |  |  | no limit |
| jitter |  | nominal | lock_tune_v | 0.62798 |  |  | no limit |
| jitter |  | nominal | noise_uv | 3365.1 |  |  | no limit |
| jitter |  | nominal | jitter_open_ps | 2.4337 |  |  | no limit |
| jitter |  | nominal | shot_density_ratio | 1 |  |  | no limit |
| jitter |  | nominal | jitter_shot_ps | 0.7996 |  |  | no limit |
| jitter |  | nominal | jitter_reset_ps | 0.57414 |  |  | no limit |
| jitter |  | nominal | jitter_tune_ps | 2.6578 |  |  | no limit |
| jitter |  | nominal | jitter_ps | 3.7357 | jitter | at most 3 ps | missed |
| cm_servo |  | nominal | tune_v | 0.62798 |  |  | no limit |
| cm_servo |  | nominal | cm_error_mv | -0.60993 |  |  | no limit |
| cm_servo |  | nominal | dc_gain_db | 54.881 |  |  | no limit |
| cm_servo |  | nominal | crossover_hz | 1.3139e+07 |  |  | no limit |
| cm_servo |  | nominal | crossover_phase | -116.41 |  |  | no limit |
| cm_servo |  | nominal | phase_margin_deg | 63.594 | cm_servo_stability | at least 60 deg | met |
| dump_follower |  | nominal | tune_v | 0.62798 |  |  | no limit |
| dump_follower |  | nominal | dump_error_mv | 5.675 |  |  | no limit |
| dump_follower |  | nominal | dc_gain_db | 32.153 |  |  | no limit |
| dump_follower |  | nominal | crossover_hz | 1.9315e+08 |  |  | no limit |
| dump_follower |  | nominal | crossover_phase | -116.44 |  |  | no limit |
| dump_follower |  | nominal | phase_margin_deg | 63.564 | dump_follower_stability | at least 60 deg | met |
| disabled |  | nominal | supply_a | 2.3248e-05 |  |  | no limit |
| disabled |  | nominal | out_max_v | 2.5589e-07 | disabled_out | at most 0.12 V | met |
| disabled |  | nominal | reset_max_v | 3.1756e-05 | disabled_reset | at most 0.12 V | met |
| disabled |  | nominal | vcm_v | 0.22205 |  |  | no limit |
| disabled |  | nominal | input_cm_v | 0.24505 |  |  | no limit |
| disabled |  | nominal | supply_ua | 23.248 | disabled_supply | at most 25 uA | met |
| disabled |  | nominal | input_cm_error_mv | 23.004 |  |  | no limit |

## ff_wcs

| bench | tune start | run | figure | value | row | limit | status |
|---|---|---|---|---|---|---|---|
| receiver | 0 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 0 | nominal | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 0 | nominal | drift_ui | 0.001259 | lock_drift | at most 0.1 UI | met |
| receiver | 0 | nominal | lock_time_ns | 20.526 | lock_time | at most 30 ns | met |
| receiver | 0 | nominal | lock_time_ns | 20.526 | lock_time_samples | at most 30 ns | met |
| receiver | 0 | nominal | duty_pct | 48.982 | duty_cycle | 47 to 53 % | met |
| receiver | 0 | nominal | duty_settle_cycle | 42 | duty_settle | at most 40 cycles | missed |
| receiver | 0 | nominal | power_uw | 1661.7 |  |  | no limit |
| receiver | 0 | nominal | tune_overshoot_pct | 2.4567 | tune_overshoot | at most 20 % | met |
| receiver | 0 | nominal | cm_error_mv | -1.9464 | input_common_mode | -10 to 10 mV | met |
| receiver | 0 | nominal | vcm_v | 0.72692 |  |  | no limit |
| receiver | 0 | nominal | loop_delay_ps | 230.87 |  |  | no limit |
| receiver | 0 | nominal | tail1_min_v | 0.52088 | tail1_headroom | at least 0.16 V | met |
| receiver | 0 | nominal | sink_min_v | 0.63323 |  |  | no limit |
| receiver | 0 | nominal | source_vsd_min_v | 0.48489 | source_headroom | at least 0.25 V | met |
| receiver | 0 | nominal | tune_final_v | 0.51408 |  |  | no limit |
| receiver | 0 | nominal | dump_error_max_mv | 22.308 |  |  | no limit |
| receiver | 0 | nominal | dump_follow_max_mv | 270.8 | dump_follow | at most 100 mV | missed |
| receiver | 0 | nominal | bias_settle_ns | 0.13305 | bias_start | at most 2 ns | met |
| receiver | 0 | nominal | phase_ui | 0.41294 |  |  | no limit |
| receiver | 1 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 1 | nominal | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 1 | nominal | drift_ui | 0.017145 | lock_drift | at most 0.1 UI | met |
| receiver | 1 | nominal | lock_time_ns | 26.672 | lock_time | at most 30 ns | met |
| receiver | 1 | nominal | lock_time_ns | 26.672 | lock_time_samples | at most 30 ns | met |
| receiver | 1 | nominal | duty_pct | 49.208 | duty_from_vdd | 47 to 53 % | met |
| receiver | 1 | nominal | duty_settle_cycle | 49 | duty_settle | at most 40 cycles | missed |
| receiver | 1 | nominal | power_uw | 1651.4 |  |  | no limit |
| receiver | 1 | nominal | tune_overshoot_pct | 2.5168 | tune_overshoot | at most 20 % | met |
| receiver | 1 | nominal | cm_error_mv | 39.204 | input_common_mode | -10 to 10 mV | missed |
| receiver | 1 | nominal | vcm_v | 0.72726 |  |  | no limit |
| receiver | 1 | nominal | loop_delay_ps | 189.51 |  |  | no limit |
| receiver | 1 | nominal | tail1_min_v | 0.52981 | tail1_headroom | at least 0.16 V | met |
| receiver | 1 | nominal | sink_min_v | 0.61468 |  |  | no limit |
| receiver | 1 | nominal | source_vsd_min_v | 0.34187 | source_headroom | at least 0.25 V | met |
| receiver | 1 | nominal | tune_final_v | 0.51431 |  |  | no limit |
| receiver | 1 | nominal | dump_error_max_mv | 25.717 |  |  | no limit |
| receiver | 1 | nominal | dump_follow_max_mv | 69.811 | dump_follow | at most 100 mV | met |
| receiver | 1 | nominal | bias_settle_ns | 0.12787 | bias_start | at most 2 ns | met |
| receiver | 1 | nominal | phase_ui | 0.40973 |  |  | no limit |
| jitter |  | nominal | below_s | 3.033e-08 |  |  | no limit |
| jitter |  | nominal | above_s | 3.0425e-08 |  |  | no limit |
| jitter |  | nominal | slope_v_per_ns | 1.055 |  |  | no limit |
| jitter |  | nominal | falling_s | 3.0783e-08 |  |  | no limit |
| jitter |  | nominal | opening_s | 3.105e-08 |  |  | no limit |
| jitter |  | nominal | rising_s | 3.0377e-08 |  |  | no limit |
| jitter |  | nominal | loop_delay_ps | 266.29 |  |  | no limit |
| jitter |  | nominal | light_ps | 161.51 |  |  | no limit |
| jitter |  | nominal | offset_mv | -0.08479 |  |  | no limit |
| jitter |  | nominal | lock_offset_mv | -1.7895 |  |  | no limit |
| jitter |  | nominal | lock_tune_v | 0.52105 |  |  | no limit |
| jitter |  | nominal | noise_uv | 2098.1 |  |  | no limit |
| jitter |  | nominal | jitter_open_ps | 1.9888 |  |  | no limit |
| jitter |  | nominal | shot_density_ratio | 1 |  |  | no limit |
| jitter |  | nominal | jitter_shot_ps | 0.77993 |  |  | no limit |
| jitter |  | nominal | jitter_reset_ps | 0.58437 |  |  | no limit |
| jitter |  | nominal | jitter_tune_ps | 0.16571 |  |  | no limit |
| jitter |  | nominal | jitter_ps | 2.2209 | jitter | at most 3 ps | met |
| cm_servo |  | nominal | tune_v | 0.52105 |  |  | no limit |
| cm_servo |  | nominal | cm_error_mv | 0.18372 |  |  | no limit |
| cm_servo |  | nominal | dc_gain_db | 52.665 |  |  | no limit |
| cm_servo |  | nominal | crossover_hz | 9.3316e+06 |  |  | no limit |
| cm_servo |  | nominal | crossover_phase | -112.19 |  |  | no limit |
| cm_servo |  | nominal | phase_margin_deg | 67.808 | cm_servo_stability | at least 60 deg | met |
| dump_follower |  | nominal | tune_v | 0.52105 |  |  | no limit |
| dump_follower |  | nominal | dump_error_mv | 28.816 |  |  | no limit |
| dump_follower |  | nominal | dc_gain_db | 32.975 |  |  | no limit |
| dump_follower |  | nominal | crossover_hz | 1.5601e+08 |  |  | no limit |
| dump_follower |  | nominal | crossover_phase | -112.08 |  |  | no limit |
| dump_follower |  | nominal | phase_margin_deg | 67.916 | dump_follower_stability | at least 60 deg | met |
| disabled |  | nominal | supply_a | 2.3901e-05 |  |  | no limit |
| disabled |  | nominal | out_max_v | 1.5162e-06 | disabled_out | at most 0.12 V | met |
| disabled |  | nominal | reset_max_v | 3.0975e-05 | disabled_reset | at most 0.12 V | met |
| disabled |  | nominal | vcm_v | 0.17924 |  |  | no limit |
| disabled |  | nominal | input_cm_v | 0.21065 |  |  | no limit |
| disabled |  | nominal | supply_ua | 23.901 | disabled_supply | at most 25 uA | met |
| disabled |  | nominal | input_cm_error_mv | 31.406 |  |  | no limit |
| receiver | 0 | 10 samples | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 0 | 10 samples | drift_ui | 0.0008134 to 0.0026566 (sigma 0.000596) |  |  | no limit |
| receiver | 0 | 10 samples | lock_time_ns | 19.553 to 22.577 (sigma 0.856) | lock_time_samples | at most 30 ns | met |
| receiver | 0 | 10 samples | duty_pct | 48.447 to 49.699 (sigma 0.377) | duty_cycle | 47 to 53 % | met |
| receiver | 0 | 10 samples | duty_settle_cycle | 40 to 45 (sigma 1.69) | duty_settle | at most 40 cycles | missed |
| receiver | 0 | 10 samples | power_uw | 1582.6 to 1713.8 (sigma 38.9) |  |  | no limit |
| receiver | 0 | 10 samples | tune_overshoot_pct | 2.232 to 2.7679 (sigma 0.157) |  |  | no limit |
| receiver | 0 | 10 samples | cm_error_mv | -13.819 to 6.6559 (sigma 7.56) |  |  | no limit |
| receiver | 0 | 10 samples | vcm_v | 0.72442 to 0.72953 (sigma 0.00144) |  |  | no limit |
| receiver | 0 | 10 samples | loop_delay_ps | 216.78 to 269.86 (sigma 17.4) |  |  | no limit |
| receiver | 0 | 10 samples | tail1_min_v | 0.50326 to 0.53895 (sigma 0.0128) | tail1_headroom | at least 0.16 V | met |
| receiver | 0 | 10 samples | sink_min_v | 0.61864 to 0.65031 (sigma 0.012) |  |  | no limit |
| receiver | 0 | 10 samples | source_vsd_min_v | 0.46753 to 0.51318 (sigma 0.0151) | source_headroom | at least 0.25 V | met |
| receiver | 0 | 10 samples | tune_final_v | 0.50733 to 0.52442 (sigma 0.00638) |  |  | no limit |
| receiver | 0 | 10 samples | dump_error_max_mv | 21.658 to 38.836 (sigma 6.1) |  |  | no limit |
| receiver | 0 | 10 samples | dump_follow_max_mv | 260.63 to 282.52 (sigma 6.51) | dump_follow | at most 100 mV | missed |
| receiver | 0 | 10 samples | bias_settle_ns | 0.1256 to 0.15372 (sigma 0.00869) |  |  | no limit |
| receiver | 0 | 10 samples | phase_ui | 0.39507 to 0.43078 (sigma 0.0102) |  |  | no limit |

## Runs

| log | exit status | time |
|---|---|---|
| receiver.ss_hot_low.log | 0 | 60 s |
| jitter.ss_hot_low.log | 0 | 113 s |
| cm_servo.ss_hot_low.log | 0 | 2 s |
| dump_follower.ss_hot_low.log | 0 | 2 s |
| disabled.ss_hot_low.log | 0 | 29 s |
| receiver.ff_hot_low.log | 0 | 61 s |
| jitter.ff_hot_low.log | 0 | 108 s |
| cm_servo.ff_hot_low.log | 0 | 1 s |
| dump_follower.ff_hot_low.log | 0 | 2 s |
| disabled.ff_hot_low.log | 0 | 28 s |
| receiver.ff_cold_high.log | 1 | 61 s |
| jitter.ff_cold_high.log | 0 | 122 s |
| cm_servo.ff_cold_high.log | 0 | 2 s |
| dump_follower.ff_cold_high.log | 0 | 2 s |
| disabled.ff_cold_high.log | 0 | 29 s |
| receiver.ss_bcs.log | 0 | 60 s |
| jitter.ss_bcs.log | 1 | 119 s |
| cm_servo.ss_bcs.log | 0 | 3 s |
| dump_follower.ss_bcs.log | 0 | 2 s |
| disabled.ss_bcs.log | 0 | 29 s |
| receiver.ff_wcs.log | 1 | 61 s |
| jitter.ff_wcs.log | 0 | 114 s |
| cm_servo.ff_wcs.log | 0 | 1 s |
| dump_follower.ff_wcs.log | 0 | 2 s |
| disabled.ff_wcs.log | 0 | 28 s |
| receiver.ff_cold_high.samples.log | 1 | 336 s |
| receiver.ff_wcs.samples.log | 1 | 328 s |

