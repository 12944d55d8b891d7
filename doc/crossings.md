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
| ss_bcs | missed 3 | missed 1 | met | met | met |  |
| ff_wcs | missed 1 | met | met | met | met | met |

## Duty cycle selection

| crossing | nominal duty (%) | from 50 % (pp) | samples |
|---|---|---|---|
| ss_hot_low | 50.456 | 0.456 |  |
| ff_hot_low | 50.024 | 0.024 |  |
| ff_cold_high | 48.904 | 1.1 | run |
| ss_bcs | 50.209 | 0.209 |  |
| ff_wcs | 48.836 | 1.16 | run |

## ss_hot_low

| bench | tune start | run | figure | value | row | limit | status |
|---|---|---|---|---|---|---|---|
| receiver | 0 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 0 | nominal | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 0 | nominal | drift_ui | 0.0018538 | lock_drift | at most 0.1 UI | met |
| receiver | 0 | nominal | lock_time_ns | 20.826 | lock_time | at most 30 ns | met |
| receiver | 0 | nominal | lock_time_ns | 20.826 | lock_time_samples | at most 30 ns | met |
| receiver | 0 | nominal | duty_pct | 50.456 | duty_cycle | 47 to 53 % | met |
| receiver | 0 | nominal | duty_settle_cycle | 33 | duty_settle | at most 40 cycles | met |
| receiver | 0 | nominal | power_uw | 1095.3 |  |  | no limit |
| receiver | 0 | nominal | tune_overshoot_pct | 4.2624 | tune_overshoot | at most 20 % | met |
| receiver | 0 | nominal | cm_error_mv | 5.5952 | input_common_mode | -10 to 10 mV | met |
| receiver | 0 | nominal | vcm_v | 0.59332 |  |  | no limit |
| receiver | 0 | nominal | loop_delay_ps | 365.43 |  |  | no limit |
| receiver | 0 | nominal | tail1_min_v | 0.22659 | tail1_headroom | at least 0.16 V | met |
| receiver | 0 | nominal | sink_min_v | 0.49764 |  |  | no limit |
| receiver | 0 | nominal | source_vsd_min_v | 0.39134 | source_headroom | at least 0.25 V | met |
| receiver | 0 | nominal | tune_final_v | 0.6068 |  |  | no limit |
| receiver | 0 | nominal | dump_error_max_mv | 37.079 |  |  | no limit |
| receiver | 0 | nominal | dump_follow_max_mv | 65.579 | dump_follow | at most 100 mV | met |
| receiver | 0 | nominal | bias_settle_ns | 0.17934 | bias_start | at most 2 ns | met |
| receiver | 0 | nominal | phase_ui | 0.65285 |  |  | no limit |
| receiver | 1 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 1 | nominal | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 1 | nominal | drift_ui | 0.0034897 | lock_drift | at most 0.1 UI | met |
| receiver | 1 | nominal | lock_time_ns | 10.897 | lock_time | at most 30 ns | met |
| receiver | 1 | nominal | lock_time_ns | 10.897 | lock_time_samples | at most 30 ns | met |
| receiver | 1 | nominal | duty_pct | 50.446 | duty_from_vdd | 47 to 53 % | met |
| receiver | 1 | nominal | duty_settle_cycle | 25 | duty_settle | at most 40 cycles | met |
| receiver | 1 | nominal | power_uw | 1091.9 |  |  | no limit |
| receiver | 1 | nominal | tune_overshoot_pct | 7.5521 | tune_overshoot | at most 20 % | met |
| receiver | 1 | nominal | cm_error_mv | 2.9606 | input_common_mode | -10 to 10 mV | met |
| receiver | 1 | nominal | vcm_v | 0.59331 |  |  | no limit |
| receiver | 1 | nominal | loop_delay_ps | 364.13 |  |  | no limit |
| receiver | 1 | nominal | tail1_min_v | 0.228 | tail1_headroom | at least 0.16 V | met |
| receiver | 1 | nominal | sink_min_v | 0.4955 |  |  | no limit |
| receiver | 1 | nominal | source_vsd_min_v | 0.39112 | source_headroom | at least 0.25 V | met |
| receiver | 1 | nominal | tune_final_v | 0.60805 |  |  | no limit |
| receiver | 1 | nominal | dump_error_max_mv | 37.027 |  |  | no limit |
| receiver | 1 | nominal | dump_follow_max_mv | 57.825 | dump_follow | at most 100 mV | met |
| receiver | 1 | nominal | bias_settle_ns | 0.17321 | bias_start | at most 2 ns | met |
| receiver | 1 | nominal | phase_ui | 0.65399 |  |  | no limit |
| jitter |  | nominal | below_s | 3.0342e-08 |  |  | no limit |
| jitter |  | nominal | above_s | 3.0421e-08 |  |  | no limit |
| jitter |  | nominal | slope_v_per_ns | 1.2737 |  |  | no limit |
| jitter |  | nominal | falling_s | 3.0981e-08 |  |  | no limit |
| jitter |  | nominal | opening_s | 3.1278e-08 |  |  | no limit |
| jitter |  | nominal | rising_s | 3.038e-08 |  |  | no limit |
| jitter |  | nominal | loop_delay_ps | 297.74 |  |  | no limit |
| jitter |  | nominal | light_ps | 165.16 |  |  | no limit |
| jitter |  | nominal | offset_mv | -0.09771 |  |  | no limit |
| jitter |  | nominal | lock_offset_mv | -0.53425 |  |  | no limit |
| jitter |  | nominal | lock_tune_v | 0.64658 |  |  | no limit |
| jitter |  | nominal | noise_uv | 2547.6 |  |  | no limit |
| jitter |  | nominal | jitter_open_ps | 2.0001 |  |  | no limit |
| jitter |  | nominal | shot_density_ratio | 1 |  |  | no limit |
| jitter |  | nominal | jitter_shot_ps | 0.78965 |  |  | no limit |
| jitter |  | nominal | jitter_reset_ps | 0.55651 |  |  | no limit |
| jitter |  | nominal | jitter_tune_ps | 0.7179 |  |  | no limit |
| jitter |  | nominal | jitter_ps | 2.3343 | jitter | at most 3 ps | met |
| cm_servo |  | nominal | tune_v | 0.64658 |  |  | no limit |
| cm_servo |  | nominal | cm_error_mv | -1.123 |  |  | no limit |
| cm_servo |  | nominal | dc_gain_db | 49.548 |  |  | no limit |
| cm_servo |  | nominal | crossover_hz | 6.6261e+06 |  |  | no limit |
| cm_servo |  | nominal | crossover_phase | -111.53 |  |  | no limit |
| cm_servo |  | nominal | phase_margin_deg | 68.467 | cm_servo_stability | at least 60 deg | met |
| dump_follower |  | nominal | tune_v | 0.64658 |  |  | no limit |
| dump_follower |  | nominal | dump_error_mv | 0.21883 |  |  | no limit |
| dump_follower |  | nominal | dc_gain_db | 25.376 |  |  | no limit |
| dump_follower |  | nominal | crossover_hz | 2.9125e+08 |  |  | no limit |
| dump_follower |  | nominal | crossover_phase | -83.496 |  |  | no limit |
| dump_follower |  | nominal | phase_margin_deg | 96.504 | dump_follower_stability | at least 60 deg | met |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | tune_v | 0.15 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | dump_error_mv | 61.651 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | dc_gain_db | 17.911 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | crossover_hz | 2.1797e+08 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | crossover_phase | -92.62 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | phase_margin_deg | 87.38 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | tune_v | 0.3 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | dump_error_mv | 43.45 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | dc_gain_db | 21.198 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | crossover_hz | 2.287e+08 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | crossover_phase | -98.269 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | phase_margin_deg | 81.731 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | tune_v | 0.45 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | dump_error_mv | 22.762 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | dc_gain_db | 23.714 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | crossover_hz | 3.035e+08 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | crossover_phase | -101.93 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | phase_margin_deg | 78.072 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | tune_v | 0.8 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | dump_error_mv | 13.367 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | dc_gain_db | 21.603 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | crossover_hz | 2.8226e+08 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | crossover_phase | -80.656 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | phase_margin_deg | 99.344 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | tune_v | 0.15 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | dump_error_mv | 16.684 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | dc_gain_db | 13.47 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | crossover_hz | 2.1683e+08 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | crossover_phase | -85.03 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | phase_margin_deg | 94.97 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | tune_v | 0.3 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | dump_error_mv | -3.5664 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | dc_gain_db | 19.887 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | crossover_hz | 2.4428e+08 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | crossover_phase | -91.465 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | phase_margin_deg | 88.535 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | tune_v | 0.45 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | dump_error_mv | -17.77 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | dc_gain_db | 23.574 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | crossover_hz | 2.9539e+08 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | crossover_phase | -104.16 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | phase_margin_deg | 75.845 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | tune_v | 0.8 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | dump_error_mv | -36.657 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | dc_gain_db | 23.463 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | crossover_hz | 2.9664e+08 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | crossover_phase | -83.151 |  |  | no limit |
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
| receiver | 0 | nominal | drift_ui | 0.00033644 | lock_drift | at most 0.1 UI | met |
| receiver | 0 | nominal | lock_time_ns | 17.66 | lock_time | at most 30 ns | met |
| receiver | 0 | nominal | lock_time_ns | 17.66 | lock_time_samples | at most 30 ns | met |
| receiver | 0 | nominal | duty_pct | 50.024 | duty_cycle | 47 to 53 % | met |
| receiver | 0 | nominal | duty_settle_cycle | 29 | duty_settle | at most 40 cycles | met |
| receiver | 0 | nominal | power_uw | 1198.7 |  |  | no limit |
| receiver | 0 | nominal | tune_overshoot_pct | 3.3813 | tune_overshoot | at most 20 % | met |
| receiver | 0 | nominal | cm_error_mv | -0.26249 | input_common_mode | -10 to 10 mV | met |
| receiver | 0 | nominal | vcm_v | 0.5946 |  |  | no limit |
| receiver | 0 | nominal | loop_delay_ps | 274.13 |  |  | no limit |
| receiver | 0 | nominal | tail1_min_v | 0.29761 | tail1_headroom | at least 0.16 V | met |
| receiver | 0 | nominal | sink_min_v | 0.4929 |  |  | no limit |
| receiver | 0 | nominal | source_vsd_min_v | 0.36679 | source_headroom | at least 0.25 V | met |
| receiver | 0 | nominal | tune_final_v | 0.50772 |  |  | no limit |
| receiver | 0 | nominal | dump_error_max_mv | 35.818 |  |  | no limit |
| receiver | 0 | nominal | dump_follow_max_mv | 72.374 | dump_follow | at most 100 mV | met |
| receiver | 0 | nominal | bias_settle_ns | 0.17295 | bias_start | at most 2 ns | met |
| receiver | 0 | nominal | phase_ui | 0.50045 |  |  | no limit |
| receiver | 1 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 1 | nominal | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 1 | nominal | drift_ui | 0.0021095 | lock_drift | at most 0.1 UI | met |
| receiver | 1 | nominal | lock_time_ns | 11.766 | lock_time | at most 30 ns | met |
| receiver | 1 | nominal | lock_time_ns | 11.766 | lock_time_samples | at most 30 ns | met |
| receiver | 1 | nominal | duty_pct | 50.178 | duty_from_vdd | 47 to 53 % | met |
| receiver | 1 | nominal | duty_settle_cycle | 30 | duty_settle | at most 40 cycles | met |
| receiver | 1 | nominal | power_uw | 1196.5 |  |  | no limit |
| receiver | 1 | nominal | tune_overshoot_pct | 4.6598 | tune_overshoot | at most 20 % | met |
| receiver | 1 | nominal | cm_error_mv | 3.7942 | input_common_mode | -10 to 10 mV | met |
| receiver | 1 | nominal | vcm_v | 0.59463 |  |  | no limit |
| receiver | 1 | nominal | loop_delay_ps | 278.35 |  |  | no limit |
| receiver | 1 | nominal | tail1_min_v | 0.30144 | tail1_headroom | at least 0.16 V | met |
| receiver | 1 | nominal | sink_min_v | 0.49488 |  |  | no limit |
| receiver | 1 | nominal | source_vsd_min_v | 0.35857 | source_headroom | at least 0.25 V | met |
| receiver | 1 | nominal | tune_final_v | 0.50591 |  |  | no limit |
| receiver | 1 | nominal | dump_error_max_mv | 35.793 |  |  | no limit |
| receiver | 1 | nominal | dump_follow_max_mv | 43.626 | dump_follow | at most 100 mV | met |
| receiver | 1 | nominal | bias_settle_ns | 0.17102 | bias_start | at most 2 ns | met |
| receiver | 1 | nominal | phase_ui | 0.50083 |  |  | no limit |
| jitter |  | nominal | below_s | 3.031e-08 |  |  | no limit |
| jitter |  | nominal | above_s | 3.0397e-08 |  |  | no limit |
| jitter |  | nominal | slope_v_per_ns | 1.146 |  |  | no limit |
| jitter |  | nominal | falling_s | 3.087e-08 |  |  | no limit |
| jitter |  | nominal | opening_s | 3.1136e-08 |  |  | no limit |
| jitter |  | nominal | rising_s | 3.0353e-08 |  |  | no limit |
| jitter |  | nominal | loop_delay_ps | 266.55 |  |  | no limit |
| jitter |  | nominal | light_ps | 137.62 |  |  | no limit |
| jitter |  | nominal | offset_mv | -0.15007 |  |  | no limit |
| jitter |  | nominal | lock_offset_mv | -1.8108 |  |  | no limit |
| jitter |  | nominal | lock_tune_v | 0.51892 |  |  | no limit |
| jitter |  | nominal | noise_uv | 2362.2 |  |  | no limit |
| jitter |  | nominal | jitter_open_ps | 2.0612 |  |  | no limit |
| jitter |  | nominal | shot_density_ratio | 1 |  |  | no limit |
| jitter |  | nominal | jitter_shot_ps | 0.71204 |  |  | no limit |
| jitter |  | nominal | jitter_reset_ps | 0.56718 |  |  | no limit |
| jitter |  | nominal | jitter_tune_ps | 0.19156 |  |  | no limit |
| jitter |  | nominal | jitter_ps | 2.2614 | jitter | at most 3 ps | met |
| cm_servo |  | nominal | tune_v | 0.51892 |  |  | no limit |
| cm_servo |  | nominal | cm_error_mv | -0.39298 |  |  | no limit |
| cm_servo |  | nominal | dc_gain_db | 49.859 |  |  | no limit |
| cm_servo |  | nominal | crossover_hz | 9.117e+06 |  |  | no limit |
| cm_servo |  | nominal | crossover_phase | -117.4 |  |  | no limit |
| cm_servo |  | nominal | phase_margin_deg | 62.601 | cm_servo_stability | at least 60 deg | met |
| dump_follower |  | nominal | tune_v | 0.51892 |  |  | no limit |
| dump_follower |  | nominal | dump_error_mv | 10.23 |  |  | no limit |
| dump_follower |  | nominal | dc_gain_db | 25.521 |  |  | no limit |
| dump_follower |  | nominal | crossover_hz | 3.3574e+08 |  |  | no limit |
| dump_follower |  | nominal | crossover_phase | -93.014 |  |  | no limit |
| dump_follower |  | nominal | phase_margin_deg | 86.986 | dump_follower_stability | at least 60 deg | met |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | tune_v | 0.15 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | dump_error_mv | 63.105 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | dc_gain_db | 18.539 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | crossover_hz | 2.5976e+08 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | crossover_phase | -102.55 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | phase_margin_deg | 77.454 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | tune_v | 0.3 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | dump_error_mv | 35.004 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | dc_gain_db | 22.914 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | crossover_hz | 3.49e+08 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | crossover_phase | -113.45 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | phase_margin_deg | 66.555 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | tune_v | 0.45 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | dump_error_mv | 20.266 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | dc_gain_db | 25.172 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | crossover_hz | 3.3272e+08 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | crossover_phase | -100.45 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | phase_margin_deg | 79.549 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | tune_v | 0.8 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | dump_error_mv | 5.6571 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | dc_gain_db | 22.874 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | crossover_hz | 3.4675e+08 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | crossover_phase | -90.18 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | phase_margin_deg | 89.82 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | tune_v | 0.15 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | dump_error_mv | 26.699 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | dc_gain_db | 14.948 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | crossover_hz | 2.6652e+08 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | crossover_phase | -94.71 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | phase_margin_deg | 85.29 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | tune_v | 0.3 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | dump_error_mv | 2.8406 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | dc_gain_db | 22.259 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | crossover_hz | 3.4237e+08 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | crossover_phase | -112.52 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | phase_margin_deg | 67.482 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | tune_v | 0.45 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | dump_error_mv | -13.639 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | dc_gain_db | 25.279 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | crossover_hz | 3.4849e+08 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | crossover_phase | -106.57 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | phase_margin_deg | 73.432 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | tune_v | 0.8 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | dump_error_mv | -36.453 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | dc_gain_db | 23.529 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | crossover_hz | 3.546e+08 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | crossover_phase | -91.821 |  |  | no limit |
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
| receiver | 0 | nominal | drift_ui | 0.00036238 | lock_drift | at most 0.1 UI | met |
| receiver | 0 | nominal | lock_time_ns | 14.597 | lock_time | at most 30 ns | met |
| receiver | 0 | nominal | lock_time_ns | 14.597 | lock_time_samples | at most 30 ns | met |
| receiver | 0 | nominal | duty_pct | 48.904 | duty_cycle | 47 to 53 % | met |
| receiver | 0 | nominal | duty_settle_cycle | 26 | duty_settle | at most 40 cycles | met |
| receiver | 0 | nominal | power_uw | 1698.9 |  |  | no limit |
| receiver | 0 | nominal | tune_overshoot_pct | 9.2443 | tune_overshoot | at most 20 % | met |
| receiver | 0 | nominal | cm_error_mv | -2.0657 | input_common_mode | -10 to 10 mV | met |
| receiver | 0 | nominal | vcm_v | 0.7271 |  |  | no limit |
| receiver | 0 | nominal | loop_delay_ps | 210.49 |  |  | no limit |
| receiver | 0 | nominal | tail1_min_v | 0.45339 | tail1_headroom | at least 0.16 V | met |
| receiver | 0 | nominal | sink_min_v | 0.62519 |  |  | no limit |
| receiver | 0 | nominal | source_vsd_min_v | 0.4754 | source_headroom | at least 0.25 V | met |
| receiver | 0 | nominal | tune_final_v | 0.50957 |  |  | no limit |
| receiver | 0 | nominal | dump_error_max_mv | 39.495 |  |  | no limit |
| receiver | 0 | nominal | dump_follow_max_mv | 66.389 | dump_follow | at most 100 mV | met |
| receiver | 0 | nominal | bias_settle_ns | 0.20667 | bias_start | at most 2 ns | met |
| receiver | 0 | nominal | phase_ui | 0.40242 |  |  | no limit |
| receiver | 1 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 1 | nominal | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 1 | nominal | drift_ui | 0.00039895 | lock_drift | at most 0.1 UI | met |
| receiver | 1 | nominal | lock_time_ns | 12.655 | lock_time | at most 30 ns | met |
| receiver | 1 | nominal | lock_time_ns | 12.655 | lock_time_samples | at most 30 ns | met |
| receiver | 1 | nominal | duty_pct | 48.861 | duty_from_vdd | 47 to 53 % | met |
| receiver | 1 | nominal | duty_settle_cycle | 35 | duty_settle | at most 40 cycles | met |
| receiver | 1 | nominal | power_uw | 1697.1 |  |  | no limit |
| receiver | 1 | nominal | tune_overshoot_pct | 6.2546 | tune_overshoot | at most 20 % | met |
| receiver | 1 | nominal | cm_error_mv | -3.4121 | input_common_mode | -10 to 10 mV | met |
| receiver | 1 | nominal | vcm_v | 0.72707 |  |  | no limit |
| receiver | 1 | nominal | loop_delay_ps | 202.76 |  |  | no limit |
| receiver | 1 | nominal | tail1_min_v | 0.45515 | tail1_headroom | at least 0.16 V | met |
| receiver | 1 | nominal | sink_min_v | 0.61023 |  |  | no limit |
| receiver | 1 | nominal | source_vsd_min_v | 0.4725 | source_headroom | at least 0.25 V | met |
| receiver | 1 | nominal | tune_final_v | 0.51185 |  |  | no limit |
| receiver | 1 | nominal | dump_error_max_mv | 39.41 |  |  | no limit |
| receiver | 1 | nominal | dump_follow_max_mv | 52.844 | dump_follow | at most 100 mV | met |
| receiver | 1 | nominal | bias_settle_ns | 0.21096 | bias_start | at most 2 ns | met |
| receiver | 1 | nominal | phase_ui | 0.40156 |  |  | no limit |
| jitter |  | nominal | below_s | 3.0309e-08 |  |  | no limit |
| jitter |  | nominal | above_s | 3.0399e-08 |  |  | no limit |
| jitter |  | nominal | slope_v_per_ns | 1.1105 |  |  | no limit |
| jitter |  | nominal | falling_s | 3.079e-08 |  |  | no limit |
| jitter |  | nominal | opening_s | 3.1031e-08 |  |  | no limit |
| jitter |  | nominal | rising_s | 3.0353e-08 |  |  | no limit |
| jitter |  | nominal | loop_delay_ps | 241.56 |  |  | no limit |
| jitter |  | nominal | light_ps | 138.08 |  |  | no limit |
| jitter |  | nominal | offset_mv | -0.11535 |  |  | no limit |
| jitter |  | nominal | lock_offset_mv | -1.9152 |  |  | no limit |
| jitter |  | nominal | lock_tune_v | 0.50848 |  |  | no limit |
| jitter |  | nominal | noise_uv | 1957.4 |  |  | no limit |
| jitter |  | nominal | jitter_open_ps | 1.7626 |  |  | no limit |
| jitter |  | nominal | shot_density_ratio | 1 |  |  | no limit |
| jitter |  | nominal | jitter_shot_ps | 0.71339 |  |  | no limit |
| jitter |  | nominal | jitter_reset_ps | 0.54349 |  |  | no limit |
| jitter |  | nominal | jitter_tune_ps | 0.25658 |  |  | no limit |
| jitter |  | nominal | jitter_ps | 1.9942 | jitter | at most 3 ps | met |
| cm_servo |  | nominal | tune_v | 0.50848 |  |  | no limit |
| cm_servo |  | nominal | cm_error_mv | 0.098953 |  |  | no limit |
| cm_servo |  | nominal | dc_gain_db | 56.684 |  |  | no limit |
| cm_servo |  | nominal | crossover_hz | 1.7491e+07 |  |  | no limit |
| cm_servo |  | nominal | crossover_phase | -119.81 |  |  | no limit |
| cm_servo |  | nominal | phase_margin_deg | 60.189 | cm_servo_stability | at least 60 deg | met |
| dump_follower |  | nominal | tune_v | 0.50848 |  |  | no limit |
| dump_follower |  | nominal | dump_error_mv | 15.268 |  |  | no limit |
| dump_follower |  | nominal | dc_gain_db | 27.134 |  |  | no limit |
| dump_follower |  | nominal | crossover_hz | 4.7808e+08 |  |  | no limit |
| dump_follower |  | nominal | crossover_phase | -93.102 |  |  | no limit |
| dump_follower |  | nominal | phase_margin_deg | 86.898 | dump_follower_stability | at least 60 deg | met |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | tune_v | 0.15 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | dump_error_mv | 69.953 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | dc_gain_db | 20.241 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | crossover_hz | 3.5936e+08 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | crossover_phase | -103.31 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | phase_margin_deg | 76.692 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | tune_v | 0.3 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | dump_error_mv | 46.304 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | dc_gain_db | 23.759 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | crossover_hz | 4.3911e+08 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | crossover_phase | -114.63 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | phase_margin_deg | 65.371 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | tune_v | 0.45 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | dump_error_mv | 22.839 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | dc_gain_db | 26.747 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | crossover_hz | 4.9397e+08 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | crossover_phase | -103.05 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | phase_margin_deg | 76.953 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | tune_v | 0.8 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | dump_error_mv | 10.325 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | dc_gain_db | 27.655 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | crossover_hz | 5.6068e+08 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | crossover_phase | -91.273 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | phase_margin_deg | 88.727 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | tune_v | 0.15 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | dump_error_mv | 30.332 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | dc_gain_db | 17.505 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | crossover_hz | 3.8869e+08 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | crossover_phase | -98.354 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | phase_margin_deg | 81.646 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | tune_v | 0.3 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | dump_error_mv | 12.665 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | dc_gain_db | 23.109 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | crossover_hz | 4.3389e+08 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | crossover_phase | -107.41 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | phase_margin_deg | 72.59 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | tune_v | 0.45 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | dump_error_mv | -7.7996 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | dc_gain_db | 26.705 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | crossover_hz | 5.2783e+08 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | crossover_phase | -111.08 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | phase_margin_deg | 68.921 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | tune_v | 0.8 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | dump_error_mv | -30.773 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | dc_gain_db | 27.363 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | crossover_hz | 5.5163e+08 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | crossover_phase | -92.444 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | phase_margin_deg | 87.556 | dump_follower_acquisition | at least 60 deg | met |
| disabled |  | nominal | supply_a | 2.4462e-05 |  |  | no limit |
| disabled |  | nominal | out_max_v | 1.1087e-06 | disabled_out | at most 0.12 V | met |
| disabled |  | nominal | reset_max_v | 2.3346e-05 | disabled_reset | at most 0.12 V | met |
| disabled |  | nominal | vcm_v | 0.26895 |  |  | no limit |
| disabled |  | nominal | input_cm_v | 0.29365 |  |  | no limit |
| disabled |  | nominal | supply_ua | 24.462 | disabled_supply | at most 25 uA | met |
| disabled |  | nominal | input_cm_error_mv | 24.697 |  |  | no limit |
| receiver | 0 | 10 samples | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 0 | 10 samples | drift_ui | 0.00014623 to 0.00066536 (sigma 0.000151) |  |  | no limit |
| receiver | 0 | 10 samples | lock_time_ns | 13.514 to 15.622 (sigma 0.654) | lock_time_samples | at most 30 ns | met |
| receiver | 0 | 10 samples | duty_pct | 47.93 to 50.684 (sigma 0.731) | duty_cycle | 47 to 53 % | met |
| receiver | 0 | 10 samples | duty_settle_cycle | 24 to 28 (sigma 1.25) | duty_settle | at most 40 cycles | met |
| receiver | 0 | 10 samples | power_uw | 1592.2 to 1766.3 (sigma 51.9) |  |  | no limit |
| receiver | 0 | 10 samples | tune_overshoot_pct | 5.6955 to 12.93 (sigma 2.06) |  |  | no limit |
| receiver | 0 | 10 samples | cm_error_mv | -8.2996 to 14.43 (sigma 7.06) |  |  | no limit |
| receiver | 0 | 10 samples | vcm_v | 0.72456 to 0.72968 (sigma 0.00144) |  |  | no limit |
| receiver | 0 | 10 samples | loop_delay_ps | 203.06 to 243.51 (sigma 12.4) |  |  | no limit |
| receiver | 0 | 10 samples | tail1_min_v | 0.43977 to 0.4741 (sigma 0.0121) | tail1_headroom | at least 0.16 V | met |
| receiver | 0 | 10 samples | sink_min_v | 0.62397 to 0.65226 (sigma 0.00893) |  |  | no limit |
| receiver | 0 | 10 samples | source_vsd_min_v | 0.44255 to 0.50055 (sigma 0.015) | source_headroom | at least 0.25 V | met |
| receiver | 0 | 10 samples | tune_final_v | 0.5007 to 0.51427 (sigma 0.00507) |  |  | no limit |
| receiver | 0 | 10 samples | dump_error_max_mv | 35.938 to 48.589 (sigma 3.61) |  |  | no limit |
| receiver | 0 | 10 samples | dump_follow_max_mv | 54.84 to 72.939 (sigma 5.7) | dump_follow | at most 100 mV | met |
| receiver | 0 | 10 samples | bias_settle_ns | 0.19107 to 0.22175 (sigma 0.00988) |  |  | no limit |
| receiver | 0 | 10 samples | phase_ui | 0.3836 to 0.42795 (sigma 0.0129) |  |  | no limit |

## ss_bcs

| bench | tune start | run | figure | value | row | limit | status |
|---|---|---|---|---|---|---|---|
| receiver | 0 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 0 | nominal | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 0 | nominal | drift_ui | 0.002494 | lock_drift | at most 0.1 UI | met |
| receiver | 0 | nominal | lock_time_ns | 21.805 | lock_time | at most 30 ns | met |
| receiver | 0 | nominal | lock_time_ns | 21.805 | lock_time_samples | at most 30 ns | met |
| receiver | 0 | nominal | duty_pct | 50.209 | duty_cycle | 47 to 53 % | met |
| receiver | 0 | nominal | duty_settle_cycle | 34 | duty_settle | at most 40 cycles | met |
| receiver | 0 | nominal | power_uw | 1106 |  |  | no limit |
| receiver | 0 | nominal | tune_overshoot_pct | 18.438 | tune_overshoot | at most 20 % | met |
| receiver | 0 | nominal | cm_error_mv | -2.0027 | input_common_mode | -10 to 10 mV | met |
| receiver | 0 | nominal | vcm_v | 0.59352 |  |  | no limit |
| receiver | 0 | nominal | loop_delay_ps | 387.21 |  |  | no limit |
| receiver | 0 | nominal | tail1_min_v | 0.15251 | tail1_headroom | at least 0.16 V | missed |
| receiver | 0 | nominal | sink_min_v | 0.50164 |  |  | no limit |
| receiver | 0 | nominal | source_vsd_min_v | 0.40836 | source_headroom | at least 0.25 V | met |
| receiver | 0 | nominal | tune_final_v | 0.59715 |  |  | no limit |
| receiver | 0 | nominal | dump_error_max_mv | 45.225 |  |  | no limit |
| receiver | 0 | nominal | dump_follow_max_mv | 76.581 | dump_follow | at most 100 mV | met |
| receiver | 0 | nominal | bias_settle_ns | 0.20621 | bias_start | at most 2 ns | met |
| receiver | 0 | nominal | phase_ui | 0.67845 |  |  | no limit |
| receiver | 1 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 1 | nominal | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 1 | nominal | drift_ui | 0.0051204 | lock_drift | at most 0.1 UI | met |
| receiver | 1 | nominal | lock_time_ns | 17.906 | lock_time | at most 30 ns | met |
| receiver | 1 | nominal | lock_time_ns | 17.906 | lock_time_samples | at most 30 ns | met |
| receiver | 1 | nominal | duty_pct | 50.194 | duty_from_vdd | 47 to 53 % | met |
| receiver | 1 | nominal | duty_settle_cycle | 32 | duty_settle | at most 40 cycles | met |
| receiver | 1 | nominal | power_uw | 1104.7 |  |  | no limit |
| receiver | 1 | nominal | tune_overshoot_pct | 25.127 | tune_overshoot | at most 20 % | missed |
| receiver | 1 | nominal | cm_error_mv | -2.818 | input_common_mode | -10 to 10 mV | met |
| receiver | 1 | nominal | vcm_v | 0.5935 |  |  | no limit |
| receiver | 1 | nominal | loop_delay_ps | 388.57 |  |  | no limit |
| receiver | 1 | nominal | tail1_min_v | 0.15255 | tail1_headroom | at least 0.16 V | missed |
| receiver | 1 | nominal | sink_min_v | 0.49905 |  |  | no limit |
| receiver | 1 | nominal | source_vsd_min_v | 0.40885 | source_headroom | at least 0.25 V | met |
| receiver | 1 | nominal | tune_final_v | 0.59683 |  |  | no limit |
| receiver | 1 | nominal | dump_error_max_mv | 45.237 |  |  | no limit |
| receiver | 1 | nominal | dump_follow_max_mv | 81.31 | dump_follow | at most 100 mV | met |
| receiver | 1 | nominal | bias_settle_ns | 0.20381 | bias_start | at most 2 ns | met |
| receiver | 1 | nominal | phase_ui | 0.67883 |  |  | no limit |
| jitter |  | nominal | below_s | 3.0347e-08 |  |  | no limit |
| jitter |  | nominal | above_s | 3.0419e-08 |  |  | no limit |
| jitter |  | nominal | slope_v_per_ns | 1.387 |  |  | no limit |
| jitter |  | nominal | falling_s | 3.099e-08 |  |  | no limit |
| jitter |  | nominal | opening_s | 3.1296e-08 |  |  | no limit |
| jitter |  | nominal | rising_s | 3.0383e-08 |  |  | no limit |
| jitter |  | nominal | loop_delay_ps | 305.42 |  |  | no limit |
| jitter |  | nominal | light_ps | 167.87 |  |  | no limit |
| jitter |  | nominal | offset_mv | -0.16597 |  |  | no limit |
| jitter |  | nominal | lock_offset_mv | -0.72024 |  |  | no limit |
| jitter |  | nominal | lock_tune_v | 0.62798 |  |  | no limit |
| jitter |  | nominal | noise_uv | 3365.1 |  |  | no limit |
| jitter |  | nominal | jitter_open_ps | 2.4263 |  |  | no limit |
| jitter |  | nominal | shot_density_ratio | 1 |  |  | no limit |
| jitter |  | nominal | jitter_shot_ps | 0.79673 |  |  | no limit |
| jitter |  | nominal | jitter_reset_ps | 0.57358 |  |  | no limit |
| jitter |  | nominal | jitter_tune_ps | 2.5706 |  |  | no limit |
| jitter |  | nominal | jitter_ps | 3.6686 | jitter | at most 3 ps | missed |
| cm_servo |  | nominal | tune_v | 0.62798 |  |  | no limit |
| cm_servo |  | nominal | cm_error_mv | -0.61014 |  |  | no limit |
| cm_servo |  | nominal | dc_gain_db | 54.88 |  |  | no limit |
| cm_servo |  | nominal | crossover_hz | 1.3152e+07 |  |  | no limit |
| cm_servo |  | nominal | crossover_phase | -116.9 |  |  | no limit |
| cm_servo |  | nominal | phase_margin_deg | 63.095 | cm_servo_stability | at least 60 deg | met |
| dump_follower |  | nominal | tune_v | 0.62798 |  |  | no limit |
| dump_follower |  | nominal | dump_error_mv | -1.518 |  |  | no limit |
| dump_follower |  | nominal | dc_gain_db | 26.223 |  |  | no limit |
| dump_follower |  | nominal | crossover_hz | 3.8926e+08 |  |  | no limit |
| dump_follower |  | nominal | crossover_phase | -92.298 |  |  | no limit |
| dump_follower |  | nominal | phase_margin_deg | 87.702 | dump_follower_stability | at least 60 deg | met |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | tune_v | 0.15 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | dump_error_mv | 56.057 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | dc_gain_db | 19.543 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | crossover_hz | 2.7964e+08 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | crossover_phase | -101.68 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | phase_margin_deg | 78.324 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | tune_v | 0.3 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | dump_error_mv | 42.71 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | dc_gain_db | 21.676 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | crossover_hz | 2.9168e+08 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | crossover_phase | -102.31 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | phase_margin_deg | 77.689 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | tune_v | 0.45 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | dump_error_mv | 24.897 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | dc_gain_db | 24.12 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | crossover_hz | 3.4447e+08 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | crossover_phase | -113.06 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | phase_margin_deg | 66.939 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | tune_v | 0.8 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | dump_error_mv | 15.041 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | dc_gain_db | 22.358 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | crossover_hz | 4.0543e+08 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | crossover_phase | -87.662 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | phase_margin_deg | 92.338 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | tune_v | 0.15 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | dump_error_mv | 5.9022 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | dc_gain_db | 14.387 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | crossover_hz | 2.8998e+08 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | crossover_phase | -92.813 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | phase_margin_deg | 87.187 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | tune_v | 0.3 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | dump_error_mv | -11.894 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | dc_gain_db | 20.769 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | crossover_hz | 3.2539e+08 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | crossover_phase | -99.284 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | phase_margin_deg | 80.716 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | tune_v | 0.45 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | dump_error_mv | -23.496 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | dc_gain_db | 23.831 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | crossover_hz | 3.1151e+08 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | crossover_phase | -108.53 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | phase_margin_deg | 71.467 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | tune_v | 0.8 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | dump_error_mv | -35.789 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | dc_gain_db | 24.196 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | crossover_hz | 4.1215e+08 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | crossover_phase | -91.063 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | phase_margin_deg | 88.937 | dump_follower_acquisition | at least 60 deg | met |
| disabled |  | nominal | supply_a | 2.3243e-05 |  |  | no limit |
| disabled |  | nominal | out_max_v | 4.4522e-07 | disabled_out | at most 0.12 V | met |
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
| receiver | 0 | nominal | drift_ui | 0.00068211 | lock_drift | at most 0.1 UI | met |
| receiver | 0 | nominal | lock_time_ns | 17.546 | lock_time | at most 30 ns | met |
| receiver | 0 | nominal | lock_time_ns | 17.546 | lock_time_samples | at most 30 ns | met |
| receiver | 0 | nominal | duty_pct | 48.836 | duty_cycle | 47 to 53 % | met |
| receiver | 0 | nominal | duty_settle_cycle | 28 | duty_settle | at most 40 cycles | met |
| receiver | 0 | nominal | power_uw | 1689 |  |  | no limit |
| receiver | 0 | nominal | tune_overshoot_pct | 3.0201 | tune_overshoot | at most 20 % | met |
| receiver | 0 | nominal | cm_error_mv | 0.79468 | input_common_mode | -10 to 10 mV | met |
| receiver | 0 | nominal | vcm_v | 0.72697 |  |  | no limit |
| receiver | 0 | nominal | loop_delay_ps | 215.73 |  |  | no limit |
| receiver | 0 | nominal | tail1_min_v | 0.52912 | tail1_headroom | at least 0.16 V | met |
| receiver | 0 | nominal | sink_min_v | 0.62784 |  |  | no limit |
| receiver | 0 | nominal | source_vsd_min_v | 0.46988 | source_headroom | at least 0.25 V | met |
| receiver | 0 | nominal | tune_final_v | 0.51798 |  |  | no limit |
| receiver | 0 | nominal | dump_error_max_mv | 32.201 |  |  | no limit |
| receiver | 0 | nominal | dump_follow_max_mv | 81.822 | dump_follow | at most 100 mV | met |
| receiver | 0 | nominal | bias_settle_ns | 0.13537 | bias_start | at most 2 ns | met |
| receiver | 0 | nominal | phase_ui | 0.41213 |  |  | no limit |
| receiver | 1 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 1 | nominal | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 1 | nominal | drift_ui | 0.0032299 | lock_drift | at most 0.1 UI | met |
| receiver | 1 | nominal | lock_time_ns | 19.666 | lock_time | at most 30 ns | met |
| receiver | 1 | nominal | lock_time_ns | 19.666 | lock_time_samples | at most 30 ns | met |
| receiver | 1 | nominal | duty_pct | 49.063 | duty_from_vdd | 47 to 53 % | met |
| receiver | 1 | nominal | duty_settle_cycle | 39 | duty_settle | at most 40 cycles | met |
| receiver | 1 | nominal | power_uw | 1685.4 |  |  | no limit |
| receiver | 1 | nominal | tune_overshoot_pct | 3.6913 | tune_overshoot | at most 20 % | met |
| receiver | 1 | nominal | cm_error_mv | 14.18 | input_common_mode | -10 to 10 mV | missed |
| receiver | 1 | nominal | vcm_v | 0.72707 |  |  | no limit |
| receiver | 1 | nominal | loop_delay_ps | 195.56 |  |  | no limit |
| receiver | 1 | nominal | tail1_min_v | 0.53328 | tail1_headroom | at least 0.16 V | met |
| receiver | 1 | nominal | sink_min_v | 0.61826 |  |  | no limit |
| receiver | 1 | nominal | source_vsd_min_v | 0.40779 | source_headroom | at least 0.25 V | met |
| receiver | 1 | nominal | tune_final_v | 0.51934 |  |  | no limit |
| receiver | 1 | nominal | dump_error_max_mv | 38.849 |  |  | no limit |
| receiver | 1 | nominal | dump_follow_max_mv | 40.887 | dump_follow | at most 100 mV | met |
| receiver | 1 | nominal | bias_settle_ns | 0.12756 | bias_start | at most 2 ns | met |
| receiver | 1 | nominal | phase_ui | 0.41034 |  |  | no limit |
| jitter |  | nominal | below_s | 3.0328e-08 |  |  | no limit |
| jitter |  | nominal | above_s | 3.0422e-08 |  |  | no limit |
| jitter |  | nominal | slope_v_per_ns | 1.0583 |  |  | no limit |
| jitter |  | nominal | falling_s | 3.0785e-08 |  |  | no limit |
| jitter |  | nominal | opening_s | 3.105e-08 |  |  | no limit |
| jitter |  | nominal | rising_s | 3.0374e-08 |  |  | no limit |
| jitter |  | nominal | loop_delay_ps | 265.39 |  |  | no limit |
| jitter |  | nominal | light_ps | 158.96 |  |  | no limit |
| jitter |  | nominal | offset_mv | -0.08479 |  |  | no limit |
| jitter |  | nominal | lock_offset_mv | -1.7895 |  |  | no limit |
| jitter |  | nominal | lock_tune_v | 0.52105 |  |  | no limit |
| jitter |  | nominal | noise_uv | 2098.1 |  |  | no limit |
| jitter |  | nominal | jitter_open_ps | 1.9825 |  |  | no limit |
| jitter |  | nominal | shot_density_ratio | 1 |  |  | no limit |
| jitter |  | nominal | jitter_shot_ps | 0.77301 |  |  | no limit |
| jitter |  | nominal | jitter_reset_ps | 0.58274 |  |  | no limit |
| jitter |  | nominal | jitter_tune_ps | 0.17097 |  |  | no limit |
| jitter |  | nominal | jitter_ps | 2.2128 | jitter | at most 3 ps | met |
| cm_servo |  | nominal | tune_v | 0.52105 |  |  | no limit |
| cm_servo |  | nominal | cm_error_mv | 0.18182 |  |  | no limit |
| cm_servo |  | nominal | dc_gain_db | 52.663 |  |  | no limit |
| cm_servo |  | nominal | crossover_hz | 9.3419e+06 |  |  | no limit |
| cm_servo |  | nominal | crossover_phase | -113.65 |  |  | no limit |
| cm_servo |  | nominal | phase_margin_deg | 66.347 | cm_servo_stability | at least 60 deg | met |
| dump_follower |  | nominal | tune_v | 0.52105 |  |  | no limit |
| dump_follower |  | nominal | dump_error_mv | 16.782 |  |  | no limit |
| dump_follower |  | nominal | dc_gain_db | 26.927 |  |  | no limit |
| dump_follower |  | nominal | crossover_hz | 3.6599e+08 |  |  | no limit |
| dump_follower |  | nominal | crossover_phase | -83.781 |  |  | no limit |
| dump_follower |  | nominal | phase_margin_deg | 96.219 | dump_follower_stability | at least 60 deg | met |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | tune_v | 0.15 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | dump_error_mv | 73.896 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | dc_gain_db | 19.067 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | crossover_hz | 2.7736e+08 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | crossover_phase | -96.469 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.15) |  | nominal | phase_margin_deg | 83.531 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | tune_v | 0.3 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | dump_error_mv | 42.566 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | dc_gain_db | 23.652 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | crossover_hz | 3.97e+08 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | crossover_phase | -107.02 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.3) |  | nominal | phase_margin_deg | 72.978 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | tune_v | 0.45 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | dump_error_mv | 23.042 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | dc_gain_db | 26.342 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | crossover_hz | 3.5818e+08 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | crossover_phase | -92.537 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.45) |  | nominal | phase_margin_deg | 87.463 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | tune_v | 0.8 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | dump_error_mv | 8.9078 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | dc_gain_db | 27.249 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | crossover_hz | 4.1172e+08 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | crossover_phase | -83.735 |  |  | no limit |
| dump_follower (pump_sense=0 tune_hold=0.8) |  | nominal | phase_margin_deg | 96.265 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | tune_v | 0.15 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | dump_error_mv | 40.129 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | dc_gain_db | 16.145 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | crossover_hz | 2.8788e+08 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | crossover_phase | -89.356 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.15) |  | nominal | phase_margin_deg | 90.644 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | tune_v | 0.3 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | dump_error_mv | 13.919 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | dc_gain_db | 23.173 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | crossover_hz | 4.0061e+08 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | crossover_phase | -107.08 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.3) |  | nominal | phase_margin_deg | 72.922 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | tune_v | 0.45 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | dump_error_mv | -7.6623 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | dc_gain_db | 26.327 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | crossover_hz | 3.8467e+08 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | crossover_phase | -98.974 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.45) |  | nominal | phase_margin_deg | 81.026 | dump_follower_acquisition | at least 60 deg | met |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | tune_v | 0.8 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | dump_error_mv | -31.382 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | dc_gain_db | 26.933 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | crossover_hz | 4.101e+08 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | crossover_phase | -84.459 |  |  | no limit |
| dump_follower (pump_sense=1 tune_hold=0.8) |  | nominal | phase_margin_deg | 95.541 | dump_follower_acquisition | at least 60 deg | met |
| disabled |  | nominal | supply_a | 2.3906e-05 |  |  | no limit |
| disabled |  | nominal | out_max_v | 2.1929e-06 | disabled_out | at most 0.12 V | met |
| disabled |  | nominal | reset_max_v | 3.0675e-05 | disabled_reset | at most 0.12 V | met |
| disabled |  | nominal | vcm_v | 0.17925 |  |  | no limit |
| disabled |  | nominal | input_cm_v | 0.21059 |  |  | no limit |
| disabled |  | nominal | supply_ua | 23.906 | disabled_supply | at most 25 uA | met |
| disabled |  | nominal | input_cm_error_mv | 31.34 |  |  | no limit |
| receiver | 0 | 10 samples | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 0 | 10 samples | drift_ui | 0.00027417 to 0.0010319 (sigma 0.000281) |  |  | no limit |
| receiver | 0 | 10 samples | lock_time_ns | 16.497 to 18.58 (sigma 0.717) | lock_time_samples | at most 30 ns | met |
| receiver | 0 | 10 samples | duty_pct | 48.057 to 50.487 (sigma 0.667) | duty_cycle | 47 to 53 % | met |
| receiver | 0 | 10 samples | duty_settle_cycle | 27 to 31 (sigma 1.32) | duty_settle | at most 40 cycles | met |
| receiver | 0 | 10 samples | power_uw | 1609.1 to 1742.5 (sigma 39.5) |  |  | no limit |
| receiver | 0 | 10 samples | tune_overshoot_pct | 2.8668 to 3.2837 (sigma 0.134) |  |  | no limit |
| receiver | 0 | 10 samples | cm_error_mv | -8.1653 to 19.729 (sigma 7.96) |  |  | no limit |
| receiver | 0 | 10 samples | vcm_v | 0.72448 to 0.72957 (sigma 0.00144) |  |  | no limit |
| receiver | 0 | 10 samples | loop_delay_ps | 204.56 to 250.2 (sigma 14.4) |  |  | no limit |
| receiver | 0 | 10 samples | tail1_min_v | 0.51781 to 0.54688 (sigma 0.0103) | tail1_headroom | at least 0.16 V | met |
| receiver | 0 | 10 samples | sink_min_v | 0.62443 to 0.65271 (sigma 0.00813) |  |  | no limit |
| receiver | 0 | 10 samples | source_vsd_min_v | 0.43616 to 0.49984 (sigma 0.0178) | source_headroom | at least 0.25 V | met |
| receiver | 0 | 10 samples | tune_final_v | 0.50931 to 0.52126 (sigma 0.00463) |  |  | no limit |
| receiver | 0 | 10 samples | dump_error_max_mv | 29.665 to 40.804 (sigma 3.23) |  |  | no limit |
| receiver | 0 | 10 samples | dump_follow_max_mv | 72.619 to 87.931 (sigma 5.18) | dump_follow | at most 100 mV | met |
| receiver | 0 | 10 samples | bias_settle_ns | 0.12739 to 0.15138 (sigma 0.00896) |  |  | no limit |
| receiver | 0 | 10 samples | phase_ui | 0.39594 to 0.43122 (sigma 0.0105) |  |  | no limit |

## Runs

| log | exit status | time |
|---|---|---|
| receiver.ss_hot_low.log | 0 | 64 s |
| jitter.ss_hot_low.log | 0 | 103 s |
| cm_servo.ss_hot_low.log | 0 | 2 s |
| dump_follower.ss_hot_low.log | 0 | 8 s |
| disabled.ss_hot_low.log | 0 | 30 s |
| receiver.ff_hot_low.log | 0 | 64 s |
| jitter.ff_hot_low.log | 0 | 100 s |
| cm_servo.ff_hot_low.log | 0 | 2 s |
| dump_follower.ff_hot_low.log | 0 | 7 s |
| disabled.ff_hot_low.log | 0 | 31 s |
| receiver.ff_cold_high.log | 1 | 61 s |
| jitter.ff_cold_high.log | 0 | 113 s |
| cm_servo.ff_cold_high.log | 0 | 2 s |
| dump_follower.ff_cold_high.log | 0 | 8 s |
| disabled.ff_cold_high.log | 0 | 31 s |
| receiver.ss_bcs.log | 1 | 60 s |
| jitter.ss_bcs.log | 1 | 107 s |
| cm_servo.ss_bcs.log | 0 | 2 s |
| dump_follower.ss_bcs.log | 0 | 8 s |
| disabled.ss_bcs.log | 0 | 31 s |
| receiver.ff_wcs.log | 1 | 60 s |
| jitter.ff_wcs.log | 0 | 103 s |
| cm_servo.ff_wcs.log | 0 | 2 s |
| dump_follower.ff_wcs.log | 0 | 7 s |
| disabled.ff_wcs.log | 0 | 29 s |
| receiver.ff_wcs.samples.log | 1 | 326 s |
| receiver.ff_cold_high.samples.log | 1 | 333 s |

