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
| ss_hot_low | missed 4 | met | met | met | met |  |
| ff_hot_low | missed 5 | met | met | met | met |  |
| ff_cold_high | missed 3 | met | missed 1 | met | met | missed 1 |
| ss_bcs | missed 5 | met | met | met | met |  |
| ff_wcs | missed 4 | met | met | met | met | missed 1 |

## Duty cycle selection

| crossing | nominal duty (%) | from 50 % (pp) | samples |
|---|---|---|---|
| ss_hot_low | 50.206 | 0.206 |  |
| ff_hot_low | 49.242 | 0.758 |  |
| ff_cold_high | 48.239 | 1.76 | run |
| ss_bcs | 50.914 | 0.914 |  |
| ff_wcs | 48.057 | 1.94 | run |

## ss_hot_low

| bench | tune start | run | figure | value | row | limit | status |
|---|---|---|---|---|---|---|---|
| receiver | 0 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 0 | nominal | drift_ui | 0.039692 | lock_drift | at most 0.1 UI | met |
| receiver | 0 | nominal | lock_time_ns | 34.869 | lock_time | at most 30 ns | missed |
| receiver | 0 | nominal | duty_pct | 50.206 | duty_cycle | 47 to 53 % | met |
| receiver | 0 | nominal | duty_settle_cycle | 45 |  |  | no limit |
| receiver | 0 | nominal | power_uw | 1119.1 |  |  | no limit |
| receiver | 0 | nominal | tune_overshoot_pct | 5.4781 | tune_overshoot | at most 20 % | met |
| receiver | 0 | nominal | cm_error_mv | -67.401 | input_common_mode | -10 to 10 mV | missed |
| receiver | 0 | nominal | vcm_v | 0.73994 |  |  | no limit |
| receiver | 0 | nominal | loop_delay_ps | 395.63 |  |  | no limit |
| receiver | 0 | nominal | tail1_min_v | 0.03986 | tail1_headroom | at least 0.16 V | missed |
| receiver | 0 | nominal | sink_min_v | 0.45418 |  |  | no limit |
| receiver | 0 | nominal | source_vsd_min_v | 0.29401 | source_headroom | at least 0.25 V | met |
| receiver | 0 | nominal | tune_final_v | 0.61644 |  |  | no limit |
| receiver | 0 | nominal | dump_error_max_mv | 25.576 |  |  | no limit |
| receiver | 0 | nominal | bias_settle_ns | 0.13149 | bias_start | at most 2 ns | met |
| receiver | 0 | nominal | phase_ui | 0.72986 |  |  | no limit |
| receiver | 1 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 1 | nominal | drift_ui | 0.029544 | lock_drift | at most 0.1 UI | met |
| receiver | 1 | nominal | lock_time_ns | 30.943 | lock_time | at most 30 ns | missed |
| receiver | 1 | nominal | duty_pct | 50.417 | duty_from_vdd | 47 to 53 % | met |
| receiver | 1 | nominal | duty_settle_cycle | 47 |  |  | no limit |
| receiver | 1 | nominal | power_uw | 1129 |  |  | no limit |
| receiver | 1 | nominal | tune_overshoot_pct | 2.7856 | tune_overshoot | at most 20 % | met |
| receiver | 1 | nominal | cm_error_mv | -2.4947 | input_common_mode | -10 to 10 mV | met |
| receiver | 1 | nominal | vcm_v | 0.739 |  |  | no limit |
| receiver | 1 | nominal | loop_delay_ps | 391.05 |  |  | no limit |
| receiver | 1 | nominal | tail1_min_v | 0.097267 |  |  | no limit |
| receiver | 1 | nominal | sink_min_v | 0.56824 |  |  | no limit |
| receiver | 1 | nominal | source_vsd_min_v | 0.27419 | source_headroom | at least 0.25 V | met |
| receiver | 1 | nominal | tune_final_v | 0.6079 |  |  | no limit |
| receiver | 1 | nominal | dump_error_max_mv | 26.731 |  |  | no limit |
| receiver | 1 | nominal | bias_settle_ns | 0.17843 | bias_start | at most 2 ns | met |
| receiver | 1 | nominal | phase_ui | 0.71785 |  |  | no limit |
| jitter |  | nominal | below_s | 3.0416e-08 |  |  | no limit |
| jitter |  | nominal | above_s | 3.0487e-08 |  |  | no limit |
| jitter |  | nominal | slope_v_per_ns | 1.4039 |  |  | no limit |
| jitter |  | nominal | falling_s | 3.0006e-08 |  |  | no limit |
| jitter |  | nominal | opening_s | 3.0352e-08 |  |  | no limit |
| jitter |  | nominal | loop_delay_ps | 345.99 |  |  | no limit |
| jitter |  | nominal | offset_mv | -0.27749 |  |  | no limit |
| jitter |  | nominal | lock_offset_mv | -0.55138 |  |  | no limit |
| jitter |  | nominal | lock_tune_v | 0.64486 |  |  | no limit |
| jitter |  | nominal | noise_uv | 1171.2 |  |  | no limit |
| jitter |  | nominal | jitter_open_ps | 0.83421 |  |  | no limit |
| jitter |  | nominal | jitter_reset_ps | 0.63903 |  |  | no limit |
| jitter |  | nominal | jitter_ps | 1.0508 | jitter | at most 3 ps | met |
| cm_servo |  | nominal | tune_v | 0.64486 |  |  | no limit |
| cm_servo |  | nominal | cm_error_mv | -0.68133 |  |  | no limit |
| cm_servo |  | nominal | dc_gain_db | 38.134 |  |  | no limit |
| cm_servo |  | nominal | crossover_hz | 5.5383e+06 |  |  | no limit |
| cm_servo |  | nominal | crossover_phase | -98.857 |  |  | no limit |
| cm_servo |  | nominal | phase_margin_deg | 81.143 | cm_servo_stability | at least 60 deg | met |
| dump_follower |  | nominal | tune_v | 0.64486 |  |  | no limit |
| dump_follower |  | nominal | dump_error_mv | 10.911 |  |  | no limit |
| dump_follower |  | nominal | dc_gain_db | 30.042 |  |  | no limit |
| dump_follower |  | nominal | crossover_hz | 1.3235e+08 |  |  | no limit |
| dump_follower |  | nominal | crossover_phase | -109.38 |  |  | no limit |
| dump_follower |  | nominal | phase_margin_deg | 70.618 | dump_follower_stability | at least 60 deg | met |
| disabled |  | nominal | supply_a | 2.2909e-05 |  |  | no limit |
| disabled |  | nominal | out_max_v | 7.7856e-08 | disabled_out | at most 0.12 V | met |
| disabled |  | nominal | reset_max_v | 8.3103e-05 | disabled_reset | at most 0.12 V | met |
| disabled |  | nominal | vcm_v | 0.65491 |  |  | no limit |
| disabled |  | nominal | input_cm_v | 0.65032 |  |  | no limit |
| disabled |  | nominal | supply_ua | 22.909 | disabled_supply | at most 25 uA | met |
| disabled |  | nominal | input_cm_error_mv | -4.5926 |  |  | no limit |

## ff_hot_low

| bench | tune start | run | figure | value | row | limit | status |
|---|---|---|---|---|---|---|---|
| receiver | 0 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 0 | nominal | drift_ui | 0.0026904 | lock_drift | at most 0.1 UI | met |
| receiver | 0 | nominal | lock_time_ns | 15.594 | lock_time | at most 30 ns | met |
| receiver | 0 | nominal | duty_pct | 49.242 | duty_cycle | 47 to 53 % | met |
| receiver | 0 | nominal | duty_settle_cycle | 39 |  |  | no limit |
| receiver | 0 | nominal | power_uw | 1225.8 |  |  | no limit |
| receiver | 0 | nominal | tune_overshoot_pct | 4.0835 | tune_overshoot | at most 20 % | met |
| receiver | 0 | nominal | cm_error_mv | -18.501 | input_common_mode | -10 to 10 mV | missed |
| receiver | 0 | nominal | vcm_v | 0.63036 |  |  | no limit |
| receiver | 0 | nominal | loop_delay_ps | 278.75 |  |  | no limit |
| receiver | 0 | nominal | tail1_min_v | 0.097463 | tail1_headroom | at least 0.16 V | missed |
| receiver | 0 | nominal | sink_min_v | 0.4207 |  |  | no limit |
| receiver | 0 | nominal | source_vsd_min_v | 0.24155 | source_headroom | at least 0.25 V | missed |
| receiver | 0 | nominal | tune_final_v | 0.51627 |  |  | no limit |
| receiver | 0 | nominal | dump_error_max_mv | 27.841 |  |  | no limit |
| receiver | 0 | nominal | bias_settle_ns | 0.22737 | bias_start | at most 2 ns | met |
| receiver | 0 | nominal | phase_ui | 0.52146 |  |  | no limit |
| receiver | 1 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 1 | nominal | drift_ui | 0.015225 | lock_drift | at most 0.1 UI | met |
| receiver | 1 | nominal | lock_time_ns | 21.786 | lock_time | at most 30 ns | met |
| receiver | 1 | nominal | duty_pct | 49.064 | duty_from_vdd | 47 to 53 % | met |
| receiver | 1 | nominal | duty_settle_cycle | 52 |  |  | no limit |
| receiver | 1 | nominal | power_uw | 1227.1 |  |  | no limit |
| receiver | 1 | nominal | tune_overshoot_pct | 2.8184 | tune_overshoot | at most 20 % | met |
| receiver | 1 | nominal | cm_error_mv | 32.428 | input_common_mode | -10 to 10 mV | missed |
| receiver | 1 | nominal | vcm_v | 0.62946 |  |  | no limit |
| receiver | 1 | nominal | loop_delay_ps | 278.1 |  |  | no limit |
| receiver | 1 | nominal | tail1_min_v | 0.13592 |  |  | no limit |
| receiver | 1 | nominal | sink_min_v | 0.48811 |  |  | no limit |
| receiver | 1 | nominal | source_vsd_min_v | 0.17042 | source_headroom | at least 0.25 V | missed |
| receiver | 1 | nominal | tune_final_v | 0.50735 |  |  | no limit |
| receiver | 1 | nominal | dump_error_max_mv | 31.446 |  |  | no limit |
| receiver | 1 | nominal | bias_settle_ns | 0.28291 | bias_start | at most 2 ns | met |
| receiver | 1 | nominal | phase_ui | 0.51881 |  |  | no limit |
| jitter |  | nominal | below_s | 3.0357e-08 |  |  | no limit |
| jitter |  | nominal | above_s | 3.0423e-08 |  |  | no limit |
| jitter |  | nominal | slope_v_per_ns | 1.5069 |  |  | no limit |
| jitter |  | nominal | falling_s | 3.085e-08 |  |  | no limit |
| jitter |  | nominal | opening_s | 3.1138e-08 |  |  | no limit |
| jitter |  | nominal | loop_delay_ps | 287.46 |  |  | no limit |
| jitter |  | nominal | offset_mv | -0.41756 |  |  | no limit |
| jitter |  | nominal | lock_offset_mv | -1.824 |  |  | no limit |
| jitter |  | nominal | lock_tune_v | 0.5176 |  |  | no limit |
| jitter |  | nominal | noise_uv | 1280.2 |  |  | no limit |
| jitter |  | nominal | jitter_open_ps | 0.84955 |  |  | no limit |
| jitter |  | nominal | jitter_reset_ps | 0.68363 |  |  | no limit |
| jitter |  | nominal | jitter_ps | 1.0905 | jitter | at most 3 ps | met |
| cm_servo |  | nominal | tune_v | 0.5176 |  |  | no limit |
| cm_servo |  | nominal | cm_error_mv | 1.1141 |  |  | no limit |
| cm_servo |  | nominal | dc_gain_db | 40.289 |  |  | no limit |
| cm_servo |  | nominal | crossover_hz | 1.1671e+07 |  |  | no limit |
| cm_servo |  | nominal | crossover_phase | -105.67 |  |  | no limit |
| cm_servo |  | nominal | phase_margin_deg | 74.33 | cm_servo_stability | at least 60 deg | met |
| dump_follower |  | nominal | tune_v | 0.5176 |  |  | no limit |
| dump_follower |  | nominal | dump_error_mv | 21.917 |  |  | no limit |
| dump_follower |  | nominal | dc_gain_db | 30.71 |  |  | no limit |
| dump_follower |  | nominal | crossover_hz | 1.6979e+08 |  |  | no limit |
| dump_follower |  | nominal | crossover_phase | -114.44 |  |  | no limit |
| dump_follower |  | nominal | phase_margin_deg | 65.555 | dump_follower_stability | at least 60 deg | met |
| disabled |  | nominal | supply_a | 2.3623e-05 |  |  | no limit |
| disabled |  | nominal | out_max_v | 1.2168e-06 | disabled_out | at most 0.12 V | met |
| disabled |  | nominal | reset_max_v | 8.5417e-05 | disabled_reset | at most 0.12 V | met |
| disabled |  | nominal | vcm_v | 0.51043 |  |  | no limit |
| disabled |  | nominal | input_cm_v | 0.5103 |  |  | no limit |
| disabled |  | nominal | supply_ua | 23.623 | disabled_supply | at most 25 uA | met |
| disabled |  | nominal | input_cm_error_mv | -0.13 |  |  | no limit |

## ff_cold_high

| bench | tune start | run | figure | value | row | limit | status |
|---|---|---|---|---|---|---|---|
| receiver | 0 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 0 | nominal | drift_ui | 0.0046112 | lock_drift | at most 0.1 UI | met |
| receiver | 0 | nominal | lock_time_ns | 12.515 | lock_time | at most 30 ns | met |
| receiver | 0 | nominal | duty_pct | 48.239 | duty_cycle | 47 to 53 % | met |
| receiver | 0 | nominal | duty_settle_cycle | 44 |  |  | no limit |
| receiver | 0 | nominal | power_uw | 1730.7 |  |  | no limit |
| receiver | 0 | nominal | tune_overshoot_pct | 7.2893 | tune_overshoot | at most 20 % | met |
| receiver | 0 | nominal | cm_error_mv | 1.9086 | input_common_mode | -10 to 10 mV | met |
| receiver | 0 | nominal | vcm_v | 0.7212 |  |  | no limit |
| receiver | 0 | nominal | loop_delay_ps | 202.27 |  |  | no limit |
| receiver | 0 | nominal | tail1_min_v | 0.15964 | tail1_headroom | at least 0.16 V | missed |
| receiver | 0 | nominal | sink_min_v | 0.55654 |  |  | no limit |
| receiver | 0 | nominal | source_vsd_min_v | 0.37739 | source_headroom | at least 0.25 V | met |
| receiver | 0 | nominal | tune_final_v | 0.51793 |  |  | no limit |
| receiver | 0 | nominal | dump_error_max_mv | 34.984 |  |  | no limit |
| receiver | 0 | nominal | bias_settle_ns | 0.21944 | bias_start | at most 2 ns | met |
| receiver | 0 | nominal | phase_ui | 0.41126 |  |  | no limit |
| receiver | 1 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 1 | nominal | drift_ui | 0.003931 | lock_drift | at most 0.1 UI | met |
| receiver | 1 | nominal | lock_time_ns | 21.671 | lock_time | at most 30 ns | met |
| receiver | 1 | nominal | duty_pct | 48.759 | duty_from_vdd | 47 to 53 % | met |
| receiver | 1 | nominal | duty_settle_cycle | 51 |  |  | no limit |
| receiver | 1 | nominal | power_uw | 1722 |  |  | no limit |
| receiver | 1 | nominal | tune_overshoot_pct | 4.4572 | tune_overshoot | at most 20 % | met |
| receiver | 1 | nominal | cm_error_mv | 11.905 | input_common_mode | -10 to 10 mV | missed |
| receiver | 1 | nominal | vcm_v | 0.72182 |  |  | no limit |
| receiver | 1 | nominal | loop_delay_ps | 202.6 |  |  | no limit |
| receiver | 1 | nominal | tail1_min_v | 0.15848 |  |  | no limit |
| receiver | 1 | nominal | sink_min_v | 0.55049 |  |  | no limit |
| receiver | 1 | nominal | source_vsd_min_v | 0.24875 | source_headroom | at least 0.25 V | missed |
| receiver | 1 | nominal | tune_final_v | 0.51701 |  |  | no limit |
| receiver | 1 | nominal | dump_error_max_mv | 33.926 |  |  | no limit |
| receiver | 1 | nominal | bias_settle_ns | 0.22501 | bias_start | at most 2 ns | met |
| receiver | 1 | nominal | phase_ui | 0.41218 |  |  | no limit |
| jitter |  | nominal | below_s | 3.0323e-08 |  |  | no limit |
| jitter |  | nominal | above_s | 3.0389e-08 |  |  | no limit |
| jitter |  | nominal | slope_v_per_ns | 1.5135 |  |  | no limit |
| jitter |  | nominal | falling_s | 3.0765e-08 |  |  | no limit |
| jitter |  | nominal | opening_s | 3.1025e-08 |  |  | no limit |
| jitter |  | nominal | loop_delay_ps | 260.56 |  |  | no limit |
| jitter |  | nominal | offset_mv | -0.51029 |  |  | no limit |
| jitter |  | nominal | lock_offset_mv | -1.9166 |  |  | no limit |
| jitter |  | nominal | lock_tune_v | 0.50834 |  |  | no limit |
| jitter |  | nominal | noise_uv | 953.56 |  |  | no limit |
| jitter |  | nominal | jitter_open_ps | 0.63002 |  |  | no limit |
| jitter |  | nominal | jitter_reset_ps | 0.71917 |  |  | no limit |
| jitter |  | nominal | jitter_ps | 0.9561 | jitter | at most 3 ps | met |
| cm_servo |  | nominal | tune_v | 0.50834 |  |  | no limit |
| cm_servo |  | nominal | cm_error_mv | 0.99844 |  |  | no limit |
| cm_servo |  | nominal | dc_gain_db | 48.914 |  |  | no limit |
| cm_servo |  | nominal | crossover_hz | 2.6297e+07 |  |  | no limit |
| cm_servo |  | nominal | crossover_phase | -129.74 |  |  | no limit |
| cm_servo |  | nominal | phase_margin_deg | 50.257 | cm_servo_stability | at least 60 deg | missed |
| dump_follower |  | nominal | tune_v | 0.50834 |  |  | no limit |
| dump_follower |  | nominal | dump_error_mv | 25.824 |  |  | no limit |
| dump_follower |  | nominal | dc_gain_db | 33.781 |  |  | no limit |
| dump_follower |  | nominal | crossover_hz | 2.2733e+08 |  |  | no limit |
| dump_follower |  | nominal | crossover_phase | -118.09 |  |  | no limit |
| dump_follower |  | nominal | phase_margin_deg | 61.91 | dump_follower_stability | at least 60 deg | met |
| disabled |  | nominal | supply_a | 2.4336e-05 |  |  | no limit |
| disabled |  | nominal | out_max_v | 1.4251e-07 | disabled_out | at most 0.12 V | met |
| disabled |  | nominal | reset_max_v | 5.3677e-05 | disabled_reset | at most 0.12 V | met |
| disabled |  | nominal | vcm_v | 0.64464 |  |  | no limit |
| disabled |  | nominal | input_cm_v | 0.64436 |  |  | no limit |
| disabled |  | nominal | supply_ua | 24.336 | disabled_supply | at most 25 uA | met |
| disabled |  | nominal | input_cm_error_mv | -0.2726 |  |  | no limit |
| receiver | 0 | 10 samples | slips | 0 |  |  | no limit |
| receiver | 0 | 10 samples | drift_ui | 0.0029828 to 0.0067385 (sigma 0.00145) |  |  | no limit |
| receiver | 0 | 10 samples | lock_time_ns | 11.514 to 12.529 (sigma 0.316) |  |  | no limit |
| receiver | 0 | 10 samples | duty_pct | 47.647 to 49.28 (sigma 0.468) | duty_cycle | 47 to 53 % | met |
| receiver | 0 | 10 samples | duty_settle_cycle | 30 to 47 (sigma 7.55) |  |  | no limit |
| receiver | 0 | 10 samples | power_uw | 1639.7 to 1787.9 (sigma 43.1) |  |  | no limit |
| receiver | 0 | 10 samples | tune_overshoot_pct | 5.4019 to 8.0355 (sigma 0.855) |  |  | no limit |
| receiver | 0 | 10 samples | cm_error_mv | -7.1143 to 18.217 (sigma 9.23) |  |  | no limit |
| receiver | 0 | 10 samples | vcm_v | 0.67686 to 0.76344 (sigma 0.0251) |  |  | no limit |
| receiver | 0 | 10 samples | loop_delay_ps | 188 to 209.99 (sigma 7.1) |  |  | no limit |
| receiver | 0 | 10 samples | tail1_min_v | 0.11423 to 0.19853 (sigma 0.0284) | tail1_headroom | at least 0.16 V | missed |
| receiver | 0 | 10 samples | sink_min_v | 0.47292 to 0.6055 (sigma 0.0465) |  |  | no limit |
| receiver | 0 | 10 samples | source_vsd_min_v | 0.33492 to 0.38568 (sigma 0.0168) |  |  | no limit |
| receiver | 0 | 10 samples | tune_final_v | 0.50099 to 0.53546 (sigma 0.0114) |  |  | no limit |
| receiver | 0 | 10 samples | dump_error_max_mv | 32.164 to 57.912 (sigma 8.6) |  |  | no limit |
| receiver | 0 | 10 samples | bias_settle_ns | 0.208 to 0.23992 (sigma 0.0119) |  |  | no limit |
| receiver | 0 | 10 samples | phase_ui | 0.40472 to 0.42799 (sigma 0.00841) |  |  | no limit |

## ss_bcs

| bench | tune start | run | figure | value | row | limit | status |
|---|---|---|---|---|---|---|---|
| receiver | 0 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 0 | nominal | drift_ui | 0.012554 | lock_drift | at most 0.1 UI | met |
| receiver | 0 | nominal | lock_time_ns | 32.887 | lock_time | at most 30 ns | missed |
| receiver | 0 | nominal | duty_pct | 50.914 | duty_cycle | 47 to 53 % | met |
| receiver | 0 | nominal | duty_settle_cycle | 43 |  |  | no limit |
| receiver | 0 | nominal | power_uw | 1164.2 |  |  | no limit |
| receiver | 0 | nominal | tune_overshoot_pct | 8.572 | tune_overshoot | at most 20 % | met |
| receiver | 0 | nominal | cm_error_mv | -11.493 | input_common_mode | -10 to 10 mV | missed |
| receiver | 0 | nominal | vcm_v | 0.79205 |  |  | no limit |
| receiver | 0 | nominal | loop_delay_ps | 413.79 |  |  | no limit |
| receiver | 0 | nominal | tail1_min_v | 0.080041 | tail1_headroom | at least 0.16 V | missed |
| receiver | 0 | nominal | sink_min_v | 0.61726 |  |  | no limit |
| receiver | 0 | nominal | source_vsd_min_v | 0.23581 | source_headroom | at least 0.25 V | missed |
| receiver | 0 | nominal | tune_final_v | 0.59719 |  |  | no limit |
| receiver | 0 | nominal | dump_error_max_mv | 30.518 |  |  | no limit |
| receiver | 0 | nominal | bias_settle_ns | 0.2019 | bias_start | at most 2 ns | met |
| receiver | 0 | nominal | phase_ui | 0.73613 |  |  | no limit |
| receiver | 1 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 1 | nominal | drift_ui | 0.0049152 | lock_drift | at most 0.1 UI | met |
| receiver | 1 | nominal | lock_time_ns | 23.935 | lock_time | at most 30 ns | met |
| receiver | 1 | nominal | duty_pct | 51.054 | duty_from_vdd | 47 to 53 % | met |
| receiver | 1 | nominal | duty_settle_cycle | 33 |  |  | no limit |
| receiver | 1 | nominal | power_uw | 1163.8 |  |  | no limit |
| receiver | 1 | nominal | tune_overshoot_pct | 5.2285 | tune_overshoot | at most 20 % | met |
| receiver | 1 | nominal | cm_error_mv | 9.6495 | input_common_mode | -10 to 10 mV | met |
| receiver | 1 | nominal | vcm_v | 0.7918 |  |  | no limit |
| receiver | 1 | nominal | loop_delay_ps | 414.37 |  |  | no limit |
| receiver | 1 | nominal | tail1_min_v | 0.10345 |  |  | no limit |
| receiver | 1 | nominal | sink_min_v | 0.65938 |  |  | no limit |
| receiver | 1 | nominal | source_vsd_min_v | 0.20407 | source_headroom | at least 0.25 V | missed |
| receiver | 1 | nominal | tune_final_v | 0.59515 |  |  | no limit |
| receiver | 1 | nominal | dump_error_max_mv | 29.554 |  |  | no limit |
| receiver | 1 | nominal | bias_settle_ns | 0.2149 | bias_start | at most 2 ns | met |
| receiver | 1 | nominal | phase_ui | 0.73576 |  |  | no limit |
| jitter |  | nominal | below_s | 3.0393e-08 |  |  | no limit |
| jitter |  | nominal | above_s | 3.0476e-08 |  |  | no limit |
| jitter |  | nominal | slope_v_per_ns | 1.2088 |  |  | no limit |
| jitter |  | nominal | falling_s | 3.0019e-08 |  |  | no limit |
| jitter |  | nominal | opening_s | 3.0365e-08 |  |  | no limit |
| jitter |  | nominal | loop_delay_ps | 345.39 |  |  | no limit |
| jitter |  | nominal | offset_mv | -0.31208 |  |  | no limit |
| jitter |  | nominal | lock_offset_mv | -0.72766 |  |  | no limit |
| jitter |  | nominal | lock_tune_v | 0.62723 |  |  | no limit |
| jitter |  | nominal | noise_uv | 977.39 |  |  | no limit |
| jitter |  | nominal | jitter_open_ps | 0.80859 |  |  | no limit |
| jitter |  | nominal | jitter_reset_ps | 0.6122 |  |  | no limit |
| jitter |  | nominal | jitter_ps | 1.0142 | jitter | at most 3 ps | met |
| cm_servo |  | nominal | tune_v | 0.62723 |  |  | no limit |
| cm_servo |  | nominal | cm_error_mv | -0.79002 |  |  | no limit |
| cm_servo |  | nominal | dc_gain_db | 39.796 |  |  | no limit |
| cm_servo |  | nominal | crossover_hz | 1.0178e+07 |  |  | no limit |
| cm_servo |  | nominal | crossover_phase | -102.36 |  |  | no limit |
| cm_servo |  | nominal | phase_margin_deg | 77.64 | cm_servo_stability | at least 60 deg | met |
| dump_follower |  | nominal | tune_v | 0.62723 |  |  | no limit |
| dump_follower |  | nominal | dump_error_mv | 5.6817 |  |  | no limit |
| dump_follower |  | nominal | dc_gain_db | 32.166 |  |  | no limit |
| dump_follower |  | nominal | crossover_hz | 1.9353e+08 |  |  | no limit |
| dump_follower |  | nominal | crossover_phase | -116.53 |  |  | no limit |
| dump_follower |  | nominal | phase_margin_deg | 63.468 | dump_follower_stability | at least 60 deg | met |
| disabled |  | nominal | supply_a | 2.3358e-05 |  |  | no limit |
| disabled |  | nominal | out_max_v | 2.3335e-08 | disabled_out | at most 0.12 V | met |
| disabled |  | nominal | reset_max_v | 7.0102e-05 | disabled_reset | at most 0.12 V | met |
| disabled |  | nominal | vcm_v | 0.73301 |  |  | no limit |
| disabled |  | nominal | input_cm_v | 0.73206 |  |  | no limit |
| disabled |  | nominal | supply_ua | 23.358 | disabled_supply | at most 25 uA | met |
| disabled |  | nominal | input_cm_error_mv | -0.9503 |  |  | no limit |

## ff_wcs

| bench | tune start | run | figure | value | row | limit | status |
|---|---|---|---|---|---|---|---|
| receiver | 0 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 0 | nominal | drift_ui | 0.0015089 | lock_drift | at most 0.1 UI | met |
| receiver | 0 | nominal | lock_time_ns | 15.524 | lock_time | at most 30 ns | met |
| receiver | 0 | nominal | duty_pct | 48.057 | duty_cycle | 47 to 53 % | met |
| receiver | 0 | nominal | duty_settle_cycle | 44 |  |  | no limit |
| receiver | 0 | nominal | power_uw | 1695.8 |  |  | no limit |
| receiver | 0 | nominal | tune_overshoot_pct | 2.5248 | tune_overshoot | at most 20 % | met |
| receiver | 0 | nominal | cm_error_mv | -23.487 | input_common_mode | -10 to 10 mV | missed |
| receiver | 0 | nominal | vcm_v | 0.65043 |  |  | no limit |
| receiver | 0 | nominal | loop_delay_ps | 206.29 |  |  | no limit |
| receiver | 0 | nominal | tail1_min_v | 0.13311 | tail1_headroom | at least 0.16 V | missed |
| receiver | 0 | nominal | sink_min_v | 0.44954 |  |  | no limit |
| receiver | 0 | nominal | source_vsd_min_v | 0.47515 | source_headroom | at least 0.25 V | met |
| receiver | 0 | nominal | tune_final_v | 0.54153 |  |  | no limit |
| receiver | 0 | nominal | dump_error_max_mv | 23.86 |  |  | no limit |
| receiver | 0 | nominal | bias_settle_ns | 0.17443 | bias_start | at most 2 ns | met |
| receiver | 0 | nominal | phase_ui | 0.42788 |  |  | no limit |
| receiver | 1 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 1 | nominal | drift_ui | 0.031419 | lock_drift | at most 0.1 UI | met |
| receiver | 1 | nominal | lock_time_ns | 29.691 | lock_time | at most 30 ns | met |
| receiver | 1 | nominal | duty_pct | 46.717 | duty_from_vdd | 47 to 53 % | missed |
| receiver | 1 | nominal | duty_settle_cycle | 80 |  |  | no limit |
| receiver | 1 | nominal | power_uw | 1697.3 |  |  | no limit |
| receiver | 1 | nominal | tune_overshoot_pct | 2.3144 | tune_overshoot | at most 20 % | met |
| receiver | 1 | nominal | cm_error_mv | 56.913 | input_common_mode | -10 to 10 mV | missed |
| receiver | 1 | nominal | vcm_v | 0.64961 |  |  | no limit |
| receiver | 1 | nominal | loop_delay_ps | 205.78 |  |  | no limit |
| receiver | 1 | nominal | tail1_min_v | 0.18167 |  |  | no limit |
| receiver | 1 | nominal | sink_min_v | 0.52471 |  |  | no limit |
| receiver | 1 | nominal | source_vsd_min_v | 0.35597 | source_headroom | at least 0.25 V | met |
| receiver | 1 | nominal | tune_final_v | 0.53417 |  |  | no limit |
| receiver | 1 | nominal | dump_error_max_mv | 33.463 |  |  | no limit |
| receiver | 1 | nominal | bias_settle_ns | 0.20919 | bias_start | at most 2 ns | met |
| receiver | 1 | nominal | phase_ui | 0.42781 |  |  | no limit |
| jitter |  | nominal | below_s | 3.0344e-08 |  |  | no limit |
| jitter |  | nominal | above_s | 3.0412e-08 |  |  | no limit |
| jitter |  | nominal | slope_v_per_ns | 1.4622 |  |  | no limit |
| jitter |  | nominal | falling_s | 3.0773e-08 |  |  | no limit |
| jitter |  | nominal | opening_s | 3.1041e-08 |  |  | no limit |
| jitter |  | nominal | loop_delay_ps | 267.76 |  |  | no limit |
| jitter |  | nominal | offset_mv | -0.42187 |  |  | no limit |
| jitter |  | nominal | lock_offset_mv | -1.7785 |  |  | no limit |
| jitter |  | nominal | lock_tune_v | 0.52215 |  |  | no limit |
| jitter |  | nominal | noise_uv | 1120.2 |  |  | no limit |
| jitter |  | nominal | jitter_open_ps | 0.7661 |  |  | no limit |
| jitter |  | nominal | jitter_reset_ps | 0.68287 |  |  | no limit |
| jitter |  | nominal | jitter_ps | 1.0263 | jitter | at most 3 ps | met |
| cm_servo |  | nominal | tune_v | 0.52215 |  |  | no limit |
| cm_servo |  | nominal | cm_error_mv | 2.3276 |  |  | no limit |
| cm_servo |  | nominal | dc_gain_db | 42.441 |  |  | no limit |
| cm_servo |  | nominal | crossover_hz | 9.1026e+06 |  |  | no limit |
| cm_servo |  | nominal | crossover_phase | -100.86 |  |  | no limit |
| cm_servo |  | nominal | phase_margin_deg | 79.139 | cm_servo_stability | at least 60 deg | met |
| dump_follower |  | nominal | tune_v | 0.52215 |  |  | no limit |
| dump_follower |  | nominal | dump_error_mv | 29.143 |  |  | no limit |
| dump_follower |  | nominal | dc_gain_db | 32.937 |  |  | no limit |
| dump_follower |  | nominal | crossover_hz | 1.5648e+08 |  |  | no limit |
| dump_follower |  | nominal | crossover_phase | -112.13 |  |  | no limit |
| dump_follower |  | nominal | phase_margin_deg | 67.867 | dump_follower_stability | at least 60 deg | met |
| disabled |  | nominal | supply_a | 2.3816e-05 |  |  | no limit |
| disabled |  | nominal | out_max_v | 1.126e-06 | disabled_out | at most 0.12 V | met |
| disabled |  | nominal | reset_max_v | 7.0415e-05 | disabled_reset | at most 0.12 V | met |
| disabled |  | nominal | vcm_v | 0.58855 |  |  | no limit |
| disabled |  | nominal | input_cm_v | 0.58674 |  |  | no limit |
| disabled |  | nominal | supply_ua | 23.816 | disabled_supply | at most 25 uA | met |
| disabled |  | nominal | input_cm_error_mv | -1.8055 |  |  | no limit |
| receiver | 0 | 10 samples | slips | 0 |  |  | no limit |
| receiver | 0 | 10 samples | drift_ui | 0.0010487 to 0.0035975 (sigma 0.000922) |  |  | no limit |
| receiver | 0 | 10 samples | lock_time_ns | 14.494 to 16.544 (sigma 0.712) |  |  | no limit |
| receiver | 0 | 10 samples | duty_pct | 47.748 to 48.984 (sigma 0.363) | duty_cycle | 47 to 53 % | met |
| receiver | 0 | 10 samples | duty_settle_cycle | 42 to 46 (sigma 1.52) |  |  | no limit |
| receiver | 0 | 10 samples | power_uw | 1626.2 to 1734.9 (sigma 32.8) |  |  | no limit |
| receiver | 0 | 10 samples | tune_overshoot_pct | 2.1169 to 3.1584 (sigma 0.311) |  |  | no limit |
| receiver | 0 | 10 samples | cm_error_mv | -41.683 to 5.7785 (sigma 15.4) |  |  | no limit |
| receiver | 0 | 10 samples | vcm_v | 0.60928 to 0.67407 (sigma 0.0194) |  |  | no limit |
| receiver | 0 | 10 samples | loop_delay_ps | 190.24 to 214.12 (sigma 7.24) |  |  | no limit |
| receiver | 0 | 10 samples | tail1_min_v | 0.10825 to 0.15901 (sigma 0.019) | tail1_headroom | at least 0.16 V | missed |
| receiver | 0 | 10 samples | sink_min_v | 0.39207 to 0.5085 (sigma 0.0376) |  |  | no limit |
| receiver | 0 | 10 samples | source_vsd_min_v | 0.45472 to 0.48282 (sigma 0.0101) |  |  | no limit |
| receiver | 0 | 10 samples | tune_final_v | 0.52275 to 0.5631 (sigma 0.0129) |  |  | no limit |
| receiver | 0 | 10 samples | dump_error_max_mv | 21.388 to 47.221 (sigma 8.7) |  |  | no limit |
| receiver | 0 | 10 samples | bias_settle_ns | 0.13432 to 0.19622 (sigma 0.0218) |  |  | no limit |
| receiver | 0 | 10 samples | phase_ui | 0.42259 to 0.44063 (sigma 0.00659) |  |  | no limit |

## Runs

| log | exit status | time |
|---|---|---|
| receiver.ss_hot_low.log | 1 | 166 s |
| jitter.ss_hot_low.log | 0 | 117 s |
| cm_servo.ss_hot_low.log | 0 | 2 s |
| dump_follower.ss_hot_low.log | 0 | 2 s |
| disabled.ss_hot_low.log | 0 | 29 s |
| receiver.ff_hot_low.log | 1 | 167 s |
| jitter.ff_hot_low.log | 0 | 103 s |
| cm_servo.ff_hot_low.log | 0 | 2 s |
| dump_follower.ff_hot_low.log | 0 | 2 s |
| disabled.ff_hot_low.log | 0 | 27 s |
| receiver.ff_cold_high.log | 1 | 172 s |
| jitter.ff_cold_high.log | 0 | 91 s |
| cm_servo.ff_cold_high.log | 1 | 3 s |
| dump_follower.ff_cold_high.log | 0 | 2 s |
| disabled.ff_cold_high.log | 0 | 27 s |
| receiver.ss_bcs.log | 1 | 170 s |
| jitter.ss_bcs.log | 0 | 96 s |
| cm_servo.ss_bcs.log | 0 | 2 s |
| dump_follower.ss_bcs.log | 0 | 2 s |
| disabled.ss_bcs.log | 0 | 27 s |
| receiver.ff_wcs.log | 1 | 182 s |
| jitter.ff_wcs.log | 0 | 99 s |
| cm_servo.ff_wcs.log | 0 | 3 s |
| dump_follower.ff_wcs.log | 0 | 2 s |
| disabled.ff_wcs.log | 0 | 28 s |
| receiver.ff_wcs.samples.log | 1 | 751 s |
| receiver.ff_cold_high.samples.log | 1 | 755 s |

