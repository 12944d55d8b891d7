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
| ss_cold_high | ss | 1.32 | 0 | wcs |
| ss_bcs | ss | 1.08 | 0 | bcs |
| ff_wcs | ff | 1.32 | 85 | wcs |

## Summary

| crossing | receiver | jitter | cm_servo | dump_follower | disabled | duty samples |
|---|---|---|---|---|---|---|
| ss_hot_low | met | met | met | met | met |  |
| ff_hot_low | met | met | met | met | met |  |
| ff_cold_high | met | met | met | met | met | met |
| ss_cold_high | met | met | met | met | met |  |
| ss_bcs | missed 3 | met | met | met | met |  |
| ff_wcs | met | met | met | met | met | met |

## Duty cycle selection

| crossing | nominal duty (%) | from 50 % (pp) | samples |
|---|---|---|---|
| ss_hot_low | 50.414 | 0.414 |  |
| ff_hot_low | 49.985 | 0.015 |  |
| ff_cold_high | 48.924 | 1.08 | run |
| ss_cold_high | 50.275 | 0.275 |  |
| ss_bcs | 50.21 | 0.21 |  |
| ff_wcs | 48.749 | 1.25 | run |

## ss_hot_low

| bench | tune start | run | figure | value | row | limit | status |
|---|---|---|---|---|---|---|---|
| receiver | 0 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 0 | nominal | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 0 | nominal | drift_ui | 0.0016265 | lock_drift | at most 0.1 UI | met |
| receiver | 0 | nominal | lock_time_ns | 20.827 | lock_time | at most 30 ns | met |
| receiver | 0 | nominal | lock_time_ns | 20.827 | lock_time_samples | at most 30 ns | met |
| receiver | 0 | nominal | duty_pct | 50.414 | duty_cycle | 47 to 53 % | met |
| receiver | 0 | nominal | duty_settle_cycle | 33 | duty_settle | at most 40 cycles | met |
| receiver | 0 | nominal | power_uw | 1101.8 |  |  | no limit |
| receiver | 0 | nominal | tune_overshoot_pct | 3.9944 | tune_overshoot | at most 20 % | met |
| receiver | 0 | nominal | cm_error_mv | 2.0108 | input_common_mode | -10 to 10 mV | met |
| receiver | 0 | nominal | vcm_v | 0.59082 |  |  | no limit |
| receiver | 0 | nominal | loop_delay_ps | 367.43 |  |  | no limit |
| receiver | 0 | nominal | tail1_min_v | 0.22232 | tail1_headroom | at least 0.16 V | met |
| receiver | 0 | nominal | sink_min_v | 0.49577 |  |  | no limit |
| receiver | 0 | nominal | source_vsd_min_v | 0.40164 | source_headroom | at least 0.25 V | met |
| receiver | 0 | nominal | tune_final_v | 0.60783 |  |  | no limit |
| receiver | 0 | nominal | dump_error_max_mv | 37.086 |  |  | no limit |
| receiver | 0 | nominal | dump_follow_max_mv | 65.647 | dump_follow | at most 100 mV | met |
| receiver | 0 | nominal | bias_settle_ns | 0.17131 | bias_start | at most 2 ns | met |
| receiver | 0 | nominal | phase_ui | 0.65337 |  |  | no limit |
| receiver | 1 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 1 | nominal | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 1 | nominal | drift_ui | 0.0038163 | lock_drift | at most 0.1 UI | met |
| receiver | 1 | nominal | lock_time_ns | 10.911 | lock_time | at most 30 ns | met |
| receiver | 1 | nominal | lock_time_ns | 10.911 | lock_time_samples | at most 30 ns | met |
| receiver | 1 | nominal | duty_pct | 50.4 | duty_from_vdd | 47 to 53 % | met |
| receiver | 1 | nominal | duty_settle_cycle | 28 | duty_settle | at most 40 cycles | met |
| receiver | 1 | nominal | power_uw | 1098.8 |  |  | no limit |
| receiver | 1 | nominal | tune_overshoot_pct | 10.973 | tune_overshoot | at most 20 % | met |
| receiver | 1 | nominal | cm_error_mv | 1.0554 | input_common_mode | -10 to 10 mV | met |
| receiver | 1 | nominal | vcm_v | 0.59081 |  |  | no limit |
| receiver | 1 | nominal | loop_delay_ps | 364.2 |  |  | no limit |
| receiver | 1 | nominal | tail1_min_v | 0.22592 | tail1_headroom | at least 0.16 V | met |
| receiver | 1 | nominal | sink_min_v | 0.4935 |  |  | no limit |
| receiver | 1 | nominal | source_vsd_min_v | 0.40068 | source_headroom | at least 0.25 V | met |
| receiver | 1 | nominal | tune_final_v | 0.60894 |  |  | no limit |
| receiver | 1 | nominal | dump_error_max_mv | 37.022 |  |  | no limit |
| receiver | 1 | nominal | dump_follow_max_mv | 56.272 | dump_follow | at most 100 mV | met |
| receiver | 1 | nominal | bias_settle_ns | 0.16621 | bias_start | at most 2 ns | met |
| receiver | 1 | nominal | phase_ui | 0.65423 |  |  | no limit |
| jitter |  | nominal | below_s | 3.0348e-08 |  |  | no limit |
| jitter |  | nominal | above_s | 3.0426e-08 |  |  | no limit |
| jitter |  | nominal | slope_v_per_ns | 1.2801 |  |  | no limit |
| jitter |  | nominal | falling_s | 3.0973e-08 |  |  | no limit |
| jitter |  | nominal | opening_s | 3.1276e-08 |  |  | no limit |
| jitter |  | nominal | rising_s | 3.0385e-08 |  |  | no limit |
| jitter |  | nominal | loop_delay_ps | 303.77 |  |  | no limit |
| jitter |  | nominal | light_ps | 170.3 |  |  | no limit |
| jitter |  | nominal | offset_mv | -0.16906 |  |  | no limit |
| jitter |  | nominal | lock_offset_mv | -0.53427 |  |  | no limit |
| jitter |  | nominal | lock_tune_v | 0.64657 |  |  | no limit |
| jitter |  | nominal | noise_uv | 2594.2 |  |  | no limit |
| jitter |  | nominal | jitter_open_ps | 2.0266 |  |  | no limit |
| jitter |  | nominal | shot_density_ratio | 1 |  |  | no limit |
| jitter |  | nominal | jitter_shot_ps | 0.80297 |  |  | no limit |
| jitter |  | nominal | jitter_reset_ps | 0.56981 |  |  | no limit |
| jitter |  | nominal | jitter_tune_ps | 0.18411 |  |  | no limit |
| jitter |  | nominal | jitter_ps | 2.2606 | jitter | at most 3 ps | met |
| cm_servo |  | nominal | tune_v_reset_closed | 0.64648 |  |  | no limit |
| cm_servo |  | nominal | offset_mv_reset_closed | -0.53519 |  |  | no limit |
| cm_servo |  | nominal | cm_error_mv_reset_closed | -1.0279 |  |  | no limit |
| cm_servo |  | nominal | tune_v_averaged | 0.63524 |  |  | no limit |
| cm_servo |  | nominal | offset_mv_averaged | -0.64759 |  |  | no limit |
| cm_servo |  | nominal | cm_error_mv_averaged | -1.1282 |  |  | no limit |
| cm_servo |  | nominal | dc_gain_db_reset_closed | 50.155 |  |  | no limit |
| cm_servo |  | nominal | crossover_hz_reset_closed | 9.9877e+06 |  |  | no limit |
| cm_servo |  | nominal | crossover_phase_reset_closed | -102.06 |  |  | no limit |
| cm_servo |  | nominal | phase_margin_deg_reset_closed | 77.94 | cm_servo_reset_closed | at least 60 deg | met |
| cm_servo |  | nominal | dc_gain_db_averaged | 51.538 |  |  | no limit |
| cm_servo |  | nominal | crossover_hz_averaged | 1.0616e+07 |  |  | no limit |
| cm_servo |  | nominal | crossover_phase_averaged | -103.37 |  |  | no limit |
| cm_servo |  | nominal | phase_margin_deg_averaged | 76.626 | cm_servo_averaged | at least 60 deg | met |
| cm_servo |  | nominal | phase_margin_deg | 76.626 | cm_servo_stability | at least 60 deg | met |
| dump_follower |  | nominal | tune_v | 0.64657 |  |  | no limit |
| dump_follower |  | nominal | dump_error_mv | 0.21889 |  |  | no limit |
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
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | phase_margin_deg_follower | 78.073 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | phase_margin_deg | 78.073 | dump_follower_acquisition | at least 60 deg | met |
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
| disabled |  | nominal | supply_a | 2.2778e-05 |  |  | no limit |
| disabled |  | nominal | out_max_v | 3.5965e-07 | disabled_out | at most 0.12 V | met |
| disabled |  | nominal | reset_max_v | 3.2868e-05 | disabled_reset | at most 0.12 V | met |
| disabled |  | nominal | vcm_v | 0.14457 |  |  | no limit |
| disabled |  | nominal | input_cm_v | 0.17174 |  |  | no limit |
| disabled |  | nominal | supply_ua | 22.778 | disabled_supply | at most 25 uA | met |
| disabled |  | nominal | input_cm_error_mv | 27.167 |  |  | no limit |

## ff_hot_low

| bench | tune start | run | figure | value | row | limit | status |
|---|---|---|---|---|---|---|---|
| receiver | 0 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 0 | nominal | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 0 | nominal | drift_ui | 0.00011306 | lock_drift | at most 0.1 UI | met |
| receiver | 0 | nominal | lock_time_ns | 17.66 | lock_time | at most 30 ns | met |
| receiver | 0 | nominal | lock_time_ns | 17.66 | lock_time_samples | at most 30 ns | met |
| receiver | 0 | nominal | duty_pct | 49.985 | duty_cycle | 47 to 53 % | met |
| receiver | 0 | nominal | duty_settle_cycle | 29 | duty_settle | at most 40 cycles | met |
| receiver | 0 | nominal | power_uw | 1209.2 |  |  | no limit |
| receiver | 0 | nominal | tune_overshoot_pct | 3.4659 | tune_overshoot | at most 20 % | met |
| receiver | 0 | nominal | cm_error_mv | -1.1675 | input_common_mode | -10 to 10 mV | met |
| receiver | 0 | nominal | vcm_v | 0.59171 |  |  | no limit |
| receiver | 0 | nominal | loop_delay_ps | 274.6 |  |  | no limit |
| receiver | 0 | nominal | tail1_min_v | 0.29299 | tail1_headroom | at least 0.16 V | met |
| receiver | 0 | nominal | sink_min_v | 0.48893 |  |  | no limit |
| receiver | 0 | nominal | source_vsd_min_v | 0.37327 | source_headroom | at least 0.25 V | met |
| receiver | 0 | nominal | tune_final_v | 0.5083 |  |  | no limit |
| receiver | 0 | nominal | dump_error_max_mv | 35.831 |  |  | no limit |
| receiver | 0 | nominal | dump_follow_max_mv | 72.481 | dump_follow | at most 100 mV | met |
| receiver | 0 | nominal | bias_settle_ns | 0.15642 | bias_start | at most 2 ns | met |
| receiver | 0 | nominal | phase_ui | 0.50056 |  |  | no limit |
| receiver | 1 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 1 | nominal | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 1 | nominal | drift_ui | 0.0015566 | lock_drift | at most 0.1 UI | met |
| receiver | 1 | nominal | lock_time_ns | 12.752 | lock_time | at most 30 ns | met |
| receiver | 1 | nominal | lock_time_ns | 12.752 | lock_time_samples | at most 30 ns | met |
| receiver | 1 | nominal | duty_pct | 50.076 | duty_from_vdd | 47 to 53 % | met |
| receiver | 1 | nominal | duty_settle_cycle | 27 | duty_settle | at most 40 cycles | met |
| receiver | 1 | nominal | power_uw | 1206.7 |  |  | no limit |
| receiver | 1 | nominal | tune_overshoot_pct | 4.2998 | tune_overshoot | at most 20 % | met |
| receiver | 1 | nominal | cm_error_mv | 0.62239 | input_common_mode | -10 to 10 mV | met |
| receiver | 1 | nominal | vcm_v | 0.59171 |  |  | no limit |
| receiver | 1 | nominal | loop_delay_ps | 278.32 |  |  | no limit |
| receiver | 1 | nominal | tail1_min_v | 0.29823 | tail1_headroom | at least 0.16 V | met |
| receiver | 1 | nominal | sink_min_v | 0.49229 |  |  | no limit |
| receiver | 1 | nominal | source_vsd_min_v | 0.3701 | source_headroom | at least 0.25 V | met |
| receiver | 1 | nominal | tune_final_v | 0.50721 |  |  | no limit |
| receiver | 1 | nominal | dump_error_max_mv | 35.822 |  |  | no limit |
| receiver | 1 | nominal | dump_follow_max_mv | 43.094 | dump_follow | at most 100 mV | met |
| receiver | 1 | nominal | bias_settle_ns | 0.14733 | bias_start | at most 2 ns | met |
| receiver | 1 | nominal | phase_ui | 0.50108 |  |  | no limit |
| jitter |  | nominal | below_s | 3.0312e-08 |  |  | no limit |
| jitter |  | nominal | above_s | 3.0398e-08 |  |  | no limit |
| jitter |  | nominal | slope_v_per_ns | 1.1569 |  |  | no limit |
| jitter |  | nominal | falling_s | 3.0863e-08 |  |  | no limit |
| jitter |  | nominal | opening_s | 3.113e-08 |  |  | no limit |
| jitter |  | nominal | rising_s | 3.0354e-08 |  |  | no limit |
| jitter |  | nominal | loop_delay_ps | 266.91 |  |  | no limit |
| jitter |  | nominal | light_ps | 138.83 |  |  | no limit |
| jitter |  | nominal | offset_mv | -0.27029 |  |  | no limit |
| jitter |  | nominal | lock_offset_mv | -1.8108 |  |  | no limit |
| jitter |  | nominal | lock_tune_v | 0.51892 |  |  | no limit |
| jitter |  | nominal | noise_uv | 2448.1 |  |  | no limit |
| jitter |  | nominal | jitter_open_ps | 2.1162 |  |  | no limit |
| jitter |  | nominal | shot_density_ratio | 1 |  |  | no limit |
| jitter |  | nominal | jitter_shot_ps | 0.7156 |  |  | no limit |
| jitter |  | nominal | jitter_reset_ps | 0.57251 |  |  | no limit |
| jitter |  | nominal | jitter_tune_ps | 0.25823 |  |  | no limit |
| jitter |  | nominal | jitter_ps | 2.3205 | jitter | at most 3 ps | met |
| cm_servo |  | nominal | tune_v_reset_closed | 0.51889 |  |  | no limit |
| cm_servo |  | nominal | offset_mv_reset_closed | -1.8111 |  |  | no limit |
| cm_servo |  | nominal | cm_error_mv_reset_closed | -0.37506 |  |  | no limit |
| cm_servo |  | nominal | tune_v_averaged | 0.51068 |  |  | no limit |
| cm_servo |  | nominal | offset_mv_averaged | -1.8932 |  |  | no limit |
| cm_servo |  | nominal | cm_error_mv_averaged | -0.45367 |  |  | no limit |
| cm_servo |  | nominal | dc_gain_db_reset_closed | 50.062 |  |  | no limit |
| cm_servo |  | nominal | crossover_hz_reset_closed | 1.3e+07 |  |  | no limit |
| cm_servo |  | nominal | crossover_phase_reset_closed | -107.07 |  |  | no limit |
| cm_servo |  | nominal | phase_margin_deg_reset_closed | 72.931 | cm_servo_reset_closed | at least 60 deg | met |
| cm_servo |  | nominal | dc_gain_db_averaged | 50.233 |  |  | no limit |
| cm_servo |  | nominal | crossover_hz_averaged | 1.3332e+07 |  |  | no limit |
| cm_servo |  | nominal | crossover_phase_averaged | -107.43 |  |  | no limit |
| cm_servo |  | nominal | phase_margin_deg_averaged | 72.573 | cm_servo_averaged | at least 60 deg | met |
| cm_servo |  | nominal | phase_margin_deg | 72.573 | cm_servo_stability | at least 60 deg | met |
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
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | crossover_phase_follower | -113.44 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | phase_margin_deg_follower | 66.555 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | phase_margin_deg | 66.555 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | tune_v | 0.45 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | dump_error_mv | 20.266 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | dc_gain_db_follower | 25.172 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | crossover_hz_follower | 3.3272e+08 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | crossover_phase_follower | -100.45 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | phase_margin_deg_follower | 79.55 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | phase_margin_deg | 79.55 | dump_follower_acquisition | at least 60 deg | met |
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
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | phase_margin_deg_follower | 67.481 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | phase_margin_deg | 67.481 | dump_follower_acquisition | at least 60 deg | met |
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
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | crossover_hz_follower | 3.5461e+08 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | crossover_phase_follower | -91.821 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | phase_margin_deg_follower | 88.179 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | phase_margin_deg | 88.179 | dump_follower_acquisition | at least 60 deg | met |
| disabled |  | nominal | supply_a | 2.4191e-05 |  |  | no limit |
| disabled |  | nominal | out_max_v | 2.1956e-06 | disabled_out | at most 0.12 V | met |
| disabled |  | nominal | reset_max_v | 3.7125e-05 | disabled_reset | at most 0.12 V | met |
| disabled |  | nominal | vcm_v | 0.22766 |  |  | no limit |
| disabled |  | nominal | input_cm_v | 0.24085 |  |  | no limit |
| disabled |  | nominal | supply_ua | 24.191 | disabled_supply | at most 25 uA | met |
| disabled |  | nominal | input_cm_error_mv | 13.187 |  |  | no limit |

## ff_cold_high

| bench | tune start | run | figure | value | row | limit | status |
|---|---|---|---|---|---|---|---|
| receiver | 0 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 0 | nominal | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 0 | nominal | drift_ui | 0.00091634 | lock_drift | at most 0.1 UI | met |
| receiver | 0 | nominal | lock_time_ns | 14.589 | lock_time | at most 30 ns | met |
| receiver | 0 | nominal | lock_time_ns | 14.589 | lock_time_samples | at most 30 ns | met |
| receiver | 0 | nominal | duty_pct | 48.924 | duty_cycle | 47 to 53 % | met |
| receiver | 0 | nominal | duty_settle_cycle | 26 | duty_settle | at most 40 cycles | met |
| receiver | 0 | nominal | power_uw | 1716.7 |  |  | no limit |
| receiver | 0 | nominal | tune_overshoot_pct | 10.493 | tune_overshoot | at most 20 % | met |
| receiver | 0 | nominal | cm_error_mv | -0.67632 | input_common_mode | -10 to 10 mV | met |
| receiver | 0 | nominal | vcm_v | 0.72375 |  |  | no limit |
| receiver | 0 | nominal | loop_delay_ps | 213.99 |  |  | no limit |
| receiver | 0 | nominal | tail1_min_v | 0.45179 | tail1_headroom | at least 0.16 V | met |
| receiver | 0 | nominal | sink_min_v | 0.62848 |  |  | no limit |
| receiver | 0 | nominal | source_vsd_min_v | 0.47929 | source_headroom | at least 0.25 V | met |
| receiver | 0 | nominal | tune_final_v | 0.50868 |  |  | no limit |
| receiver | 0 | nominal | dump_error_max_mv | 39.527 |  |  | no limit |
| receiver | 0 | nominal | dump_follow_max_mv | 66.77 | dump_follow | at most 100 mV | met |
| receiver | 0 | nominal | bias_settle_ns | 0.19053 | bias_start | at most 2 ns | met |
| receiver | 0 | nominal | phase_ui | 0.40281 |  |  | no limit |
| receiver | 1 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 1 | nominal | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 1 | nominal | drift_ui | 0.00092147 | lock_drift | at most 0.1 UI | met |
| receiver | 1 | nominal | lock_time_ns | 12.657 | lock_time | at most 30 ns | met |
| receiver | 1 | nominal | lock_time_ns | 12.657 | lock_time_samples | at most 30 ns | met |
| receiver | 1 | nominal | duty_pct | 48.915 | duty_from_vdd | 47 to 53 % | met |
| receiver | 1 | nominal | duty_settle_cycle | 23 | duty_settle | at most 40 cycles | met |
| receiver | 1 | nominal | power_uw | 1715.3 |  |  | no limit |
| receiver | 1 | nominal | tune_overshoot_pct | 4.2424 | tune_overshoot | at most 20 % | met |
| receiver | 1 | nominal | cm_error_mv | -0.60007 | input_common_mode | -10 to 10 mV | met |
| receiver | 1 | nominal | vcm_v | 0.72372 |  |  | no limit |
| receiver | 1 | nominal | loop_delay_ps | 202.48 |  |  | no limit |
| receiver | 1 | nominal | tail1_min_v | 0.46228 | tail1_headroom | at least 0.16 V | met |
| receiver | 1 | nominal | sink_min_v | 0.61993 |  |  | no limit |
| receiver | 1 | nominal | source_vsd_min_v | 0.4749 | source_headroom | at least 0.25 V | met |
| receiver | 1 | nominal | tune_final_v | 0.51135 |  |  | no limit |
| receiver | 1 | nominal | dump_error_max_mv | 39.406 |  |  | no limit |
| receiver | 1 | nominal | dump_follow_max_mv | 58.393 | dump_follow | at most 100 mV | met |
| receiver | 1 | nominal | bias_settle_ns | 0.19323 | bias_start | at most 2 ns | met |
| receiver | 1 | nominal | phase_ui | 0.40148 |  |  | no limit |
| jitter |  | nominal | below_s | 3.0309e-08 |  |  | no limit |
| jitter |  | nominal | above_s | 3.04e-08 |  |  | no limit |
| jitter |  | nominal | slope_v_per_ns | 1.1056 |  |  | no limit |
| jitter |  | nominal | falling_s | 3.0792e-08 |  |  | no limit |
| jitter |  | nominal | opening_s | 3.1033e-08 |  |  | no limit |
| jitter |  | nominal | rising_s | 3.0354e-08 |  |  | no limit |
| jitter |  | nominal | loop_delay_ps | 241.16 |  |  | no limit |
| jitter |  | nominal | light_ps | 138.56 |  |  | no limit |
| jitter |  | nominal | offset_mv | -0.16625 |  |  | no limit |
| jitter |  | nominal | lock_offset_mv | -1.9152 |  |  | no limit |
| jitter |  | nominal | lock_tune_v | 0.50848 |  |  | no limit |
| jitter |  | nominal | noise_uv | 2526.9 |  |  | no limit |
| jitter |  | nominal | jitter_open_ps | 2.2856 |  |  | no limit |
| jitter |  | nominal | shot_density_ratio | 1 |  |  | no limit |
| jitter |  | nominal | jitter_shot_ps | 0.7148 |  |  | no limit |
| jitter |  | nominal | jitter_reset_ps | 0.56395 |  |  | no limit |
| jitter |  | nominal | jitter_tune_ps | 0.33529 |  |  | no limit |
| jitter |  | nominal | jitter_ps | 2.483 | jitter | at most 3 ps | met |
| cm_servo |  | nominal | tune_v_reset_closed | 0.50843 |  |  | no limit |
| cm_servo |  | nominal | offset_mv_reset_closed | -1.9157 |  |  | no limit |
| cm_servo |  | nominal | cm_error_mv_reset_closed | 0.094205 |  |  | no limit |
| cm_servo |  | nominal | tune_v_averaged | 0.50164 |  |  | no limit |
| cm_servo |  | nominal | offset_mv_averaged | -1.9836 |  |  | no limit |
| cm_servo |  | nominal | cm_error_mv_averaged | 0.05929 |  |  | no limit |
| cm_servo |  | nominal | dc_gain_db_reset_closed | 56.431 |  |  | no limit |
| cm_servo |  | nominal | crossover_hz_reset_closed | 2.8742e+07 |  |  | no limit |
| cm_servo |  | nominal | crossover_phase_reset_closed | -112.29 |  |  | no limit |
| cm_servo |  | nominal | phase_margin_deg_reset_closed | 67.708 | cm_servo_reset_closed | at least 60 deg | met |
| cm_servo |  | nominal | dc_gain_db_averaged | 56.168 |  |  | no limit |
| cm_servo |  | nominal | crossover_hz_averaged | 2.8978e+07 |  |  | no limit |
| cm_servo |  | nominal | crossover_phase_averaged | -113.19 |  |  | no limit |
| cm_servo |  | nominal | phase_margin_deg_averaged | 66.812 | cm_servo_averaged | at least 60 deg | met |
| cm_servo |  | nominal | phase_margin_deg | 66.812 | cm_servo_stability | at least 60 deg | met |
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
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | crossover_hz_follower | 4.9396e+08 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | crossover_phase_follower | -103.05 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | phase_margin_deg_follower | 76.954 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | phase_margin_deg | 76.954 | dump_follower_acquisition | at least 60 deg | met |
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
| disabled |  | nominal | supply_a | 2.4471e-05 |  |  | no limit |
| disabled |  | nominal | out_max_v | 1.1088e-06 | disabled_out | at most 0.12 V | met |
| disabled |  | nominal | reset_max_v | 2.3346e-05 | disabled_reset | at most 0.12 V | met |
| disabled |  | nominal | vcm_v | 0.26895 |  |  | no limit |
| disabled |  | nominal | input_cm_v | 0.29364 |  |  | no limit |
| disabled |  | nominal | supply_ua | 24.471 | disabled_supply | at most 25 uA | met |
| disabled |  | nominal | input_cm_error_mv | 24.697 |  |  | no limit |
| receiver | 0 | 10 samples | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 0 | 10 samples | drift_ui | 0.00063168 to 0.001207 (sigma 0.000167) |  |  | no limit |
| receiver | 0 | 10 samples | lock_time_ns | 13.562 to 15.588 (sigma 0.574) | lock_time_samples | at most 30 ns | met |
| receiver | 0 | 10 samples | duty_pct | 47.95 to 50.762 (sigma 0.741) | duty_cycle | 47 to 53 % | met |
| receiver | 0 | 10 samples | duty_settle_cycle | 26 to 27 (sigma 0.527) | duty_settle | at most 40 cycles | met |
| receiver | 0 | 10 samples | power_uw | 1604.5 to 1794.5 (sigma 55.2) |  |  | no limit |
| receiver | 0 | 10 samples | tune_overshoot_pct | 7.9108 to 12.053 (sigma 1.33) |  |  | no limit |
| receiver | 0 | 10 samples | cm_error_mv | -7.3317 to 6.7196 (sigma 4.54) |  |  | no limit |
| receiver | 0 | 10 samples | vcm_v | 0.72118 to 0.72633 (sigma 0.00144) |  |  | no limit |
| receiver | 0 | 10 samples | loop_delay_ps | 207.73 to 242.07 (sigma 10.3) |  |  | no limit |
| receiver | 0 | 10 samples | tail1_min_v | 0.43293 to 0.47932 (sigma 0.0155) | tail1_headroom | at least 0.16 V | met |
| receiver | 0 | 10 samples | sink_min_v | 0.6124 to 0.64666 (sigma 0.0106) |  |  | no limit |
| receiver | 0 | 10 samples | source_vsd_min_v | 0.45844 to 0.5023 (sigma 0.0116) | source_headroom | at least 0.25 V | met |
| receiver | 0 | 10 samples | tune_final_v | 0.4983 to 0.51542 (sigma 0.00567) |  |  | no limit |
| receiver | 0 | 10 samples | dump_error_max_mv | 36.563 to 52.169 (sigma 5.67) |  |  | no limit |
| receiver | 0 | 10 samples | dump_follow_max_mv | 54.518 to 70.587 (sigma 5.59) | dump_follow | at most 100 mV | met |
| receiver | 0 | 10 samples | bias_settle_ns | 0.17342 to 0.20625 (sigma 0.0103) |  |  | no limit |
| receiver | 0 | 10 samples | phase_ui | 0.38414 to 0.42794 (sigma 0.0129) |  |  | no limit |

## ss_cold_high

| bench | tune start | run | figure | value | row | limit | status |
|---|---|---|---|---|---|---|---|
| receiver | 0 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 0 | nominal | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 0 | nominal | drift_ui | 0.0020629 | lock_drift | at most 0.1 UI | met |
| receiver | 0 | nominal | lock_time_ns | 16.679 | lock_time | at most 30 ns | met |
| receiver | 0 | nominal | lock_time_ns | 16.679 | lock_time_samples | at most 30 ns | met |
| receiver | 0 | nominal | duty_pct | 50.275 | duty_cycle | 47 to 53 % | met |
| receiver | 0 | nominal | duty_settle_cycle | 29 | duty_settle | at most 40 cycles | met |
| receiver | 0 | nominal | power_uw | 1592.1 |  |  | no limit |
| receiver | 0 | nominal | tune_overshoot_pct | 11.855 | tune_overshoot | at most 20 % | met |
| receiver | 0 | nominal | cm_error_mv | -0.44561 | input_common_mode | -10 to 10 mV | met |
| receiver | 0 | nominal | vcm_v | 0.7229 |  |  | no limit |
| receiver | 0 | nominal | loop_delay_ps | 279.91 |  |  | no limit |
| receiver | 0 | nominal | tail1_min_v | 0.36691 | tail1_headroom | at least 0.16 V | met |
| receiver | 0 | nominal | sink_min_v | 0.63234 |  |  | no limit |
| receiver | 0 | nominal | source_vsd_min_v | 0.49124 | source_headroom | at least 0.25 V | met |
| receiver | 0 | nominal | tune_final_v | 0.61325 |  |  | no limit |
| receiver | 0 | nominal | dump_error_max_mv | 39.219 |  |  | no limit |
| receiver | 0 | nominal | dump_follow_max_mv | 60.113 | dump_follow | at most 100 mV | met |
| receiver | 0 | nominal | bias_settle_ns | 0.1791 | bias_start | at most 2 ns | met |
| receiver | 0 | nominal | phase_ui | 0.47681 |  |  | no limit |
| receiver | 1 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 1 | nominal | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 1 | nominal | drift_ui | 0.0028614 | lock_drift | at most 0.1 UI | met |
| receiver | 1 | nominal | lock_time_ns | 12.714 | lock_time | at most 30 ns | met |
| receiver | 1 | nominal | lock_time_ns | 12.714 | lock_time_samples | at most 30 ns | met |
| receiver | 1 | nominal | duty_pct | 50.242 | duty_from_vdd | 47 to 53 % | met |
| receiver | 1 | nominal | duty_settle_cycle | 26 | duty_settle | at most 40 cycles | met |
| receiver | 1 | nominal | power_uw | 1590.3 |  |  | no limit |
| receiver | 1 | nominal | tune_overshoot_pct | 4.5949 | tune_overshoot | at most 20 % | met |
| receiver | 1 | nominal | cm_error_mv | -0.19876 | input_common_mode | -10 to 10 mV | met |
| receiver | 1 | nominal | vcm_v | 0.7229 |  |  | no limit |
| receiver | 1 | nominal | loop_delay_ps | 251.21 |  |  | no limit |
| receiver | 1 | nominal | tail1_min_v | 0.38315 | tail1_headroom | at least 0.16 V | met |
| receiver | 1 | nominal | sink_min_v | 0.61663 |  |  | no limit |
| receiver | 1 | nominal | source_vsd_min_v | 0.4765 | source_headroom | at least 0.25 V | met |
| receiver | 1 | nominal | tune_final_v | 0.61729 |  |  | no limit |
| receiver | 1 | nominal | dump_error_max_mv | 45.785 |  |  | no limit |
| receiver | 1 | nominal | dump_follow_max_mv | 72.904 | dump_follow | at most 100 mV | met |
| receiver | 1 | nominal | bias_settle_ns | 0.17433 | bias_start | at most 2 ns | met |
| receiver | 1 | nominal | phase_ui | 0.47508 |  |  | no limit |
| jitter |  | nominal | below_s | 3.0322e-08 |  |  | no limit |
| jitter |  | nominal | above_s | 3.041e-08 |  |  | no limit |
| jitter |  | nominal | slope_v_per_ns | 1.1361 |  |  | no limit |
| jitter |  | nominal | falling_s | 3.0856e-08 |  |  | no limit |
| jitter |  | nominal | opening_s | 3.1115e-08 |  |  | no limit |
| jitter |  | nominal | rising_s | 3.0365e-08 |  |  | no limit |
| jitter |  | nominal | loop_delay_ps | 258.55 |  |  | no limit |
| jitter |  | nominal | light_ps | 150.36 |  |  | no limit |
| jitter |  | nominal | offset_mv | -0.079928 |  |  | no limit |
| jitter |  | nominal | lock_offset_mv | -0.73273 |  |  | no limit |
| jitter |  | nominal | lock_tune_v | 0.62673 |  |  | no limit |
| jitter |  | nominal | noise_uv | 2940.4 |  |  | no limit |
| jitter |  | nominal | jitter_open_ps | 2.5881 |  |  | no limit |
| jitter |  | nominal | shot_density_ratio | 1 |  |  | no limit |
| jitter |  | nominal | jitter_shot_ps | 0.74899 |  |  | no limit |
| jitter |  | nominal | jitter_reset_ps | 0.55885 |  |  | no limit |
| jitter |  | nominal | jitter_tune_ps | 0.29862 |  |  | no limit |
| jitter |  | nominal | jitter_ps | 2.7678 | jitter | at most 3 ps | met |
| cm_servo |  | nominal | tune_v_reset_closed | 0.62664 |  |  | no limit |
| cm_servo |  | nominal | offset_mv_reset_closed | -0.73358 |  |  | no limit |
| cm_servo |  | nominal | cm_error_mv_reset_closed | -0.14044 |  |  | no limit |
| cm_servo |  | nominal | tune_v_averaged | 0.62032 |  |  | no limit |
| cm_servo |  | nominal | offset_mv_averaged | -0.79678 |  |  | no limit |
| cm_servo |  | nominal | cm_error_mv_averaged | -0.18528 |  |  | no limit |
| cm_servo |  | nominal | dc_gain_db_reset_closed | 58.656 |  |  | no limit |
| cm_servo |  | nominal | crossover_hz_reset_closed | 2.3744e+07 |  |  | no limit |
| cm_servo |  | nominal | crossover_phase_reset_closed | -114.61 |  |  | no limit |
| cm_servo |  | nominal | phase_margin_deg_reset_closed | 65.385 | cm_servo_reset_closed | at least 60 deg | met |
| cm_servo |  | nominal | dc_gain_db_averaged | 58.975 |  |  | no limit |
| cm_servo |  | nominal | crossover_hz_averaged | 2.4427e+07 |  |  | no limit |
| cm_servo |  | nominal | crossover_phase_averaged | -117.02 |  |  | no limit |
| cm_servo |  | nominal | phase_margin_deg_averaged | 62.977 | cm_servo_averaged | at least 60 deg | met |
| cm_servo |  | nominal | phase_margin_deg | 62.977 | cm_servo_stability | at least 60 deg | met |
| dump_follower |  | nominal | tune_v | 0.62673 |  |  | no limit |
| dump_follower |  | nominal | dump_error_mv | 6.29 |  |  | no limit |
| dump_follower |  | nominal | dc_gain_db_follower | 27.298 |  |  | no limit |
| dump_follower |  | nominal | crossover_hz_follower | 4.4901e+08 |  |  | no limit |
| dump_follower |  | nominal | crossover_phase_follower | -83.685 |  |  | no limit |
| dump_follower |  | nominal | phase_margin_deg_follower | 96.315 |  |  | no limit |
| dump_follower |  | nominal | phase_margin_deg | 96.315 | dump_follower_stability | at least 60 deg | met |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | tune_v | 0.15 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | dump_error_mv | 66.743 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | dc_gain_db_follower | 19.953 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | crossover_hz_follower | 3.1731e+08 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | crossover_phase_follower | -94.331 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | phase_margin_deg_follower | 85.669 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | phase_margin_deg | 85.669 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | tune_v | 0.3 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | dump_error_mv | 52.964 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | dc_gain_db_follower | 22.247 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | crossover_hz_follower | 3.4377e+08 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | crossover_phase_follower | -94.422 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | phase_margin_deg_follower | 85.578 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | phase_margin_deg | 85.578 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | tune_v | 0.45 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | dump_error_mv | 30.638 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | dc_gain_db_follower | 24.996 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | crossover_hz_follower | 4.5519e+08 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | crossover_phase_follower | -105.99 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | phase_margin_deg_follower | 74.005 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | phase_margin_deg | 74.005 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | tune_v | 0.8 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | dump_error_mv | 18.265 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | dc_gain_db_follower | 27.695 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | crossover_hz_follower | 5.2274e+08 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | crossover_phase_follower | -82.752 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | phase_margin_deg_follower | 97.248 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | phase_margin_deg | 97.248 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | tune_v | 0.15 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | dump_error_mv | 19.659 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | dc_gain_db_follower | 15.688 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | crossover_hz_follower | 3.3437e+08 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | crossover_phase_follower | -87.343 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | phase_margin_deg_follower | 92.657 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | phase_margin_deg | 92.657 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | tune_v | 0.3 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | dump_error_mv | 4.509 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | dc_gain_db_follower | 22.028 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | crossover_hz_follower | 4.0022e+08 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | crossover_phase_follower | -92.546 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | phase_margin_deg_follower | 87.454 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | phase_margin_deg | 87.454 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | tune_v | 0.45 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | dump_error_mv | -8.5856 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | dc_gain_db_follower | 24.445 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | crossover_hz_follower | 4.2628e+08 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | crossover_phase_follower | -102.58 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | phase_margin_deg_follower | 77.416 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | phase_margin_deg | 77.416 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | tune_v | 0.8 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | dump_error_mv | -31.77 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | dc_gain_db_follower | 27.41 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | crossover_hz_follower | 5.0701e+08 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | crossover_phase_follower | -84.097 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | phase_margin_deg_follower | 95.903 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | phase_margin_deg | 95.903 | dump_follower_acquisition | at least 60 deg | met |
| disabled |  | nominal | supply_a | 2.2999e-05 |  |  | no limit |
| disabled |  | nominal | out_max_v | 5.0991e-07 | disabled_out | at most 0.12 V | met |
| disabled |  | nominal | reset_max_v | 2.2282e-05 | disabled_reset | at most 0.12 V | met |
| disabled |  | nominal | vcm_v | 0.17427 |  |  | no limit |
| disabled |  | nominal | input_cm_v | 0.22446 |  |  | no limit |
| disabled |  | nominal | supply_ua | 22.999 | disabled_supply | at most 25 uA | met |
| disabled |  | nominal | input_cm_error_mv | 50.192 |  |  | no limit |

## ss_bcs

| bench | tune start | run | figure | value | row | limit | status |
|---|---|---|---|---|---|---|---|
| receiver | 0 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 0 | nominal | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 0 | nominal | drift_ui | 0.0031897 | lock_drift | at most 0.1 UI | met |
| receiver | 0 | nominal | lock_time_ns | 21.819 | lock_time | at most 30 ns | met |
| receiver | 0 | nominal | lock_time_ns | 21.819 | lock_time_samples | at most 30 ns | met |
| receiver | 0 | nominal | duty_pct | 50.21 | duty_cycle | 47 to 53 % | met |
| receiver | 0 | nominal | duty_settle_cycle | 31 | duty_settle | at most 40 cycles | met |
| receiver | 0 | nominal | power_uw | 1114.1 |  |  | no limit |
| receiver | 0 | nominal | tune_overshoot_pct | 18.476 | tune_overshoot | at most 20 % | met |
| receiver | 0 | nominal | cm_error_mv | -1.2155 | input_common_mode | -10 to 10 mV | met |
| receiver | 0 | nominal | vcm_v | 0.59149 |  |  | no limit |
| receiver | 0 | nominal | loop_delay_ps | 389 |  |  | no limit |
| receiver | 0 | nominal | tail1_min_v | 0.14965 | tail1_headroom | at least 0.16 V | missed |
| receiver | 0 | nominal | sink_min_v | 0.50247 |  |  | no limit |
| receiver | 0 | nominal | source_vsd_min_v | 0.41083 | source_headroom | at least 0.25 V | met |
| receiver | 0 | nominal | tune_final_v | 0.59675 |  |  | no limit |
| receiver | 0 | nominal | dump_error_max_mv | 45.234 |  |  | no limit |
| receiver | 0 | nominal | dump_follow_max_mv | 77.482 | dump_follow | at most 100 mV | met |
| receiver | 0 | nominal | bias_settle_ns | 0.19745 | bias_start | at most 2 ns | met |
| receiver | 0 | nominal | phase_ui | 0.67874 |  |  | no limit |
| receiver | 1 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 1 | nominal | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 1 | nominal | drift_ui | 0.0049855 | lock_drift | at most 0.1 UI | met |
| receiver | 1 | nominal | lock_time_ns | 14.937 | lock_time | at most 30 ns | met |
| receiver | 1 | nominal | lock_time_ns | 14.937 | lock_time_samples | at most 30 ns | met |
| receiver | 1 | nominal | duty_pct | 50.206 | duty_from_vdd | 47 to 53 % | met |
| receiver | 1 | nominal | duty_settle_cycle | 30 | duty_settle | at most 40 cycles | met |
| receiver | 1 | nominal | power_uw | 1113.1 |  |  | no limit |
| receiver | 1 | nominal | tune_overshoot_pct | 25.098 | tune_overshoot | at most 20 % | missed |
| receiver | 1 | nominal | cm_error_mv | -1.4992 | input_common_mode | -10 to 10 mV | met |
| receiver | 1 | nominal | vcm_v | 0.59147 |  |  | no limit |
| receiver | 1 | nominal | loop_delay_ps | 388.64 |  |  | no limit |
| receiver | 1 | nominal | tail1_min_v | 0.15379 | tail1_headroom | at least 0.16 V | missed |
| receiver | 1 | nominal | sink_min_v | 0.50112 |  |  | no limit |
| receiver | 1 | nominal | source_vsd_min_v | 0.4106 | source_headroom | at least 0.25 V | met |
| receiver | 1 | nominal | tune_final_v | 0.59688 |  |  | no limit |
| receiver | 1 | nominal | dump_error_max_mv | 45.221 |  |  | no limit |
| receiver | 1 | nominal | dump_follow_max_mv | 81.28 | dump_follow | at most 100 mV | met |
| receiver | 1 | nominal | bias_settle_ns | 0.19594 | bias_start | at most 2 ns | met |
| receiver | 1 | nominal | phase_ui | 0.67897 |  |  | no limit |
| jitter |  | nominal | below_s | 3.0348e-08 |  |  | no limit |
| jitter |  | nominal | above_s | 3.042e-08 |  |  | no limit |
| jitter |  | nominal | slope_v_per_ns | 1.3753 |  |  | no limit |
| jitter |  | nominal | falling_s | 3.0987e-08 |  |  | no limit |
| jitter |  | nominal | opening_s | 3.1295e-08 |  |  | no limit |
| jitter |  | nominal | rising_s | 3.0383e-08 |  |  | no limit |
| jitter |  | nominal | loop_delay_ps | 307.73 |  |  | no limit |
| jitter |  | nominal | light_ps | 168.41 |  |  | no limit |
| jitter |  | nominal | offset_mv | -0.25641 |  |  | no limit |
| jitter |  | nominal | lock_offset_mv | -0.72024 |  |  | no limit |
| jitter |  | nominal | lock_tune_v | 0.62798 |  |  | no limit |
| jitter |  | nominal | noise_uv | 2416.4 |  |  | no limit |
| jitter |  | nominal | jitter_open_ps | 1.7569 |  |  | no limit |
| jitter |  | nominal | shot_density_ratio | 1 |  |  | no limit |
| jitter |  | nominal | jitter_shot_ps | 0.79813 |  |  | no limit |
| jitter |  | nominal | jitter_reset_ps | 0.59237 |  |  | no limit |
| jitter |  | nominal | jitter_tune_ps | 0.35132 |  |  | no limit |
| jitter |  | nominal | jitter_ps | 2.0489 | jitter | at most 3 ps | met |
| cm_servo |  | nominal | tune_v_reset_closed | 0.62788 |  |  | no limit |
| cm_servo |  | nominal | offset_mv_reset_closed | -0.72118 |  |  | no limit |
| cm_servo |  | nominal | cm_error_mv_reset_closed | -0.58244 |  |  | no limit |
| cm_servo |  | nominal | tune_v_averaged | 0.62039 |  |  | no limit |
| cm_servo |  | nominal | offset_mv_averaged | -0.79611 |  |  | no limit |
| cm_servo |  | nominal | cm_error_mv_averaged | -0.63896 |  |  | no limit |
| cm_servo |  | nominal | dc_gain_db_reset_closed | 55.138 |  |  | no limit |
| cm_servo |  | nominal | crossover_hz_reset_closed | 1.9877e+07 |  |  | no limit |
| cm_servo |  | nominal | crossover_phase_reset_closed | -108.79 |  |  | no limit |
| cm_servo |  | nominal | phase_margin_deg_reset_closed | 71.207 | cm_servo_reset_closed | at least 60 deg | met |
| cm_servo |  | nominal | dc_gain_db_averaged | 55.697 |  |  | no limit |
| cm_servo |  | nominal | crossover_hz_averaged | 2.0498e+07 |  |  | no limit |
| cm_servo |  | nominal | crossover_phase_averaged | -109.9 |  |  | no limit |
| cm_servo |  | nominal | phase_margin_deg_averaged | 70.096 | cm_servo_averaged | at least 60 deg | met |
| cm_servo |  | nominal | phase_margin_deg | 70.096 | cm_servo_stability | at least 60 deg | met |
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
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | crossover_hz_follower | 3.4446e+08 |  |  | no limit |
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
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | crossover_hz_follower | 4.1216e+08 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | crossover_phase_follower | -91.063 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | phase_margin_deg_follower | 88.937 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | phase_margin_deg | 88.937 | dump_follower_acquisition | at least 60 deg | met |
| disabled |  | nominal | supply_a | 2.325e-05 |  |  | no limit |
| disabled |  | nominal | out_max_v | 4.4508e-07 | disabled_out | at most 0.12 V | met |
| disabled |  | nominal | reset_max_v | 3.137e-05 | disabled_reset | at most 0.12 V | met |
| disabled |  | nominal | vcm_v | 0.2221 |  |  | no limit |
| disabled |  | nominal | input_cm_v | 0.24509 |  |  | no limit |
| disabled |  | nominal | supply_ua | 23.25 | disabled_supply | at most 25 uA | met |
| disabled |  | nominal | input_cm_error_mv | 22.99 |  |  | no limit |

## ff_wcs

| bench | tune start | run | figure | value | row | limit | status |
|---|---|---|---|---|---|---|---|
| receiver | 0 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 0 | nominal | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 0 | nominal | drift_ui | 0.00057304 | lock_drift | at most 0.1 UI | met |
| receiver | 0 | nominal | lock_time_ns | 18.573 | lock_time | at most 30 ns | met |
| receiver | 0 | nominal | lock_time_ns | 18.573 | lock_time_samples | at most 30 ns | met |
| receiver | 0 | nominal | duty_pct | 48.749 | duty_cycle | 47 to 53 % | met |
| receiver | 0 | nominal | duty_settle_cycle | 28 | duty_settle | at most 40 cycles | met |
| receiver | 0 | nominal | power_uw | 1703.7 |  |  | no limit |
| receiver | 0 | nominal | tune_overshoot_pct | 2.8899 | tune_overshoot | at most 20 % | met |
| receiver | 0 | nominal | cm_error_mv | 0.27232 | input_common_mode | -10 to 10 mV | met |
| receiver | 0 | nominal | vcm_v | 0.72308 |  |  | no limit |
| receiver | 0 | nominal | loop_delay_ps | 219.12 |  |  | no limit |
| receiver | 0 | nominal | tail1_min_v | 0.52531 | tail1_headroom | at least 0.16 V | met |
| receiver | 0 | nominal | sink_min_v | 0.62767 |  |  | no limit |
| receiver | 0 | nominal | source_vsd_min_v | 0.48532 | source_headroom | at least 0.25 V | met |
| receiver | 0 | nominal | tune_final_v | 0.5178 |  |  | no limit |
| receiver | 0 | nominal | dump_error_max_mv | 32.103 |  |  | no limit |
| receiver | 0 | nominal | dump_follow_max_mv | 81.986 | dump_follow | at most 100 mV | met |
| receiver | 0 | nominal | bias_settle_ns | 0.12678 | bias_start | at most 2 ns | met |
| receiver | 0 | nominal | phase_ui | 0.41278 |  |  | no limit |
| receiver | 1 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 1 | nominal | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 1 | nominal | drift_ui | 0.0011466 | lock_drift | at most 0.1 UI | met |
| receiver | 1 | nominal | lock_time_ns | 17.67 | lock_time | at most 30 ns | met |
| receiver | 1 | nominal | lock_time_ns | 17.67 | lock_time_samples | at most 30 ns | met |
| receiver | 1 | nominal | duty_pct | 48.783 | duty_from_vdd | 47 to 53 % | met |
| receiver | 1 | nominal | duty_settle_cycle | 35 | duty_settle | at most 40 cycles | met |
| receiver | 1 | nominal | power_uw | 1699.8 |  |  | no limit |
| receiver | 1 | nominal | tune_overshoot_pct | 2.6288 | tune_overshoot | at most 20 % | met |
| receiver | 1 | nominal | cm_error_mv | 5.5989 | input_common_mode | -10 to 10 mV | met |
| receiver | 1 | nominal | vcm_v | 0.72315 |  |  | no limit |
| receiver | 1 | nominal | loop_delay_ps | 196.23 |  |  | no limit |
| receiver | 1 | nominal | tail1_min_v | 0.53398 | tail1_headroom | at least 0.16 V | met |
| receiver | 1 | nominal | sink_min_v | 0.61843 |  |  | no limit |
| receiver | 1 | nominal | source_vsd_min_v | 0.45057 | source_headroom | at least 0.25 V | met |
| receiver | 1 | nominal | tune_final_v | 0.52177 |  |  | no limit |
| receiver | 1 | nominal | dump_error_max_mv | 37.181 |  |  | no limit |
| receiver | 1 | nominal | dump_follow_max_mv | 43.01 | dump_follow | at most 100 mV | met |
| receiver | 1 | nominal | bias_settle_ns | 0.11967 | bias_start | at most 2 ns | met |
| receiver | 1 | nominal | phase_ui | 0.41106 |  |  | no limit |
| jitter |  | nominal | below_s | 3.0327e-08 |  |  | no limit |
| jitter |  | nominal | above_s | 3.0421e-08 |  |  | no limit |
| jitter |  | nominal | slope_v_per_ns | 1.0592 |  |  | no limit |
| jitter |  | nominal | falling_s | 3.0784e-08 |  |  | no limit |
| jitter |  | nominal | opening_s | 3.1047e-08 |  |  | no limit |
| jitter |  | nominal | rising_s | 3.0373e-08 |  |  | no limit |
| jitter |  | nominal | loop_delay_ps | 262.69 |  |  | no limit |
| jitter |  | nominal | light_ps | 158.15 |  |  | no limit |
| jitter |  | nominal | offset_mv | -0.11767 |  |  | no limit |
| jitter |  | nominal | lock_offset_mv | -1.7895 |  |  | no limit |
| jitter |  | nominal | lock_tune_v | 0.52105 |  |  | no limit |
| jitter |  | nominal | noise_uv | 2669.4 |  |  | no limit |
| jitter |  | nominal | jitter_open_ps | 2.5202 |  |  | no limit |
| jitter |  | nominal | shot_density_ratio | 1 |  |  | no limit |
| jitter |  | nominal | jitter_shot_ps | 0.77079 |  |  | no limit |
| jitter |  | nominal | jitter_reset_ps | 0.58957 |  |  | no limit |
| jitter |  | nominal | jitter_tune_ps | 0.23052 |  |  | no limit |
| jitter |  | nominal | jitter_ps | 2.7104 | jitter | at most 3 ps | met |
| cm_servo |  | nominal | tune_v_reset_closed | 0.52099 |  |  | no limit |
| cm_servo |  | nominal | offset_mv_reset_closed | -1.7901 |  |  | no limit |
| cm_servo |  | nominal | cm_error_mv_reset_closed | 0.1672 |  |  | no limit |
| cm_servo |  | nominal | tune_v_averaged | 0.51464 |  |  | no limit |
| cm_servo |  | nominal | offset_mv_averaged | -1.8536 |  |  | no limit |
| cm_servo |  | nominal | cm_error_mv_averaged | 0.11426 |  |  | no limit |
| cm_servo |  | nominal | dc_gain_db_reset_closed | 52.744 |  |  | no limit |
| cm_servo |  | nominal | crossover_hz_reset_closed | 1.5348e+07 |  |  | no limit |
| cm_servo |  | nominal | crossover_phase_reset_closed | -103.8 |  |  | no limit |
| cm_servo |  | nominal | phase_margin_deg_reset_closed | 76.198 | cm_servo_reset_closed | at least 60 deg | met |
| cm_servo |  | nominal | dc_gain_db_averaged | 52.433 |  |  | no limit |
| cm_servo |  | nominal | crossover_hz_averaged | 1.5456e+07 |  |  | no limit |
| cm_servo |  | nominal | crossover_phase_averaged | -104.42 |  |  | no limit |
| cm_servo |  | nominal | phase_margin_deg_averaged | 75.578 | cm_servo_averaged | at least 60 deg | met |
| cm_servo |  | nominal | phase_margin_deg | 75.578 | cm_servo_stability | at least 60 deg | met |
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
| disabled |  | nominal | supply_a | 2.3917e-05 |  |  | no limit |
| disabled |  | nominal | out_max_v | 2.1929e-06 | disabled_out | at most 0.12 V | met |
| disabled |  | nominal | reset_max_v | 3.0675e-05 | disabled_reset | at most 0.12 V | met |
| disabled |  | nominal | vcm_v | 0.17924 |  |  | no limit |
| disabled |  | nominal | input_cm_v | 0.21058 |  |  | no limit |
| disabled |  | nominal | supply_ua | 23.917 | disabled_supply | at most 25 uA | met |
| disabled |  | nominal | input_cm_error_mv | 31.341 |  |  | no limit |
| receiver | 0 | 10 samples | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 0 | 10 samples | drift_ui | 0.00029803 to 0.00064641 (sigma 0.000106) |  |  | no limit |
| receiver | 0 | 10 samples | lock_time_ns | 17.496 to 19.587 (sigma 0.721) | lock_time_samples | at most 30 ns | met |
| receiver | 0 | 10 samples | duty_pct | 47.894 to 50.464 (sigma 0.691) | duty_cycle | 47 to 53 % | met |
| receiver | 0 | 10 samples | duty_settle_cycle | 27 to 32 (sigma 1.35) | duty_settle | at most 40 cycles | met |
| receiver | 0 | 10 samples | power_uw | 1619.1 to 1764.9 (sigma 42) |  |  | no limit |
| receiver | 0 | 10 samples | tune_overshoot_pct | 2.6785 to 3.0693 (sigma 0.109) |  |  | no limit |
| receiver | 0 | 10 samples | cm_error_mv | -6.9665 to 8.6899 (sigma 4.97) |  |  | no limit |
| receiver | 0 | 10 samples | vcm_v | 0.72057 to 0.72568 (sigma 0.00144) |  |  | no limit |
| receiver | 0 | 10 samples | loop_delay_ps | 208.16 to 248.01 (sigma 12.3) |  |  | no limit |
| receiver | 0 | 10 samples | tail1_min_v | 0.50773 to 0.5482 (sigma 0.0133) | tail1_headroom | at least 0.16 V | met |
| receiver | 0 | 10 samples | sink_min_v | 0.6145 to 0.64544 (sigma 0.01) |  |  | no limit |
| receiver | 0 | 10 samples | source_vsd_min_v | 0.46355 to 0.50753 (sigma 0.0122) | source_headroom | at least 0.25 V | met |
| receiver | 0 | 10 samples | tune_final_v | 0.50783 to 0.52437 (sigma 0.00564) |  |  | no limit |
| receiver | 0 | 10 samples | dump_error_max_mv | 28.992 to 45.715 (sigma 5.53) |  |  | no limit |
| receiver | 0 | 10 samples | dump_follow_max_mv | 71.264 to 85.314 (sigma 4.94) | dump_follow | at most 100 mV | met |
| receiver | 0 | 10 samples | bias_settle_ns | 0.12088 to 0.13488 (sigma 0.00472) |  |  | no limit |
| receiver | 0 | 10 samples | phase_ui | 0.3972 to 0.43139 (sigma 0.0104) |  |  | no limit |

## Runs

| log | exit status | time |
|---|---|---|
| receiver.ss_hot_low.log | 0 | 98 s |
| jitter.ss_hot_low.log | 0 | 162 s |
| cm_servo.ss_hot_low.log | 0 | 5 s |
| dump_follower.ss_hot_low.log | 0 | 13 s |
| disabled.ss_hot_low.log | 0 | 40 s |
| receiver.ff_hot_low.log | 0 | 102 s |
| jitter.ff_hot_low.log | 0 | 161 s |
| cm_servo.ff_hot_low.log | 0 | 6 s |
| dump_follower.ff_hot_low.log | 0 | 11 s |
| disabled.ff_hot_low.log | 0 | 36 s |
| receiver.ff_cold_high.log | 1 | 98 s |
| jitter.ff_cold_high.log | 0 | 162 s |
| cm_servo.ff_cold_high.log | 0 | 6 s |
| dump_follower.ff_cold_high.log | 0 | 12 s |
| disabled.ff_cold_high.log | 0 | 36 s |
| receiver.ss_cold_high.log | 1 | 94 s |
| jitter.ss_cold_high.log | 0 | 165 s |
| cm_servo.ss_cold_high.log | 0 | 6 s |
| dump_follower.ss_cold_high.log | 0 | 15 s |
| disabled.ss_cold_high.log | 0 | 35 s |
| receiver.ss_bcs.log | 1 | 79 s |
| jitter.ss_bcs.log | 0 | 136 s |
| cm_servo.ss_bcs.log | 0 | 5 s |
| dump_follower.ss_bcs.log | 0 | 14 s |
| disabled.ss_bcs.log | 0 | 34 s |
| receiver.ff_wcs.log | 1 | 85 s |
| jitter.ff_wcs.log | 0 | 167 s |
| cm_servo.ff_wcs.log | 0 | 4 s |
| dump_follower.ff_wcs.log | 0 | 12 s |
| disabled.ff_wcs.log | 0 | 36 s |
| receiver.ff_wcs.samples.log | 1 | 390 s |
| receiver.ff_cold_high.samples.log | 1 | 398 s |

