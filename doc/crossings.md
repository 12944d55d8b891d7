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
| ss_hot_low | met | met | met | met | met |  |
| ff_hot_low | met | met | met | met | met |  |
| ff_cold_high | met | met | met | met | met | met |
| ss_bcs | missed 3 | met | met | met | met |  |
| ff_wcs | met | met | met | met | met | met |

## Duty cycle selection

| crossing | nominal duty (%) | from 50 % (pp) | samples |
|---|---|---|---|
| ss_hot_low | 50.421 | 0.421 |  |
| ff_hot_low | 49.996 | 0.004 |  |
| ff_cold_high | 48.926 | 1.07 | run |
| ss_bcs | 50.213 | 0.213 |  |
| ff_wcs | 48.754 | 1.25 | run |

## ss_hot_low

| bench | tune start | run | figure | value | row | limit | status |
|---|---|---|---|---|---|---|---|
| receiver | 0 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 0 | nominal | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 0 | nominal | drift_ui | 0.0016197 | lock_drift | at most 0.1 UI | met |
| receiver | 0 | nominal | lock_time_ns | 20.827 | lock_time | at most 30 ns | met |
| receiver | 0 | nominal | lock_time_ns | 20.827 | lock_time_samples | at most 30 ns | met |
| receiver | 0 | nominal | duty_pct | 50.421 | duty_cycle | 47 to 53 % | met |
| receiver | 0 | nominal | duty_settle_cycle | 33 | duty_settle | at most 40 cycles | met |
| receiver | 0 | nominal | power_uw | 1094.7 |  |  | no limit |
| receiver | 0 | nominal | tune_overshoot_pct | 4.0683 | tune_overshoot | at most 20 % | met |
| receiver | 0 | nominal | cm_error_mv | 2.1665 | input_common_mode | -10 to 10 mV | met |
| receiver | 0 | nominal | vcm_v | 0.5933 |  |  | no limit |
| receiver | 0 | nominal | loop_delay_ps | 367.02 |  |  | no limit |
| receiver | 0 | nominal | tail1_min_v | 0.22431 | tail1_headroom | at least 0.16 V | met |
| receiver | 0 | nominal | sink_min_v | 0.49797 |  |  | no limit |
| receiver | 0 | nominal | source_vsd_min_v | 0.39811 | source_headroom | at least 0.25 V | met |
| receiver | 0 | nominal | tune_final_v | 0.60741 |  |  | no limit |
| receiver | 0 | nominal | dump_error_max_mv | 37.08 |  |  | no limit |
| receiver | 0 | nominal | dump_follow_max_mv | 65.593 | dump_follow | at most 100 mV | met |
| receiver | 0 | nominal | bias_settle_ns | 0.1778 | bias_start | at most 2 ns | met |
| receiver | 0 | nominal | phase_ui | 0.65326 |  |  | no limit |
| receiver | 1 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 1 | nominal | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 1 | nominal | drift_ui | 0.0039027 | lock_drift | at most 0.1 UI | met |
| receiver | 1 | nominal | lock_time_ns | 10.908 | lock_time | at most 30 ns | met |
| receiver | 1 | nominal | lock_time_ns | 10.908 | lock_time_samples | at most 30 ns | met |
| receiver | 1 | nominal | duty_pct | 50.397 | duty_from_vdd | 47 to 53 % | met |
| receiver | 1 | nominal | duty_settle_cycle | 27 | duty_settle | at most 40 cycles | met |
| receiver | 1 | nominal | power_uw | 1091.6 |  |  | no limit |
| receiver | 1 | nominal | tune_overshoot_pct | 10.034 | tune_overshoot | at most 20 % | met |
| receiver | 1 | nominal | cm_error_mv | 0.65734 | input_common_mode | -10 to 10 mV | met |
| receiver | 1 | nominal | vcm_v | 0.5933 |  |  | no limit |
| receiver | 1 | nominal | loop_delay_ps | 364.18 |  |  | no limit |
| receiver | 1 | nominal | tail1_min_v | 0.22742 | tail1_headroom | at least 0.16 V | met |
| receiver | 1 | nominal | sink_min_v | 0.49582 |  |  | no limit |
| receiver | 1 | nominal | source_vsd_min_v | 0.39899 | source_headroom | at least 0.25 V | met |
| receiver | 1 | nominal | tune_final_v | 0.60858 |  |  | no limit |
| receiver | 1 | nominal | dump_error_max_mv | 37.023 |  |  | no limit |
| receiver | 1 | nominal | dump_follow_max_mv | 56.7 | dump_follow | at most 100 mV | met |
| receiver | 1 | nominal | bias_settle_ns | 0.1724 | bias_start | at most 2 ns | met |
| receiver | 1 | nominal | phase_ui | 0.65416 |  |  | no limit |
| jitter |  | nominal | below_s | 3.0347e-08 |  |  | no limit |
| jitter |  | nominal | above_s | 3.0425e-08 |  |  | no limit |
| jitter |  | nominal | slope_v_per_ns | 1.2817 |  |  | no limit |
| jitter |  | nominal | falling_s | 3.0973e-08 |  |  | no limit |
| jitter |  | nominal | opening_s | 3.1277e-08 |  |  | no limit |
| jitter |  | nominal | rising_s | 3.0385e-08 |  |  | no limit |
| jitter |  | nominal | loop_delay_ps | 303.16 |  |  | no limit |
| jitter |  | nominal | light_ps | 169.89 |  |  | no limit |
| jitter |  | nominal | offset_mv | -0.16898 |  |  | no limit |
| jitter |  | nominal | lock_offset_mv | -0.53425 |  |  | no limit |
| jitter |  | nominal | lock_tune_v | 0.64658 |  |  | no limit |
| jitter |  | nominal | noise_uv | 2679.2 |  |  | no limit |
| jitter |  | nominal | jitter_open_ps | 2.0903 |  |  | no limit |
| jitter |  | nominal | shot_density_ratio | 1 |  |  | no limit |
| jitter |  | nominal | jitter_shot_ps | 0.80193 |  |  | no limit |
| jitter |  | nominal | jitter_reset_ps | 0.57802 |  |  | no limit |
| jitter |  | nominal | jitter_tune_ps | 0.18264 |  |  | no limit |
| jitter |  | nominal | jitter_ps | 2.3195 | jitter | at most 3 ps | met |
| cm_servo |  | nominal | tune_v_reset_closed | 0.64648 |  |  | no limit |
| cm_servo |  | nominal | offset_mv_reset_closed | -0.53516 |  |  | no limit |
| cm_servo |  | nominal | cm_error_mv_reset_closed | -1.1289 |  |  | no limit |
| cm_servo |  | nominal | tune_v_averaged | 0.63524 |  |  | no limit |
| cm_servo |  | nominal | offset_mv_averaged | -0.64756 |  |  | no limit |
| cm_servo |  | nominal | cm_error_mv_averaged | -1.2393 |  |  | no limit |
| cm_servo |  | nominal | dc_gain_db_reset_closed | 49.327 |  |  | no limit |
| cm_servo |  | nominal | crossover_hz_reset_closed | 9.6547e+06 |  |  | no limit |
| cm_servo |  | nominal | crossover_phase_reset_closed | -104.88 |  |  | no limit |
| cm_servo |  | nominal | phase_margin_deg_reset_closed | 75.124 | cm_servo_reset_closed | at least 60 deg | met |
| cm_servo |  | nominal | dc_gain_db_averaged | 50.71 |  |  | no limit |
| cm_servo |  | nominal | crossover_hz_averaged | 1.0248e+07 |  |  | no limit |
| cm_servo |  | nominal | crossover_phase_averaged | -106.27 |  |  | no limit |
| cm_servo |  | nominal | phase_margin_deg_averaged | 73.727 | cm_servo_averaged | at least 60 deg | met |
| cm_servo |  | nominal | phase_margin_deg | 73.727 | cm_servo_stability | at least 60 deg | met |
| dump_follower |  | nominal | tune_v | 0.64658 |  |  | no limit |
| dump_follower |  | nominal | dump_error_mv | 0.21883 |  |  | no limit |
| dump_follower |  | nominal | dc_gain_db_follower | 25.376 |  |  | no limit |
| dump_follower |  | nominal | crossover_hz_follower | 2.9125e+08 |  |  | no limit |
| dump_follower |  | nominal | crossover_phase_follower | -83.496 |  |  | no limit |
| dump_follower |  | nominal | phase_margin_deg_follower | 96.504 |  |  | no limit |
| dump_follower |  | nominal | phase_margin_deg | 96.504 | dump_follower_stability | at least 60 deg | met |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | tune_v | 0.15 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | dump_error_mv | 61.651 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | dc_gain_db_follower | 17.911 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | crossover_hz_follower | 2.1797e+08 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | crossover_phase_follower | -92.62 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | phase_margin_deg_follower | 87.38 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | phase_margin_deg | 87.38 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | tune_v | 0.3 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | dump_error_mv | 43.45 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | dc_gain_db_follower | 21.198 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | crossover_hz_follower | 2.287e+08 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | crossover_phase_follower | -98.269 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | phase_margin_deg_follower | 81.731 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | phase_margin_deg | 81.731 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | tune_v | 0.45 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | dump_error_mv | 22.762 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | dc_gain_db_follower | 23.714 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | crossover_hz_follower | 3.035e+08 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | crossover_phase_follower | -101.93 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | phase_margin_deg_follower | 78.072 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | phase_margin_deg | 78.072 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | tune_v | 0.8 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | dump_error_mv | 13.367 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | dc_gain_db_follower | 21.603 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | crossover_hz_follower | 2.8226e+08 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | crossover_phase_follower | -80.656 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | phase_margin_deg_follower | 99.344 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | phase_margin_deg | 99.344 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | tune_v | 0.15 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | dump_error_mv | 16.684 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | dc_gain_db_follower | 13.47 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | crossover_hz_follower | 2.1683e+08 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | crossover_phase_follower | -85.03 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | phase_margin_deg_follower | 94.97 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | phase_margin_deg | 94.97 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | tune_v | 0.3 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | dump_error_mv | -3.5664 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | dc_gain_db_follower | 19.887 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | crossover_hz_follower | 2.4428e+08 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | crossover_phase_follower | -91.465 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | phase_margin_deg_follower | 88.535 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | phase_margin_deg | 88.535 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | tune_v | 0.45 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | dump_error_mv | -17.77 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | dc_gain_db_follower | 23.574 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | crossover_hz_follower | 2.9539e+08 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | crossover_phase_follower | -104.16 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | phase_margin_deg_follower | 75.845 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | phase_margin_deg | 75.845 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | tune_v | 0.8 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | dump_error_mv | -36.657 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | dc_gain_db_follower | 23.463 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | crossover_hz_follower | 2.9664e+08 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | crossover_phase_follower | -83.151 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | phase_margin_deg_follower | 96.849 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | phase_margin_deg | 96.849 | dump_follower_acquisition | at least 60 deg | met |
| disabled |  | nominal | supply_a | 2.2771e-05 |  |  | no limit |
| disabled |  | nominal | out_max_v | 3.5965e-07 | disabled_out | at most 0.12 V | met |
| disabled |  | nominal | reset_max_v | 3.2868e-05 | disabled_reset | at most 0.12 V | met |
| disabled |  | nominal | vcm_v | 0.14458 |  |  | no limit |
| disabled |  | nominal | input_cm_v | 0.17174 |  |  | no limit |
| disabled |  | nominal | supply_ua | 22.771 | disabled_supply | at most 25 uA | met |
| disabled |  | nominal | input_cm_error_mv | 27.166 |  |  | no limit |

## ff_hot_low

| bench | tune start | run | figure | value | row | limit | status |
|---|---|---|---|---|---|---|---|
| receiver | 0 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 0 | nominal | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 0 | nominal | drift_ui | 0.00020952 | lock_drift | at most 0.1 UI | met |
| receiver | 0 | nominal | lock_time_ns | 17.66 | lock_time | at most 30 ns | met |
| receiver | 0 | nominal | lock_time_ns | 17.66 | lock_time_samples | at most 30 ns | met |
| receiver | 0 | nominal | duty_pct | 49.996 | duty_cycle | 47 to 53 % | met |
| receiver | 0 | nominal | duty_settle_cycle | 29 | duty_settle | at most 40 cycles | met |
| receiver | 0 | nominal | power_uw | 1198.7 |  |  | no limit |
| receiver | 0 | nominal | tune_overshoot_pct | 3.4199 | tune_overshoot | at most 20 % | met |
| receiver | 0 | nominal | cm_error_mv | -0.7102 | input_common_mode | -10 to 10 mV | met |
| receiver | 0 | nominal | vcm_v | 0.5946 |  |  | no limit |
| receiver | 0 | nominal | loop_delay_ps | 274.5 |  |  | no limit |
| receiver | 0 | nominal | tail1_min_v | 0.29576 | tail1_headroom | at least 0.16 V | met |
| receiver | 0 | nominal | sink_min_v | 0.49261 |  |  | no limit |
| receiver | 0 | nominal | source_vsd_min_v | 0.36956 | source_headroom | at least 0.25 V | met |
| receiver | 0 | nominal | tune_final_v | 0.50768 |  |  | no limit |
| receiver | 0 | nominal | dump_error_max_mv | 35.825 |  |  | no limit |
| receiver | 0 | nominal | dump_follow_max_mv | 72.392 | dump_follow | at most 100 mV | met |
| receiver | 0 | nominal | bias_settle_ns | 0.17261 | bias_start | at most 2 ns | met |
| receiver | 0 | nominal | phase_ui | 0.50061 |  |  | no limit |
| receiver | 1 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 1 | nominal | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 1 | nominal | drift_ui | 0.0016387 | lock_drift | at most 0.1 UI | met |
| receiver | 1 | nominal | lock_time_ns | 12.754 | lock_time | at most 30 ns | met |
| receiver | 1 | nominal | lock_time_ns | 12.754 | lock_time_samples | at most 30 ns | met |
| receiver | 1 | nominal | duty_pct | 50.086 | duty_from_vdd | 47 to 53 % | met |
| receiver | 1 | nominal | duty_settle_cycle | 28 | duty_settle | at most 40 cycles | met |
| receiver | 1 | nominal | power_uw | 1196.3 |  |  | no limit |
| receiver | 1 | nominal | tune_overshoot_pct | 4.4269 | tune_overshoot | at most 20 % | met |
| receiver | 1 | nominal | cm_error_mv | 0.74252 | input_common_mode | -10 to 10 mV | met |
| receiver | 1 | nominal | vcm_v | 0.5946 |  |  | no limit |
| receiver | 1 | nominal | loop_delay_ps | 278.32 |  |  | no limit |
| receiver | 1 | nominal | tail1_min_v | 0.30046 | tail1_headroom | at least 0.16 V | met |
| receiver | 1 | nominal | sink_min_v | 0.49524 |  |  | no limit |
| receiver | 1 | nominal | source_vsd_min_v | 0.36691 | source_headroom | at least 0.25 V | met |
| receiver | 1 | nominal | tune_final_v | 0.50672 |  |  | no limit |
| receiver | 1 | nominal | dump_error_max_mv | 35.818 |  |  | no limit |
| receiver | 1 | nominal | dump_follow_max_mv | 43.194 | dump_follow | at most 100 mV | met |
| receiver | 1 | nominal | bias_settle_ns | 0.16907 | bias_start | at most 2 ns | met |
| receiver | 1 | nominal | phase_ui | 0.50109 |  |  | no limit |
| jitter |  | nominal | below_s | 3.0312e-08 |  |  | no limit |
| jitter |  | nominal | above_s | 3.0398e-08 |  |  | no limit |
| jitter |  | nominal | slope_v_per_ns | 1.1583 |  |  | no limit |
| jitter |  | nominal | falling_s | 3.0863e-08 |  |  | no limit |
| jitter |  | nominal | opening_s | 3.113e-08 |  |  | no limit |
| jitter |  | nominal | rising_s | 3.0354e-08 |  |  | no limit |
| jitter |  | nominal | loop_delay_ps | 266.9 |  |  | no limit |
| jitter |  | nominal | light_ps | 138.56 |  |  | no limit |
| jitter |  | nominal | offset_mv | -0.27017 |  |  | no limit |
| jitter |  | nominal | lock_offset_mv | -1.8108 |  |  | no limit |
| jitter |  | nominal | lock_tune_v | 0.51892 |  |  | no limit |
| jitter |  | nominal | noise_uv | 2476 |  |  | no limit |
| jitter |  | nominal | jitter_open_ps | 2.1375 |  |  | no limit |
| jitter |  | nominal | shot_density_ratio | 1 |  |  | no limit |
| jitter |  | nominal | jitter_shot_ps | 0.7148 |  |  | no limit |
| jitter |  | nominal | jitter_reset_ps | 0.58049 |  |  | no limit |
| jitter |  | nominal | jitter_tune_ps | 0.25792 |  |  | no limit |
| jitter |  | nominal | jitter_ps | 2.3416 | jitter | at most 3 ps | met |
| cm_servo |  | nominal | tune_v_reset_closed | 0.51889 |  |  | no limit |
| cm_servo |  | nominal | offset_mv_reset_closed | -1.8111 |  |  | no limit |
| cm_servo |  | nominal | cm_error_mv_reset_closed | -0.39604 |  |  | no limit |
| cm_servo |  | nominal | tune_v_averaged | 0.51068 |  |  | no limit |
| cm_servo |  | nominal | offset_mv_averaged | -1.8932 |  |  | no limit |
| cm_servo |  | nominal | cm_error_mv_averaged | -0.47905 |  |  | no limit |
| cm_servo |  | nominal | dc_gain_db_reset_closed | 49.589 |  |  | no limit |
| cm_servo |  | nominal | crossover_hz_reset_closed | 1.2821e+07 |  |  | no limit |
| cm_servo |  | nominal | crossover_phase_reset_closed | -109.74 |  |  | no limit |
| cm_servo |  | nominal | phase_margin_deg_reset_closed | 70.262 | cm_servo_reset_closed | at least 60 deg | met |
| cm_servo |  | nominal | dc_gain_db_averaged | 49.758 |  |  | no limit |
| cm_servo |  | nominal | crossover_hz_averaged | 1.3149e+07 |  |  | no limit |
| cm_servo |  | nominal | crossover_phase_averaged | -110.14 |  |  | no limit |
| cm_servo |  | nominal | phase_margin_deg_averaged | 69.862 | cm_servo_averaged | at least 60 deg | met |
| cm_servo |  | nominal | phase_margin_deg | 69.862 | cm_servo_stability | at least 60 deg | met |
| dump_follower |  | nominal | tune_v | 0.51892 |  |  | no limit |
| dump_follower |  | nominal | dump_error_mv | 10.23 |  |  | no limit |
| dump_follower |  | nominal | dc_gain_db_follower | 25.521 |  |  | no limit |
| dump_follower |  | nominal | crossover_hz_follower | 3.3574e+08 |  |  | no limit |
| dump_follower |  | nominal | crossover_phase_follower | -93.014 |  |  | no limit |
| dump_follower |  | nominal | phase_margin_deg_follower | 86.986 |  |  | no limit |
| dump_follower |  | nominal | phase_margin_deg | 86.986 | dump_follower_stability | at least 60 deg | met |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | tune_v | 0.15 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | dump_error_mv | 63.105 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | dc_gain_db_follower | 18.539 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | crossover_hz_follower | 2.5976e+08 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | crossover_phase_follower | -102.55 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | phase_margin_deg_follower | 77.454 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | phase_margin_deg | 77.454 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | tune_v | 0.3 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | dump_error_mv | 35.004 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | dc_gain_db_follower | 22.914 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | crossover_hz_follower | 3.49e+08 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | crossover_phase_follower | -113.45 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | phase_margin_deg_follower | 66.555 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | phase_margin_deg | 66.555 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | tune_v | 0.45 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | dump_error_mv | 20.266 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | dc_gain_db_follower | 25.172 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | crossover_hz_follower | 3.3272e+08 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | crossover_phase_follower | -100.45 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | phase_margin_deg_follower | 79.549 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | phase_margin_deg | 79.549 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | tune_v | 0.8 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | dump_error_mv | 5.6571 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | dc_gain_db_follower | 22.874 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | crossover_hz_follower | 3.4675e+08 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | crossover_phase_follower | -90.18 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | phase_margin_deg_follower | 89.82 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | phase_margin_deg | 89.82 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | tune_v | 0.15 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | dump_error_mv | 26.699 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | dc_gain_db_follower | 14.948 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | crossover_hz_follower | 2.6652e+08 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | crossover_phase_follower | -94.71 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | phase_margin_deg_follower | 85.29 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | phase_margin_deg | 85.29 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | tune_v | 0.3 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | dump_error_mv | 2.8406 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | dc_gain_db_follower | 22.259 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | crossover_hz_follower | 3.4237e+08 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | crossover_phase_follower | -112.52 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | phase_margin_deg_follower | 67.482 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | phase_margin_deg | 67.482 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | tune_v | 0.45 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | dump_error_mv | -13.639 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | dc_gain_db_follower | 25.279 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | crossover_hz_follower | 3.4849e+08 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | crossover_phase_follower | -106.57 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | phase_margin_deg_follower | 73.432 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | phase_margin_deg | 73.432 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | tune_v | 0.8 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | dump_error_mv | -36.453 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | dc_gain_db_follower | 23.529 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | crossover_hz_follower | 3.546e+08 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | crossover_phase_follower | -91.821 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | phase_margin_deg_follower | 88.179 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | phase_margin_deg | 88.179 | dump_follower_acquisition | at least 60 deg | met |
| disabled |  | nominal | supply_a | 2.4182e-05 |  |  | no limit |
| disabled |  | nominal | out_max_v | 2.1957e-06 | disabled_out | at most 0.12 V | met |
| disabled |  | nominal | reset_max_v | 3.7125e-05 | disabled_reset | at most 0.12 V | met |
| disabled |  | nominal | vcm_v | 0.22767 |  |  | no limit |
| disabled |  | nominal | input_cm_v | 0.24085 |  |  | no limit |
| disabled |  | nominal | supply_ua | 24.182 | disabled_supply | at most 25 uA | met |
| disabled |  | nominal | input_cm_error_mv | 13.187 |  |  | no limit |

## ff_cold_high

| bench | tune start | run | figure | value | row | limit | status |
|---|---|---|---|---|---|---|---|
| receiver | 0 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 0 | nominal | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 0 | nominal | drift_ui | 0.00099856 | lock_drift | at most 0.1 UI | met |
| receiver | 0 | nominal | lock_time_ns | 14.591 | lock_time | at most 30 ns | met |
| receiver | 0 | nominal | lock_time_ns | 14.591 | lock_time_samples | at most 30 ns | met |
| receiver | 0 | nominal | duty_pct | 48.926 | duty_cycle | 47 to 53 % | met |
| receiver | 0 | nominal | duty_settle_cycle | 26 | duty_settle | at most 40 cycles | met |
| receiver | 0 | nominal | power_uw | 1698.9 |  |  | no limit |
| receiver | 0 | nominal | tune_overshoot_pct | 10.112 | tune_overshoot | at most 20 % | met |
| receiver | 0 | nominal | cm_error_mv | -0.56989 | input_common_mode | -10 to 10 mV | met |
| receiver | 0 | nominal | vcm_v | 0.72712 |  |  | no limit |
| receiver | 0 | nominal | loop_delay_ps | 212.84 |  |  | no limit |
| receiver | 0 | nominal | tail1_min_v | 0.45524 | tail1_headroom | at least 0.16 V | met |
| receiver | 0 | nominal | sink_min_v | 0.63104 |  |  | no limit |
| receiver | 0 | nominal | source_vsd_min_v | 0.47604 | source_headroom | at least 0.25 V | met |
| receiver | 0 | nominal | tune_final_v | 0.50849 |  |  | no limit |
| receiver | 0 | nominal | dump_error_max_mv | 39.545 |  |  | no limit |
| receiver | 0 | nominal | dump_follow_max_mv | 66.527 | dump_follow | at most 100 mV | met |
| receiver | 0 | nominal | bias_settle_ns | 0.20675 | bias_start | at most 2 ns | met |
| receiver | 0 | nominal | phase_ui | 0.40277 |  |  | no limit |
| receiver | 1 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 1 | nominal | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 1 | nominal | drift_ui | 0.0010508 | lock_drift | at most 0.1 UI | met |
| receiver | 1 | nominal | lock_time_ns | 12.654 | lock_time | at most 30 ns | met |
| receiver | 1 | nominal | lock_time_ns | 12.654 | lock_time_samples | at most 30 ns | met |
| receiver | 1 | nominal | duty_pct | 48.916 | duty_from_vdd | 47 to 53 % | met |
| receiver | 1 | nominal | duty_settle_cycle | 28 | duty_settle | at most 40 cycles | met |
| receiver | 1 | nominal | power_uw | 1697.5 |  |  | no limit |
| receiver | 1 | nominal | tune_overshoot_pct | 4.6563 | tune_overshoot | at most 20 % | met |
| receiver | 1 | nominal | cm_error_mv | -0.58214 | input_common_mode | -10 to 10 mV | met |
| receiver | 1 | nominal | vcm_v | 0.7271 |  |  | no limit |
| receiver | 1 | nominal | loop_delay_ps | 202.43 |  |  | no limit |
| receiver | 1 | nominal | tail1_min_v | 0.46459 | tail1_headroom | at least 0.16 V | met |
| receiver | 1 | nominal | sink_min_v | 0.62333 |  |  | no limit |
| receiver | 1 | nominal | source_vsd_min_v | 0.47205 | source_headroom | at least 0.25 V | met |
| receiver | 1 | nominal | tune_final_v | 0.51092 |  |  | no limit |
| receiver | 1 | nominal | dump_error_max_mv | 39.423 |  |  | no limit |
| receiver | 1 | nominal | dump_follow_max_mv | 60.428 | dump_follow | at most 100 mV | met |
| receiver | 1 | nominal | bias_settle_ns | 0.21233 | bias_start | at most 2 ns | met |
| receiver | 1 | nominal | phase_ui | 0.40158 |  |  | no limit |
| jitter |  | nominal | below_s | 3.0309e-08 |  |  | no limit |
| jitter |  | nominal | above_s | 3.04e-08 |  |  | no limit |
| jitter |  | nominal | slope_v_per_ns | 1.1058 |  |  | no limit |
| jitter |  | nominal | falling_s | 3.0791e-08 |  |  | no limit |
| jitter |  | nominal | opening_s | 3.1033e-08 |  |  | no limit |
| jitter |  | nominal | rising_s | 3.0354e-08 |  |  | no limit |
| jitter |  | nominal | loop_delay_ps | 241.22 |  |  | no limit |
| jitter |  | nominal | light_ps | 138.58 |  |  | no limit |
| jitter |  | nominal | offset_mv | -0.16625 |  |  | no limit |
| jitter |  | nominal | lock_offset_mv | -1.9152 |  |  | no limit |
| jitter |  | nominal | lock_tune_v | 0.50848 |  |  | no limit |
| jitter |  | nominal | noise_uv | 2693 |  |  | no limit |
| jitter |  | nominal | jitter_open_ps | 2.4352 |  |  | no limit |
| jitter |  | nominal | shot_density_ratio | 1 |  |  | no limit |
| jitter |  | nominal | jitter_shot_ps | 0.71486 |  |  | no limit |
| jitter |  | nominal | jitter_reset_ps | 0.57728 |  |  | no limit |
| jitter |  | nominal | jitter_tune_ps | 0.33501 |  |  | no limit |
| jitter |  | nominal | jitter_ps | 2.6243 | jitter | at most 3 ps | met |
| cm_servo |  | nominal | tune_v_reset_closed | 0.50843 |  |  | no limit |
| cm_servo |  | nominal | offset_mv_reset_closed | -1.9157 |  |  | no limit |
| cm_servo |  | nominal | cm_error_mv_reset_closed | 0.095693 |  |  | no limit |
| cm_servo |  | nominal | tune_v_averaged | 0.50164 |  |  | no limit |
| cm_servo |  | nominal | offset_mv_averaged | -1.9836 |  |  | no limit |
| cm_servo |  | nominal | cm_error_mv_averaged | 0.060168 |  |  | no limit |
| cm_servo |  | nominal | dc_gain_db_reset_closed | 56.28 |  |  | no limit |
| cm_servo |  | nominal | crossover_hz_reset_closed | 2.5254e+07 |  |  | no limit |
| cm_servo |  | nominal | crossover_phase_reset_closed | -115.31 |  |  | no limit |
| cm_servo |  | nominal | phase_margin_deg_reset_closed | 64.686 | cm_servo_reset_closed | at least 60 deg | met |
| cm_servo |  | nominal | dc_gain_db_averaged | 56.016 |  |  | no limit |
| cm_servo |  | nominal | crossover_hz_averaged | 2.5469e+07 |  |  | no limit |
| cm_servo |  | nominal | crossover_phase_averaged | -116.13 |  |  | no limit |
| cm_servo |  | nominal | phase_margin_deg_averaged | 63.869 | cm_servo_averaged | at least 60 deg | met |
| cm_servo |  | nominal | phase_margin_deg | 63.869 | cm_servo_stability | at least 60 deg | met |
| dump_follower |  | nominal | tune_v | 0.50848 |  |  | no limit |
| dump_follower |  | nominal | dump_error_mv | 15.268 |  |  | no limit |
| dump_follower |  | nominal | dc_gain_db_follower | 27.134 |  |  | no limit |
| dump_follower |  | nominal | crossover_hz_follower | 4.7808e+08 |  |  | no limit |
| dump_follower |  | nominal | crossover_phase_follower | -93.102 |  |  | no limit |
| dump_follower |  | nominal | phase_margin_deg_follower | 86.898 |  |  | no limit |
| dump_follower |  | nominal | phase_margin_deg | 86.898 | dump_follower_stability | at least 60 deg | met |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | tune_v | 0.15 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | dump_error_mv | 69.953 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | dc_gain_db_follower | 20.241 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | crossover_hz_follower | 3.5936e+08 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | crossover_phase_follower | -103.31 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | phase_margin_deg_follower | 76.692 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | phase_margin_deg | 76.692 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | tune_v | 0.3 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | dump_error_mv | 46.304 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | dc_gain_db_follower | 23.759 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | crossover_hz_follower | 4.3911e+08 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | crossover_phase_follower | -114.63 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | phase_margin_deg_follower | 65.371 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | phase_margin_deg | 65.371 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | tune_v | 0.45 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | dump_error_mv | 22.839 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | dc_gain_db_follower | 26.747 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | crossover_hz_follower | 4.9397e+08 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | crossover_phase_follower | -103.05 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | phase_margin_deg_follower | 76.953 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | phase_margin_deg | 76.953 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | tune_v | 0.8 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | dump_error_mv | 10.325 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | dc_gain_db_follower | 27.655 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | crossover_hz_follower | 5.6068e+08 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | crossover_phase_follower | -91.273 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | phase_margin_deg_follower | 88.727 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | phase_margin_deg | 88.727 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | tune_v | 0.15 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | dump_error_mv | 30.332 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | dc_gain_db_follower | 17.505 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | crossover_hz_follower | 3.8869e+08 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | crossover_phase_follower | -98.354 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | phase_margin_deg_follower | 81.646 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | phase_margin_deg | 81.646 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | tune_v | 0.3 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | dump_error_mv | 12.665 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | dc_gain_db_follower | 23.109 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | crossover_hz_follower | 4.3389e+08 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | crossover_phase_follower | -107.41 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | phase_margin_deg_follower | 72.59 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | phase_margin_deg | 72.59 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | tune_v | 0.45 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | dump_error_mv | -7.7996 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | dc_gain_db_follower | 26.705 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | crossover_hz_follower | 5.2783e+08 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | crossover_phase_follower | -111.08 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | phase_margin_deg_follower | 68.921 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | phase_margin_deg | 68.921 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | tune_v | 0.8 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | dump_error_mv | -30.773 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | dc_gain_db_follower | 27.363 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | crossover_hz_follower | 5.5163e+08 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | crossover_phase_follower | -92.444 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | phase_margin_deg_follower | 87.556 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | phase_margin_deg | 87.556 | dump_follower_acquisition | at least 60 deg | met |
| disabled |  | nominal | supply_a | 2.4462e-05 |  |  | no limit |
| disabled |  | nominal | out_max_v | 1.1087e-06 | disabled_out | at most 0.12 V | met |
| disabled |  | nominal | reset_max_v | 2.3346e-05 | disabled_reset | at most 0.12 V | met |
| disabled |  | nominal | vcm_v | 0.26895 |  |  | no limit |
| disabled |  | nominal | input_cm_v | 0.29365 |  |  | no limit |
| disabled |  | nominal | supply_ua | 24.462 | disabled_supply | at most 25 uA | met |
| disabled |  | nominal | input_cm_error_mv | 24.697 |  |  | no limit |
| receiver | 0 | 10 samples | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 0 | 10 samples | drift_ui | 0.00062595 to 0.0013435 (sigma 0.0002) |  |  | no limit |
| receiver | 0 | 10 samples | lock_time_ns | 13.565 to 15.585 (sigma 0.573) | lock_time_samples | at most 30 ns | met |
| receiver | 0 | 10 samples | duty_pct | 47.953 to 50.761 (sigma 0.74) | duty_cycle | 47 to 53 % | met |
| receiver | 0 | 10 samples | duty_settle_cycle | 26 to 27 (sigma 0.483) | duty_settle | at most 40 cycles | met |
| receiver | 0 | 10 samples | power_uw | 1587.4 to 1776 (sigma 54.7) |  |  | no limit |
| receiver | 0 | 10 samples | tune_overshoot_pct | 7.3177 to 11.65 (sigma 1.35) |  |  | no limit |
| receiver | 0 | 10 samples | cm_error_mv | -8.9431 to 13.099 (sigma 7.21) |  |  | no limit |
| receiver | 0 | 10 samples | vcm_v | 0.72458 to 0.7297 (sigma 0.00144) |  |  | no limit |
| receiver | 0 | 10 samples | loop_delay_ps | 206.12 to 240.99 (sigma 10.5) |  |  | no limit |
| receiver | 0 | 10 samples | tail1_min_v | 0.43446 to 0.48209 (sigma 0.0161) | tail1_headroom | at least 0.16 V | met |
| receiver | 0 | 10 samples | sink_min_v | 0.61245 to 0.65116 (sigma 0.013) |  |  | no limit |
| receiver | 0 | 10 samples | source_vsd_min_v | 0.45776 to 0.49982 (sigma 0.0123) | source_headroom | at least 0.25 V | met |
| receiver | 0 | 10 samples | tune_final_v | 0.49771 to 0.51558 (sigma 0.00594) |  |  | no limit |
| receiver | 0 | 10 samples | dump_error_max_mv | 36.552 to 52.169 (sigma 5.67) |  |  | no limit |
| receiver | 0 | 10 samples | dump_follow_max_mv | 54.366 to 70.342 (sigma 5.57) | dump_follow | at most 100 mV | met |
| receiver | 0 | 10 samples | bias_settle_ns | 0.18984 to 0.21973 (sigma 0.00922) |  |  | no limit |
| receiver | 0 | 10 samples | phase_ui | 0.38389 to 0.42779 (sigma 0.013) |  |  | no limit |

## ss_bcs

| bench | tune start | run | figure | value | row | limit | status |
|---|---|---|---|---|---|---|---|
| receiver | 0 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 0 | nominal | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 0 | nominal | drift_ui | 0.0031486 | lock_drift | at most 0.1 UI | met |
| receiver | 0 | nominal | lock_time_ns | 21.821 | lock_time | at most 30 ns | met |
| receiver | 0 | nominal | lock_time_ns | 21.821 | lock_time_samples | at most 30 ns | met |
| receiver | 0 | nominal | duty_pct | 50.213 | duty_cycle | 47 to 53 % | met |
| receiver | 0 | nominal | duty_settle_cycle | 31 | duty_settle | at most 40 cycles | met |
| receiver | 0 | nominal | power_uw | 1106 |  |  | no limit |
| receiver | 0 | nominal | tune_overshoot_pct | 18.185 | tune_overshoot | at most 20 % | met |
| receiver | 0 | nominal | cm_error_mv | -1.0607 | input_common_mode | -10 to 10 mV | met |
| receiver | 0 | nominal | vcm_v | 0.59352 |  |  | no limit |
| receiver | 0 | nominal | loop_delay_ps | 388.39 |  |  | no limit |
| receiver | 0 | nominal | tail1_min_v | 0.15155 | tail1_headroom | at least 0.16 V | missed |
| receiver | 0 | nominal | sink_min_v | 0.50435 |  |  | no limit |
| receiver | 0 | nominal | source_vsd_min_v | 0.40873 | source_headroom | at least 0.25 V | met |
| receiver | 0 | nominal | tune_final_v | 0.59659 |  |  | no limit |
| receiver | 0 | nominal | dump_error_max_mv | 45.241 |  |  | no limit |
| receiver | 0 | nominal | dump_follow_max_mv | 77.804 | dump_follow | at most 100 mV | met |
| receiver | 0 | nominal | bias_settle_ns | 0.20625 | bias_start | at most 2 ns | met |
| receiver | 0 | nominal | phase_ui | 0.67845 |  |  | no limit |
| receiver | 1 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 1 | nominal | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 1 | nominal | drift_ui | 0.0049732 | lock_drift | at most 0.1 UI | met |
| receiver | 1 | nominal | lock_time_ns | 14.941 | lock_time | at most 30 ns | met |
| receiver | 1 | nominal | lock_time_ns | 14.941 | lock_time_samples | at most 30 ns | met |
| receiver | 1 | nominal | duty_pct | 50.209 | duty_from_vdd | 47 to 53 % | met |
| receiver | 1 | nominal | duty_settle_cycle | 30 | duty_settle | at most 40 cycles | met |
| receiver | 1 | nominal | power_uw | 1105 |  |  | no limit |
| receiver | 1 | nominal | tune_overshoot_pct | 24.815 | tune_overshoot | at most 20 % | missed |
| receiver | 1 | nominal | cm_error_mv | -1.3512 | input_common_mode | -10 to 10 mV | met |
| receiver | 1 | nominal | vcm_v | 0.59351 |  |  | no limit |
| receiver | 1 | nominal | loop_delay_ps | 388.52 |  |  | no limit |
| receiver | 1 | nominal | tail1_min_v | 0.15526 | tail1_headroom | at least 0.16 V | missed |
| receiver | 1 | nominal | sink_min_v | 0.50327 |  |  | no limit |
| receiver | 1 | nominal | source_vsd_min_v | 0.40873 | source_headroom | at least 0.25 V | met |
| receiver | 1 | nominal | tune_final_v | 0.5966 |  |  | no limit |
| receiver | 1 | nominal | dump_error_max_mv | 45.233 |  |  | no limit |
| receiver | 1 | nominal | dump_follow_max_mv | 81.04 | dump_follow | at most 100 mV | met |
| receiver | 1 | nominal | bias_settle_ns | 0.20463 | bias_start | at most 2 ns | met |
| receiver | 1 | nominal | phase_ui | 0.67871 |  |  | no limit |
| jitter |  | nominal | below_s | 3.0348e-08 |  |  | no limit |
| jitter |  | nominal | above_s | 3.042e-08 |  |  | no limit |
| jitter |  | nominal | slope_v_per_ns | 1.3767 |  |  | no limit |
| jitter |  | nominal | falling_s | 3.0988e-08 |  |  | no limit |
| jitter |  | nominal | opening_s | 3.1295e-08 |  |  | no limit |
| jitter |  | nominal | rising_s | 3.0383e-08 |  |  | no limit |
| jitter |  | nominal | loop_delay_ps | 307.49 |  |  | no limit |
| jitter |  | nominal | light_ps | 168.36 |  |  | no limit |
| jitter |  | nominal | offset_mv | -0.25636 |  |  | no limit |
| jitter |  | nominal | lock_offset_mv | -0.72024 |  |  | no limit |
| jitter |  | nominal | lock_tune_v | 0.62798 |  |  | no limit |
| jitter |  | nominal | noise_uv | 2514.3 |  |  | no limit |
| jitter |  | nominal | jitter_open_ps | 1.8264 |  |  | no limit |
| jitter |  | nominal | shot_density_ratio | 1 |  |  | no limit |
| jitter |  | nominal | jitter_shot_ps | 0.798 |  |  | no limit |
| jitter |  | nominal | jitter_reset_ps | 0.60646 |  |  | no limit |
| jitter |  | nominal | jitter_tune_ps | 0.34989 |  |  | no limit |
| jitter |  | nominal | jitter_ps | 2.1125 | jitter | at most 3 ps | met |
| cm_servo |  | nominal | tune_v_reset_closed | 0.62788 |  |  | no limit |
| cm_servo |  | nominal | offset_mv_reset_closed | -0.72118 |  |  | no limit |
| cm_servo |  | nominal | cm_error_mv_reset_closed | -0.6152 |  |  | no limit |
| cm_servo |  | nominal | tune_v_averaged | 0.62039 |  |  | no limit |
| cm_servo |  | nominal | offset_mv_averaged | -0.7961 |  |  | no limit |
| cm_servo |  | nominal | cm_error_mv_averaged | -0.67511 |  |  | no limit |
| cm_servo |  | nominal | dc_gain_db_reset_closed | 54.637 |  |  | no limit |
| cm_servo |  | nominal | crossover_hz_reset_closed | 1.8899e+07 |  |  | no limit |
| cm_servo |  | nominal | crossover_phase_reset_closed | -111.89 |  |  | no limit |
| cm_servo |  | nominal | phase_margin_deg_reset_closed | 68.109 | cm_servo_reset_closed | at least 60 deg | met |
| cm_servo |  | nominal | dc_gain_db_averaged | 55.195 |  |  | no limit |
| cm_servo |  | nominal | crossover_hz_averaged | 1.9475e+07 |  |  | no limit |
| cm_servo |  | nominal | crossover_phase_averaged | -113.01 |  |  | no limit |
| cm_servo |  | nominal | phase_margin_deg_averaged | 66.991 | cm_servo_averaged | at least 60 deg | met |
| cm_servo |  | nominal | phase_margin_deg | 66.991 | cm_servo_stability | at least 60 deg | met |
| dump_follower |  | nominal | tune_v | 0.62798 |  |  | no limit |
| dump_follower |  | nominal | dump_error_mv | -1.518 |  |  | no limit |
| dump_follower |  | nominal | dc_gain_db_follower | 26.223 |  |  | no limit |
| dump_follower |  | nominal | crossover_hz_follower | 3.8926e+08 |  |  | no limit |
| dump_follower |  | nominal | crossover_phase_follower | -92.298 |  |  | no limit |
| dump_follower |  | nominal | phase_margin_deg_follower | 87.702 |  |  | no limit |
| dump_follower |  | nominal | phase_margin_deg | 87.702 | dump_follower_stability | at least 60 deg | met |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | tune_v | 0.15 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | dump_error_mv | 56.057 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | dc_gain_db_follower | 19.543 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | crossover_hz_follower | 2.7964e+08 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | crossover_phase_follower | -101.68 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | phase_margin_deg_follower | 78.324 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | phase_margin_deg | 78.324 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | tune_v | 0.3 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | dump_error_mv | 42.71 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | dc_gain_db_follower | 21.676 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | crossover_hz_follower | 2.9168e+08 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | crossover_phase_follower | -102.31 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | phase_margin_deg_follower | 77.689 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | phase_margin_deg | 77.689 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | tune_v | 0.45 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | dump_error_mv | 24.897 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | dc_gain_db_follower | 24.12 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | crossover_hz_follower | 3.4447e+08 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | crossover_phase_follower | -113.06 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | phase_margin_deg_follower | 66.939 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | phase_margin_deg | 66.939 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | tune_v | 0.8 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | dump_error_mv | 15.041 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | dc_gain_db_follower | 22.358 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | crossover_hz_follower | 4.0543e+08 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | crossover_phase_follower | -87.662 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | phase_margin_deg_follower | 92.338 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | phase_margin_deg | 92.338 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | tune_v | 0.15 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | dump_error_mv | 5.9022 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | dc_gain_db_follower | 14.387 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | crossover_hz_follower | 2.8998e+08 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | crossover_phase_follower | -92.813 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | phase_margin_deg_follower | 87.187 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | phase_margin_deg | 87.187 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | tune_v | 0.3 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | dump_error_mv | -11.894 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | dc_gain_db_follower | 20.769 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | crossover_hz_follower | 3.2539e+08 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | crossover_phase_follower | -99.284 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | phase_margin_deg_follower | 80.716 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | phase_margin_deg | 80.716 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | tune_v | 0.45 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | dump_error_mv | -23.496 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | dc_gain_db_follower | 23.831 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | crossover_hz_follower | 3.1151e+08 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | crossover_phase_follower | -108.53 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | phase_margin_deg_follower | 71.467 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | phase_margin_deg | 71.467 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | tune_v | 0.8 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | dump_error_mv | -35.789 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | dc_gain_db_follower | 24.196 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | crossover_hz_follower | 4.1215e+08 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | crossover_phase_follower | -91.063 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | phase_margin_deg_follower | 88.937 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | phase_margin_deg | 88.937 | dump_follower_acquisition | at least 60 deg | met |
| disabled |  | nominal | supply_a | 2.3243e-05 |  |  | no limit |
| disabled |  | nominal | out_max_v | 4.4523e-07 | disabled_out | at most 0.12 V | met |
| disabled |  | nominal | reset_max_v | 3.137e-05 | disabled_reset | at most 0.12 V | met |
| disabled |  | nominal | vcm_v | 0.2221 |  |  | no limit |
| disabled |  | nominal | input_cm_v | 0.24509 |  |  | no limit |
| disabled |  | nominal | supply_ua | 23.243 | disabled_supply | at most 25 uA | met |
| disabled |  | nominal | input_cm_error_mv | 22.989 |  |  | no limit |

## ff_wcs

| bench | tune start | run | figure | value | row | limit | status |
|---|---|---|---|---|---|---|---|
| receiver | 0 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 0 | nominal | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 0 | nominal | drift_ui | 0.00063345 | lock_drift | at most 0.1 UI | met |
| receiver | 0 | nominal | lock_time_ns | 18.575 | lock_time | at most 30 ns | met |
| receiver | 0 | nominal | lock_time_ns | 18.575 | lock_time_samples | at most 30 ns | met |
| receiver | 0 | nominal | duty_pct | 48.754 | duty_cycle | 47 to 53 % | met |
| receiver | 0 | nominal | duty_settle_cycle | 28 | duty_settle | at most 40 cycles | met |
| receiver | 0 | nominal | power_uw | 1689.1 |  |  | no limit |
| receiver | 0 | nominal | tune_overshoot_pct | 2.9171 | tune_overshoot | at most 20 % | met |
| receiver | 0 | nominal | cm_error_mv | 0.36741 | input_common_mode | -10 to 10 mV | met |
| receiver | 0 | nominal | vcm_v | 0.72696 |  |  | no limit |
| receiver | 0 | nominal | loop_delay_ps | 218.05 |  |  | no limit |
| receiver | 0 | nominal | tail1_min_v | 0.52866 | tail1_headroom | at least 0.16 V | met |
| receiver | 0 | nominal | sink_min_v | 0.63081 |  |  | no limit |
| receiver | 0 | nominal | source_vsd_min_v | 0.48068 | source_headroom | at least 0.25 V | met |
| receiver | 0 | nominal | tune_final_v | 0.5173 |  |  | no limit |
| receiver | 0 | nominal | dump_error_max_mv | 32.138 |  |  | no limit |
| receiver | 0 | nominal | dump_follow_max_mv | 81.852 | dump_follow | at most 100 mV | met |
| receiver | 0 | nominal | bias_settle_ns | 0.13504 | bias_start | at most 2 ns | met |
| receiver | 0 | nominal | phase_ui | 0.41282 |  |  | no limit |
| receiver | 1 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 1 | nominal | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 1 | nominal | drift_ui | 0.0011767 | lock_drift | at most 0.1 UI | met |
| receiver | 1 | nominal | lock_time_ns | 18.662 | lock_time | at most 30 ns | met |
| receiver | 1 | nominal | lock_time_ns | 18.662 | lock_time_samples | at most 30 ns | met |
| receiver | 1 | nominal | duty_pct | 48.811 | duty_from_vdd | 47 to 53 % | met |
| receiver | 1 | nominal | duty_settle_cycle | 36 | duty_settle | at most 40 cycles | met |
| receiver | 1 | nominal | power_uw | 1685.1 |  |  | no limit |
| receiver | 1 | nominal | tune_overshoot_pct | 2.8514 | tune_overshoot | at most 20 % | met |
| receiver | 1 | nominal | cm_error_mv | 5.9211 | input_common_mode | -10 to 10 mV | met |
| receiver | 1 | nominal | vcm_v | 0.72702 |  |  | no limit |
| receiver | 1 | nominal | loop_delay_ps | 195.98 |  |  | no limit |
| receiver | 1 | nominal | tail1_min_v | 0.53617 | tail1_headroom | at least 0.16 V | met |
| receiver | 1 | nominal | sink_min_v | 0.62181 |  |  | no limit |
| receiver | 1 | nominal | source_vsd_min_v | 0.44332 | source_headroom | at least 0.25 V | met |
| receiver | 1 | nominal | tune_final_v | 0.52104 |  |  | no limit |
| receiver | 1 | nominal | dump_error_max_mv | 37.429 |  |  | no limit |
| receiver | 1 | nominal | dump_follow_max_mv | 42.563 | dump_follow | at most 100 mV | met |
| receiver | 1 | nominal | bias_settle_ns | 0.1262 | bias_start | at most 2 ns | met |
| receiver | 1 | nominal | phase_ui | 0.41113 |  |  | no limit |
| jitter |  | nominal | below_s | 3.0327e-08 |  |  | no limit |
| jitter |  | nominal | above_s | 3.0421e-08 |  |  | no limit |
| jitter |  | nominal | slope_v_per_ns | 1.0595 |  |  | no limit |
| jitter |  | nominal | falling_s | 3.0784e-08 |  |  | no limit |
| jitter |  | nominal | opening_s | 3.1047e-08 |  |  | no limit |
| jitter |  | nominal | rising_s | 3.0373e-08 |  |  | no limit |
| jitter |  | nominal | loop_delay_ps | 263.06 |  |  | no limit |
| jitter |  | nominal | light_ps | 158.17 |  |  | no limit |
| jitter |  | nominal | offset_mv | -0.11766 |  |  | no limit |
| jitter |  | nominal | lock_offset_mv | -1.7895 |  |  | no limit |
| jitter |  | nominal | lock_tune_v | 0.52105 |  |  | no limit |
| jitter |  | nominal | noise_uv | 2810.1 |  |  | no limit |
| jitter |  | nominal | jitter_open_ps | 2.6522 |  |  | no limit |
| jitter |  | nominal | shot_density_ratio | 1 |  |  | no limit |
| jitter |  | nominal | jitter_shot_ps | 0.77084 |  |  | no limit |
| jitter |  | nominal | jitter_reset_ps | 0.59966 |  |  | no limit |
| jitter |  | nominal | jitter_tune_ps | 0.23061 |  |  | no limit |
| jitter |  | nominal | jitter_ps | 2.8356 | jitter | at most 3 ps | met |
| cm_servo |  | nominal | tune_v_reset_closed | 0.52099 |  |  | no limit |
| cm_servo |  | nominal | offset_mv_reset_closed | -1.7901 |  |  | no limit |
| cm_servo |  | nominal | cm_error_mv_reset_closed | 0.17751 |  |  | no limit |
| cm_servo |  | nominal | tune_v_averaged | 0.51464 |  |  | no limit |
| cm_servo |  | nominal | offset_mv_averaged | -1.8536 |  |  | no limit |
| cm_servo |  | nominal | cm_error_mv_averaged | 0.12117 |  |  | no limit |
| cm_servo |  | nominal | dc_gain_db_reset_closed | 52.202 |  |  | no limit |
| cm_servo |  | nominal | crossover_hz_reset_closed | 1.3724e+07 |  |  | no limit |
| cm_servo |  | nominal | crossover_phase_reset_closed | -107.25 |  |  | no limit |
| cm_servo |  | nominal | phase_margin_deg_reset_closed | 72.749 | cm_servo_reset_closed | at least 60 deg | met |
| cm_servo |  | nominal | dc_gain_db_averaged | 51.89 |  |  | no limit |
| cm_servo |  | nominal | crossover_hz_averaged | 1.3822e+07 |  |  | no limit |
| cm_servo |  | nominal | crossover_phase_averaged | -107.82 |  |  | no limit |
| cm_servo |  | nominal | phase_margin_deg_averaged | 72.184 | cm_servo_averaged | at least 60 deg | met |
| cm_servo |  | nominal | phase_margin_deg | 72.184 | cm_servo_stability | at least 60 deg | met |
| dump_follower |  | nominal | tune_v | 0.52105 |  |  | no limit |
| dump_follower |  | nominal | dump_error_mv | 16.782 |  |  | no limit |
| dump_follower |  | nominal | dc_gain_db_follower | 26.927 |  |  | no limit |
| dump_follower |  | nominal | crossover_hz_follower | 3.6599e+08 |  |  | no limit |
| dump_follower |  | nominal | crossover_phase_follower | -83.781 |  |  | no limit |
| dump_follower |  | nominal | phase_margin_deg_follower | 96.219 |  |  | no limit |
| dump_follower |  | nominal | phase_margin_deg | 96.219 | dump_follower_stability | at least 60 deg | met |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | tune_v | 0.15 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | dump_error_mv | 73.896 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | dc_gain_db_follower | 19.067 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | crossover_hz_follower | 2.7736e+08 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | crossover_phase_follower | -96.469 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | phase_margin_deg_follower | 83.531 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | phase_margin_deg | 83.531 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | tune_v | 0.3 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | dump_error_mv | 42.566 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | dc_gain_db_follower | 23.652 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | crossover_hz_follower | 3.97e+08 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | crossover_phase_follower | -107.02 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | phase_margin_deg_follower | 72.978 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | phase_margin_deg | 72.978 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | tune_v | 0.45 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | dump_error_mv | 23.042 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | dc_gain_db_follower | 26.342 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | crossover_hz_follower | 3.5818e+08 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | crossover_phase_follower | -92.537 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | phase_margin_deg_follower | 87.463 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | phase_margin_deg | 87.463 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | tune_v | 0.8 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | dump_error_mv | 8.9078 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | dc_gain_db_follower | 27.249 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | crossover_hz_follower | 4.1172e+08 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | crossover_phase_follower | -83.735 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | phase_margin_deg_follower | 96.265 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | phase_margin_deg | 96.265 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | tune_v | 0.15 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | dump_error_mv | 40.129 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | dc_gain_db_follower | 16.145 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | crossover_hz_follower | 2.8788e+08 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | crossover_phase_follower | -89.356 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | phase_margin_deg_follower | 90.644 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | phase_margin_deg | 90.644 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | tune_v | 0.3 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | dump_error_mv | 13.919 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | dc_gain_db_follower | 23.173 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | crossover_hz_follower | 4.0061e+08 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | crossover_phase_follower | -107.08 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | phase_margin_deg_follower | 72.922 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | phase_margin_deg | 72.922 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | tune_v | 0.45 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | dump_error_mv | -7.6623 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | dc_gain_db_follower | 26.327 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | crossover_hz_follower | 3.8467e+08 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | crossover_phase_follower | -98.974 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | phase_margin_deg_follower | 81.026 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | phase_margin_deg | 81.026 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | tune_v | 0.8 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | dump_error_mv | -31.382 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | dc_gain_db_follower | 26.933 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | crossover_hz_follower | 4.101e+08 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | crossover_phase_follower | -84.459 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | phase_margin_deg_follower | 95.541 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | phase_margin_deg | 95.541 | dump_follower_acquisition | at least 60 deg | met |
| disabled |  | nominal | supply_a | 2.3906e-05 |  |  | no limit |
| disabled |  | nominal | out_max_v | 2.1929e-06 | disabled_out | at most 0.12 V | met |
| disabled |  | nominal | reset_max_v | 3.0675e-05 | disabled_reset | at most 0.12 V | met |
| disabled |  | nominal | vcm_v | 0.17925 |  |  | no limit |
| disabled |  | nominal | input_cm_v | 0.21059 |  |  | no limit |
| disabled |  | nominal | supply_ua | 23.906 | disabled_supply | at most 25 uA | met |
| disabled |  | nominal | input_cm_error_mv | 31.34 |  |  | no limit |
| receiver | 0 | 10 samples | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 0 | 10 samples | drift_ui | 0.00024667 to 0.00070613 (sigma 0.000124) |  |  | no limit |
| receiver | 0 | 10 samples | lock_time_ns | 17.516 to 19.588 (sigma 0.691) | lock_time_samples | at most 30 ns | met |
| receiver | 0 | 10 samples | duty_pct | 47.909 to 50.47 (sigma 0.69) | duty_cycle | 47 to 53 % | met |
| receiver | 0 | 10 samples | duty_settle_cycle | 27 to 33 (sigma 1.62) | duty_settle | at most 40 cycles | met |
| receiver | 0 | 10 samples | power_uw | 1604.8 to 1749.8 (sigma 41.7) |  |  | no limit |
| receiver | 0 | 10 samples | tune_overshoot_pct | 2.6864 to 3.1207 (sigma 0.116) |  |  | no limit |
| receiver | 0 | 10 samples | cm_error_mv | -8.1976 to 16.572 (sigma 8.5) |  |  | no limit |
| receiver | 0 | 10 samples | vcm_v | 0.72447 to 0.72957 (sigma 0.00144) |  |  | no limit |
| receiver | 0 | 10 samples | loop_delay_ps | 206.81 to 246.92 (sigma 12.5) |  |  | no limit |
| receiver | 0 | 10 samples | tail1_min_v | 0.50885 to 0.55074 (sigma 0.0144) | tail1_headroom | at least 0.16 V | met |
| receiver | 0 | 10 samples | sink_min_v | 0.61436 to 0.65271 (sigma 0.0131) |  |  | no limit |
| receiver | 0 | 10 samples | source_vsd_min_v | 0.46135 to 0.50468 (sigma 0.014) | source_headroom | at least 0.25 V | met |
| receiver | 0 | 10 samples | tune_final_v | 0.50671 to 0.52445 (sigma 0.00612) |  |  | no limit |
| receiver | 0 | 10 samples | dump_error_max_mv | 28.995 to 45.707 (sigma 5.54) |  |  | no limit |
| receiver | 0 | 10 samples | dump_follow_max_mv | 71.132 to 85.171 (sigma 4.94) | dump_follow | at most 100 mV | met |
| receiver | 0 | 10 samples | bias_settle_ns | 0.12654 to 0.14874 (sigma 0.00757) |  |  | no limit |
| receiver | 0 | 10 samples | phase_ui | 0.39704 to 0.43133 (sigma 0.0105) |  |  | no limit |

## Runs

| log | exit status | time |
|---|---|---|
| receiver.ss_hot_low.log | 0 | 66 s |
| jitter.ss_hot_low.log | 0 | 134 s |
| cm_servo.ss_hot_low.log | 0 | 7 s |
| dump_follower.ss_hot_low.log | 0 | 12 s |
| disabled.ss_hot_low.log | 0 | 36 s |
| receiver.ff_hot_low.log | 0 | 69 s |
| jitter.ff_hot_low.log | 0 | 132 s |
| cm_servo.ff_hot_low.log | 0 | 6 s |
| dump_follower.ff_hot_low.log | 0 | 9 s |
| disabled.ff_hot_low.log | 0 | 35 s |
| receiver.ff_cold_high.log | 1 | 70 s |
| jitter.ff_cold_high.log | 0 | 141 s |
| cm_servo.ff_cold_high.log | 0 | 7 s |
| dump_follower.ff_cold_high.log | 0 | 11 s |
| disabled.ff_cold_high.log | 0 | 39 s |
| receiver.ss_bcs.log | 1 | 72 s |
| jitter.ss_bcs.log | 0 | 146 s |
| cm_servo.ss_bcs.log | 0 | 7 s |
| dump_follower.ss_bcs.log | 0 | 11 s |
| disabled.ss_bcs.log | 0 | 38 s |
| receiver.ff_wcs.log | 1 | 67 s |
| jitter.ff_wcs.log | 0 | 151 s |
| cm_servo.ff_wcs.log | 0 | 5 s |
| dump_follower.ff_wcs.log | 0 | 9 s |
| disabled.ff_wcs.log | 0 | 29 s |
| receiver.ff_wcs.samples.log | 1 | 412 s |
| receiver.ff_cold_high.samples.log | 1 | 424 s |

