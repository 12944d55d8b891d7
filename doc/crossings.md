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
| ss_bcs | missed 5 | missed 1 | met | met | met |  |
| ff_wcs | missed 1 | met | met | met | met | met |

## Duty cycle selection

| crossing | nominal duty (%) | from 50 % (pp) | samples |
|---|---|---|---|
| ss_hot_low | 50.42 | 0.42 |  |
| ff_hot_low | 49.969 | 0.031 |  |
| ff_cold_high | 48.902 | 1.1 | run |
| ss_bcs | 50.201 | 0.201 |  |
| ff_wcs | 48.822 | 1.18 | run |

## ss_hot_low

| bench | tune start | run | figure | value | row | limit | status |
|---|---|---|---|---|---|---|---|
| receiver | 0 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 0 | nominal | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 0 | nominal | drift_ui | 0.0017981 | lock_drift | at most 0.1 UI | met |
| receiver | 0 | nominal | lock_time_ns | 20.797 | lock_time | at most 30 ns | met |
| receiver | 0 | nominal | lock_time_ns | 20.797 | lock_time_samples | at most 30 ns | met |
| receiver | 0 | nominal | duty_pct | 50.42 | duty_cycle | 47 to 53 % | met |
| receiver | 0 | nominal | duty_settle_cycle | 34 | duty_settle | at most 40 cycles | met |
| receiver | 0 | nominal | power_uw | 1081.8 |  |  | no limit |
| receiver | 0 | nominal | tune_overshoot_pct | 4.7726 | tune_overshoot | at most 20 % | met |
| receiver | 0 | nominal | cm_error_mv | 5.4173 | input_common_mode | -10 to 10 mV | met |
| receiver | 0 | nominal | vcm_v | 0.59332 |  |  | no limit |
| receiver | 0 | nominal | loop_delay_ps | 365.55 |  |  | no limit |
| receiver | 0 | nominal | tail1_min_v | 0.22653 | tail1_headroom | at least 0.16 V | met |
| receiver | 0 | nominal | sink_min_v | 0.49749 |  |  | no limit |
| receiver | 0 | nominal | source_vsd_min_v | 0.39178 | source_headroom | at least 0.25 V | met |
| receiver | 0 | nominal | tune_final_v | 0.60674 |  |  | no limit |
| receiver | 0 | nominal | dump_error_max_mv | 40.77 |  |  | no limit |
| receiver | 0 | nominal | dump_follow_max_mv | 54.36 | dump_follow | at most 100 mV | met |
| receiver | 0 | nominal | bias_settle_ns | 0.17766 | bias_start | at most 2 ns | met |
| receiver | 0 | nominal | phase_ui | 0.65302 |  |  | no limit |
| receiver | 1 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 1 | nominal | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 1 | nominal | drift_ui | 0.0032127 | lock_drift | at most 0.1 UI | met |
| receiver | 1 | nominal | lock_time_ns | 10.906 | lock_time | at most 30 ns | met |
| receiver | 1 | nominal | lock_time_ns | 10.906 | lock_time_samples | at most 30 ns | met |
| receiver | 1 | nominal | duty_pct | 50.389 | duty_from_vdd | 47 to 53 % | met |
| receiver | 1 | nominal | duty_settle_cycle | 26 | duty_settle | at most 40 cycles | met |
| receiver | 1 | nominal | power_uw | 1073.4 |  |  | no limit |
| receiver | 1 | nominal | tune_overshoot_pct | 7.0697 | tune_overshoot | at most 20 % | met |
| receiver | 1 | nominal | cm_error_mv | 3.0465 | input_common_mode | -10 to 10 mV | met |
| receiver | 1 | nominal | vcm_v | 0.59331 |  |  | no limit |
| receiver | 1 | nominal | loop_delay_ps | 364.25 |  |  | no limit |
| receiver | 1 | nominal | tail1_min_v | 0.22806 | tail1_headroom | at least 0.16 V | met |
| receiver | 1 | nominal | sink_min_v | 0.4954 |  |  | no limit |
| receiver | 1 | nominal | source_vsd_min_v | 0.39094 | source_headroom | at least 0.25 V | met |
| receiver | 1 | nominal | tune_final_v | 0.60804 |  |  | no limit |
| receiver | 1 | nominal | dump_error_max_mv | 40.701 |  |  | no limit |
| receiver | 1 | nominal | dump_follow_max_mv | 64.072 | dump_follow | at most 100 mV | met |
| receiver | 1 | nominal | bias_settle_ns | 0.17122 | bias_start | at most 2 ns | met |
| receiver | 1 | nominal | phase_ui | 0.65424 |  |  | no limit |
| jitter |  | nominal | below_s | 3.0342e-08 |  |  | no limit |
| jitter |  | nominal | above_s | 3.0421e-08 |  |  | no limit |
| jitter |  | nominal | slope_v_per_ns | 1.2734 |  |  | no limit |
| jitter |  | nominal | falling_s | 3.0981e-08 |  |  | no limit |
| jitter |  | nominal | opening_s | 3.1278e-08 |  |  | no limit |
| jitter |  | nominal | rising_s | 3.038e-08 |  |  | no limit |
| jitter |  | nominal | loop_delay_ps | 297.73 |  |  | no limit |
| jitter |  | nominal | light_ps | 165.21 |  |  | no limit |
| jitter |  | nominal | offset_mv | -0.09771 |  |  | no limit |
| jitter |  | nominal | lock_offset_mv | -0.53425 |  |  | no limit |
| jitter |  | nominal | lock_tune_v | 0.64658 |  |  | no limit |
| jitter |  | nominal | noise_uv | 2547.6 |  |  | no limit |
| jitter |  | nominal | jitter_open_ps | 2.0006 |  |  | no limit |
| jitter |  | nominal | shot_density_ratio | 1 |  |  | no limit |
| jitter |  | nominal | jitter_shot_ps | 0.78978 |  |  | no limit |
| jitter |  | nominal | jitter_reset_ps | 0.5565 |  |  | no limit |
| jitter |  | nominal | jitter_tune_ps | 0.70246 |  |  | no limit |
| jitter |  | nominal | jitter_ps | 2.3301 | jitter | at most 3 ps | met |
| cm_servo |  | nominal | tune_v | 0.64658 |  |  | no limit |
| cm_servo |  | nominal | cm_error_mv | -1.123 |  |  | no limit |
| cm_servo |  | nominal | dc_gain_db | 49.548 |  |  | no limit |
| cm_servo |  | nominal | crossover_hz | 6.4783e+06 |  |  | no limit |
| cm_servo |  | nominal | crossover_phase | -110.18 |  |  | no limit |
| cm_servo |  | nominal | phase_margin_deg | 69.819 | cm_servo_stability | at least 60 deg | met |
| dump_follower |  | nominal | tune_v | 0.64658 |  |  | no limit |
| dump_follower |  | nominal | dump_error_mv | 6.5283 |  |  | no limit |
| dump_follower |  | nominal | dc_gain_db | 27.584 |  |  | no limit |
| dump_follower |  | nominal | crossover_hz | 2.6248e+08 |  |  | no limit |
| dump_follower |  | nominal | crossover_phase | -105.24 |  |  | no limit |
| dump_follower |  | nominal | phase_margin_deg | 74.76 | dump_follower_stability | at least 60 deg | met |
| disabled |  | nominal | supply_a | 2.2774e-05 |  |  | no limit |
| disabled |  | nominal | out_max_v | 3.3793e-07 | disabled_out | at most 0.12 V | met |
| disabled |  | nominal | reset_max_v | 3.3579e-05 | disabled_reset | at most 0.12 V | met |
| disabled |  | nominal | vcm_v | 0.14493 |  |  | no limit |
| disabled |  | nominal | input_cm_v | 0.17205 |  |  | no limit |
| disabled |  | nominal | supply_ua | 22.774 | disabled_supply | at most 25 uA | met |
| disabled |  | nominal | input_cm_error_mv | 27.113 |  |  | no limit |

## ff_hot_low

| bench | tune start | run | figure | value | row | limit | status |
|---|---|---|---|---|---|---|---|
| receiver | 0 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 0 | nominal | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 0 | nominal | drift_ui | 0.00026202 | lock_drift | at most 0.1 UI | met |
| receiver | 0 | nominal | lock_time_ns | 17.659 | lock_time | at most 30 ns | met |
| receiver | 0 | nominal | lock_time_ns | 17.659 | lock_time_samples | at most 30 ns | met |
| receiver | 0 | nominal | duty_pct | 49.969 | duty_cycle | 47 to 53 % | met |
| receiver | 0 | nominal | duty_settle_cycle | 30 | duty_settle | at most 40 cycles | met |
| receiver | 0 | nominal | power_uw | 1184.2 |  |  | no limit |
| receiver | 0 | nominal | tune_overshoot_pct | 3.261 | tune_overshoot | at most 20 % | met |
| receiver | 0 | nominal | cm_error_mv | -0.32788 | input_common_mode | -10 to 10 mV | met |
| receiver | 0 | nominal | vcm_v | 0.5946 |  |  | no limit |
| receiver | 0 | nominal | loop_delay_ps | 274.14 |  |  | no limit |
| receiver | 0 | nominal | tail1_min_v | 0.29757 | tail1_headroom | at least 0.16 V | met |
| receiver | 0 | nominal | sink_min_v | 0.49267 |  |  | no limit |
| receiver | 0 | nominal | source_vsd_min_v | 0.36694 | source_headroom | at least 0.25 V | met |
| receiver | 0 | nominal | tune_final_v | 0.50771 |  |  | no limit |
| receiver | 0 | nominal | dump_error_max_mv | 41.905 |  |  | no limit |
| receiver | 0 | nominal | dump_follow_max_mv | 74.852 | dump_follow | at most 100 mV | met |
| receiver | 0 | nominal | bias_settle_ns | 0.16986 | bias_start | at most 2 ns | met |
| receiver | 0 | nominal | phase_ui | 0.50072 |  |  | no limit |
| receiver | 1 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 1 | nominal | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 1 | nominal | drift_ui | 0.0020092 | lock_drift | at most 0.1 UI | met |
| receiver | 1 | nominal | lock_time_ns | 12.761 | lock_time | at most 30 ns | met |
| receiver | 1 | nominal | lock_time_ns | 12.761 | lock_time_samples | at most 30 ns | met |
| receiver | 1 | nominal | duty_pct | 50.145 | duty_from_vdd | 47 to 53 % | met |
| receiver | 1 | nominal | duty_settle_cycle | 31 | duty_settle | at most 40 cycles | met |
| receiver | 1 | nominal | power_uw | 1180.5 |  |  | no limit |
| receiver | 1 | nominal | tune_overshoot_pct | 4.4798 | tune_overshoot | at most 20 % | met |
| receiver | 1 | nominal | cm_error_mv | 4.2252 | input_common_mode | -10 to 10 mV | met |
| receiver | 1 | nominal | vcm_v | 0.59464 |  |  | no limit |
| receiver | 1 | nominal | loop_delay_ps | 278.49 |  |  | no limit |
| receiver | 1 | nominal | tail1_min_v | 0.30161 | tail1_headroom | at least 0.16 V | met |
| receiver | 1 | nominal | sink_min_v | 0.4948 |  |  | no limit |
| receiver | 1 | nominal | source_vsd_min_v | 0.35768 | source_headroom | at least 0.25 V | met |
| receiver | 1 | nominal | tune_final_v | 0.50569 |  |  | no limit |
| receiver | 1 | nominal | dump_error_max_mv | 41.876 |  |  | no limit |
| receiver | 1 | nominal | dump_follow_max_mv | 51.308 | dump_follow | at most 100 mV | met |
| receiver | 1 | nominal | bias_settle_ns | 0.16687 | bias_start | at most 2 ns | met |
| receiver | 1 | nominal | phase_ui | 0.50108 |  |  | no limit |
| jitter |  | nominal | below_s | 3.031e-08 |  |  | no limit |
| jitter |  | nominal | above_s | 3.0398e-08 |  |  | no limit |
| jitter |  | nominal | slope_v_per_ns | 1.1447 |  |  | no limit |
| jitter |  | nominal | falling_s | 3.087e-08 |  |  | no limit |
| jitter |  | nominal | opening_s | 3.1137e-08 |  |  | no limit |
| jitter |  | nominal | rising_s | 3.0353e-08 |  |  | no limit |
| jitter |  | nominal | loop_delay_ps | 266.62 |  |  | no limit |
| jitter |  | nominal | light_ps | 137.71 |  |  | no limit |
| jitter |  | nominal | offset_mv | -0.15007 |  |  | no limit |
| jitter |  | nominal | lock_offset_mv | -1.8108 |  |  | no limit |
| jitter |  | nominal | lock_tune_v | 0.51892 |  |  | no limit |
| jitter |  | nominal | noise_uv | 2362.2 |  |  | no limit |
| jitter |  | nominal | jitter_open_ps | 2.0636 |  |  | no limit |
| jitter |  | nominal | shot_density_ratio | 1 |  |  | no limit |
| jitter |  | nominal | jitter_shot_ps | 0.71231 |  |  | no limit |
| jitter |  | nominal | jitter_reset_ps | 0.56728 |  |  | no limit |
| jitter |  | nominal | jitter_tune_ps | 0.18641 |  |  | no limit |
| jitter |  | nominal | jitter_ps | 2.2633 | jitter | at most 3 ps | met |
| cm_servo |  | nominal | tune_v | 0.51892 |  |  | no limit |
| cm_servo |  | nominal | cm_error_mv | -0.39298 |  |  | no limit |
| cm_servo |  | nominal | dc_gain_db | 49.859 |  |  | no limit |
| cm_servo |  | nominal | crossover_hz | 8.9525e+06 |  |  | no limit |
| cm_servo |  | nominal | crossover_phase | -116.41 |  |  | no limit |
| cm_servo |  | nominal | phase_margin_deg | 63.586 | cm_servo_stability | at least 60 deg | met |
| dump_follower |  | nominal | tune_v | 0.51892 |  |  | no limit |
| dump_follower |  | nominal | dump_error_mv | 16.06 |  |  | no limit |
| dump_follower |  | nominal | dc_gain_db | 27.591 |  |  | no limit |
| dump_follower |  | nominal | crossover_hz | 3.0528e+08 |  |  | no limit |
| dump_follower |  | nominal | crossover_phase | -111.58 |  |  | no limit |
| dump_follower |  | nominal | phase_margin_deg | 68.422 | dump_follower_stability | at least 60 deg | met |
| disabled |  | nominal | supply_a | 2.418e-05 |  |  | no limit |
| disabled |  | nominal | out_max_v | 2.2027e-06 | disabled_out | at most 0.12 V | met |
| disabled |  | nominal | reset_max_v | 3.8009e-05 | disabled_reset | at most 0.12 V | met |
| disabled |  | nominal | vcm_v | 0.22813 |  |  | no limit |
| disabled |  | nominal | input_cm_v | 0.24128 |  |  | no limit |
| disabled |  | nominal | supply_ua | 24.18 | disabled_supply | at most 25 uA | met |
| disabled |  | nominal | input_cm_error_mv | 13.153 |  |  | no limit |

## ff_cold_high

| bench | tune start | run | figure | value | row | limit | status |
|---|---|---|---|---|---|---|---|
| receiver | 0 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 0 | nominal | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 0 | nominal | drift_ui | 0.00035849 | lock_drift | at most 0.1 UI | met |
| receiver | 0 | nominal | lock_time_ns | 14.595 | lock_time | at most 30 ns | met |
| receiver | 0 | nominal | lock_time_ns | 14.595 | lock_time_samples | at most 30 ns | met |
| receiver | 0 | nominal | duty_pct | 48.902 | duty_cycle | 47 to 53 % | met |
| receiver | 0 | nominal | duty_settle_cycle | 26 | duty_settle | at most 40 cycles | met |
| receiver | 0 | nominal | power_uw | 1678.9 |  |  | no limit |
| receiver | 0 | nominal | tune_overshoot_pct | 8.0787 | tune_overshoot | at most 20 % | met |
| receiver | 0 | nominal | cm_error_mv | -2.0526 | input_common_mode | -10 to 10 mV | met |
| receiver | 0 | nominal | vcm_v | 0.7271 |  |  | no limit |
| receiver | 0 | nominal | loop_delay_ps | 210.57 |  |  | no limit |
| receiver | 0 | nominal | tail1_min_v | 0.4535 | tail1_headroom | at least 0.16 V | met |
| receiver | 0 | nominal | sink_min_v | 0.62531 |  |  | no limit |
| receiver | 0 | nominal | source_vsd_min_v | 0.4756 | source_headroom | at least 0.25 V | met |
| receiver | 0 | nominal | tune_final_v | 0.50908 |  |  | no limit |
| receiver | 0 | nominal | dump_error_max_mv | 54.918 |  |  | no limit |
| receiver | 0 | nominal | dump_follow_max_mv | 78.812 | dump_follow | at most 100 mV | met |
| receiver | 0 | nominal | bias_settle_ns | 0.20303 | bias_start | at most 2 ns | met |
| receiver | 0 | nominal | phase_ui | 0.40267 |  |  | no limit |
| receiver | 1 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 1 | nominal | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 1 | nominal | drift_ui | 0.00042442 | lock_drift | at most 0.1 UI | met |
| receiver | 1 | nominal | lock_time_ns | 12.665 | lock_time | at most 30 ns | met |
| receiver | 1 | nominal | lock_time_ns | 12.665 | lock_time_samples | at most 30 ns | met |
| receiver | 1 | nominal | duty_pct | 48.843 | duty_from_vdd | 47 to 53 % | met |
| receiver | 1 | nominal | duty_settle_cycle | 37 | duty_settle | at most 40 cycles | met |
| receiver | 1 | nominal | power_uw | 1673.2 |  |  | no limit |
| receiver | 1 | nominal | tune_overshoot_pct | 6.2195 | tune_overshoot | at most 20 % | met |
| receiver | 1 | nominal | cm_error_mv | -3.5341 | input_common_mode | -10 to 10 mV | met |
| receiver | 1 | nominal | vcm_v | 0.72707 |  |  | no limit |
| receiver | 1 | nominal | loop_delay_ps | 202.74 |  |  | no limit |
| receiver | 1 | nominal | tail1_min_v | 0.45499 | tail1_headroom | at least 0.16 V | met |
| receiver | 1 | nominal | sink_min_v | 0.60966 |  |  | no limit |
| receiver | 1 | nominal | source_vsd_min_v | 0.4726 | source_headroom | at least 0.25 V | met |
| receiver | 1 | nominal | tune_final_v | 0.51151 |  |  | no limit |
| receiver | 1 | nominal | dump_error_max_mv | 54.942 |  |  | no limit |
| receiver | 1 | nominal | dump_follow_max_mv | 58.944 | dump_follow | at most 100 mV | met |
| receiver | 1 | nominal | bias_settle_ns | 0.20627 | bias_start | at most 2 ns | met |
| receiver | 1 | nominal | phase_ui | 0.4018 |  |  | no limit |
| jitter |  | nominal | below_s | 3.0309e-08 |  |  | no limit |
| jitter |  | nominal | above_s | 3.0399e-08 |  |  | no limit |
| jitter |  | nominal | slope_v_per_ns | 1.1101 |  |  | no limit |
| jitter |  | nominal | falling_s | 3.079e-08 |  |  | no limit |
| jitter |  | nominal | opening_s | 3.1031e-08 |  |  | no limit |
| jitter |  | nominal | rising_s | 3.0353e-08 |  |  | no limit |
| jitter |  | nominal | loop_delay_ps | 241.53 |  |  | no limit |
| jitter |  | nominal | light_ps | 138.3 |  |  | no limit |
| jitter |  | nominal | offset_mv | -0.11535 |  |  | no limit |
| jitter |  | nominal | lock_offset_mv | -1.9152 |  |  | no limit |
| jitter |  | nominal | lock_tune_v | 0.50848 |  |  | no limit |
| jitter |  | nominal | noise_uv | 1957.4 |  |  | no limit |
| jitter |  | nominal | jitter_open_ps | 1.7632 |  |  | no limit |
| jitter |  | nominal | shot_density_ratio | 1 |  |  | no limit |
| jitter |  | nominal | jitter_shot_ps | 0.71404 |  |  | no limit |
| jitter |  | nominal | jitter_reset_ps | 0.54344 |  |  | no limit |
| jitter |  | nominal | jitter_tune_ps | 0.24883 |  |  | no limit |
| jitter |  | nominal | jitter_ps | 1.994 | jitter | at most 3 ps | met |
| cm_servo |  | nominal | tune_v | 0.50848 |  |  | no limit |
| cm_servo |  | nominal | cm_error_mv | 0.098953 |  |  | no limit |
| cm_servo |  | nominal | dc_gain_db | 56.684 |  |  | no limit |
| cm_servo |  | nominal | crossover_hz | 1.6881e+07 |  |  | no limit |
| cm_servo |  | nominal | crossover_phase | -117.23 |  |  | no limit |
| cm_servo |  | nominal | phase_margin_deg | 62.77 | cm_servo_stability | at least 60 deg | met |
| dump_follower |  | nominal | tune_v | 0.50848 |  |  | no limit |
| dump_follower |  | nominal | dump_error_mv | 19.027 |  |  | no limit |
| dump_follower |  | nominal | dc_gain_db | 29.462 |  |  | no limit |
| dump_follower |  | nominal | crossover_hz | 3.9427e+08 |  |  | no limit |
| dump_follower |  | nominal | crossover_phase | -110.72 |  |  | no limit |
| dump_follower |  | nominal | phase_margin_deg | 69.282 | dump_follower_stability | at least 60 deg | met |
| disabled |  | nominal | supply_a | 2.4464e-05 |  |  | no limit |
| disabled |  | nominal | out_max_v | 9.7485e-07 | disabled_out | at most 0.12 V | met |
| disabled |  | nominal | reset_max_v | 2.3829e-05 | disabled_reset | at most 0.12 V | met |
| disabled |  | nominal | vcm_v | 0.26938 |  |  | no limit |
| disabled |  | nominal | input_cm_v | 0.29401 |  |  | no limit |
| disabled |  | nominal | supply_ua | 24.464 | disabled_supply | at most 25 uA | met |
| disabled |  | nominal | input_cm_error_mv | 24.629 |  |  | no limit |
| receiver | 0 | 10 samples | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 0 | 10 samples | drift_ui | 0.00019349 to 0.0006713 (sigma 0.000145) |  |  | no limit |
| receiver | 0 | 10 samples | lock_time_ns | 13.572 to 15.599 (sigma 0.574) | lock_time_samples | at most 30 ns | met |
| receiver | 0 | 10 samples | duty_pct | 47.94 to 50.658 (sigma 0.728) | duty_cycle | 47 to 53 % | met |
| receiver | 0 | 10 samples | duty_settle_cycle | 24 to 28 (sigma 1.14) | duty_settle | at most 40 cycles | met |
| receiver | 0 | 10 samples | power_uw | 1569.9 to 1752 (sigma 54) |  |  | no limit |
| receiver | 0 | 10 samples | tune_overshoot_pct | 5.3751 to 9.6503 (sigma 1.3) |  |  | no limit |
| receiver | 0 | 10 samples | cm_error_mv | -8.2828 to 14.457 (sigma 7.06) |  |  | no limit |
| receiver | 0 | 10 samples | vcm_v | 0.72456 to 0.72968 (sigma 0.00143) |  |  | no limit |
| receiver | 0 | 10 samples | loop_delay_ps | 203.14 to 243.7 (sigma 12.4) |  |  | no limit |
| receiver | 0 | 10 samples | tail1_min_v | 0.43992 to 0.47425 (sigma 0.0122) | tail1_headroom | at least 0.16 V | met |
| receiver | 0 | 10 samples | sink_min_v | 0.62394 to 0.65244 (sigma 0.00898) |  |  | no limit |
| receiver | 0 | 10 samples | source_vsd_min_v | 0.44268 to 0.50075 (sigma 0.015) | source_headroom | at least 0.25 V | met |
| receiver | 0 | 10 samples | tune_final_v | 0.50032 to 0.51392 (sigma 0.00511) |  |  | no limit |
| receiver | 0 | 10 samples | dump_error_max_mv | 47.417 to 63.608 (sigma 4.71) |  |  | no limit |
| receiver | 0 | 10 samples | dump_follow_max_mv | 58.691 to 89.938 (sigma 8.32) | dump_follow | at most 100 mV | met |
| receiver | 0 | 10 samples | bias_settle_ns | 0.18835 to 0.21802 (sigma 0.00972) |  |  | no limit |
| receiver | 0 | 10 samples | phase_ui | 0.38389 to 0.42822 (sigma 0.0129) |  |  | no limit |

## ss_bcs

| bench | tune start | run | figure | value | row | limit | status |
|---|---|---|---|---|---|---|---|
| receiver | 0 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 0 | nominal | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 0 | nominal | drift_ui | 0.0017288 | lock_drift | at most 0.1 UI | met |
| receiver | 0 | nominal | lock_time_ns | 21.868 | lock_time | at most 30 ns | met |
| receiver | 0 | nominal | lock_time_ns | 21.868 | lock_time_samples | at most 30 ns | met |
| receiver | 0 | nominal | duty_pct | 50.201 | duty_cycle | 47 to 53 % | met |
| receiver | 0 | nominal | duty_settle_cycle | 32 | duty_settle | at most 40 cycles | met |
| receiver | 0 | nominal | power_uw | 1096.1 |  |  | no limit |
| receiver | 0 | nominal | tune_overshoot_pct | 15.742 | tune_overshoot | at most 20 % | met |
| receiver | 0 | nominal | cm_error_mv | -0.94314 | input_common_mode | -10 to 10 mV | met |
| receiver | 0 | nominal | vcm_v | 0.59353 |  |  | no limit |
| receiver | 0 | nominal | loop_delay_ps | 387.52 |  |  | no limit |
| receiver | 0 | nominal | tail1_min_v | 0.15494 | tail1_headroom | at least 0.16 V | missed |
| receiver | 0 | nominal | sink_min_v | 0.50274 |  |  | no limit |
| receiver | 0 | nominal | source_vsd_min_v | 0.40586 | source_headroom | at least 0.25 V | met |
| receiver | 0 | nominal | tune_final_v | 0.59674 |  |  | no limit |
| receiver | 0 | nominal | dump_error_max_mv | 51.169 |  |  | no limit |
| receiver | 0 | nominal | dump_follow_max_mv | 107.22 | dump_follow | at most 100 mV | missed |
| receiver | 0 | nominal | bias_settle_ns | 0.20481 | bias_start | at most 2 ns | met |
| receiver | 0 | nominal | phase_ui | 0.67885 |  |  | no limit |
| receiver | 1 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 1 | nominal | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 1 | nominal | drift_ui | 0.0053014 | lock_drift | at most 0.1 UI | met |
| receiver | 1 | nominal | lock_time_ns | 11.817 | lock_time | at most 30 ns | met |
| receiver | 1 | nominal | lock_time_ns | 11.817 | lock_time_samples | at most 30 ns | met |
| receiver | 1 | nominal | duty_pct | 50.145 | duty_from_vdd | 47 to 53 % | met |
| receiver | 1 | nominal | duty_settle_cycle | 28 | duty_settle | at most 40 cycles | met |
| receiver | 1 | nominal | power_uw | 1091.3 |  |  | no limit |
| receiver | 1 | nominal | tune_overshoot_pct | 22.264 | tune_overshoot | at most 20 % | missed |
| receiver | 1 | nominal | cm_error_mv | -2.6866 | input_common_mode | -10 to 10 mV | met |
| receiver | 1 | nominal | vcm_v | 0.59351 |  |  | no limit |
| receiver | 1 | nominal | loop_delay_ps | 388.75 |  |  | no limit |
| receiver | 1 | nominal | tail1_min_v | 0.15278 | tail1_headroom | at least 0.16 V | missed |
| receiver | 1 | nominal | sink_min_v | 0.49904 |  |  | no limit |
| receiver | 1 | nominal | source_vsd_min_v | 0.40905 | source_headroom | at least 0.25 V | met |
| receiver | 1 | nominal | tune_final_v | 0.59647 |  |  | no limit |
| receiver | 1 | nominal | dump_error_max_mv | 51.126 |  |  | no limit |
| receiver | 1 | nominal | dump_follow_max_mv | 127.33 | dump_follow | at most 100 mV | missed |
| receiver | 1 | nominal | bias_settle_ns | 0.20181 | bias_start | at most 2 ns | met |
| receiver | 1 | nominal | phase_ui | 0.67921 |  |  | no limit |
| jitter |  | nominal | below_s | 3.0347e-08 |  |  | no limit |
| jitter |  | nominal | above_s | 3.042e-08 |  |  | no limit |
| jitter |  | nominal | slope_v_per_ns | 1.386 |  |  | no limit |
| jitter |  | nominal | falling_s | 3.099e-08 |  |  | no limit |
| jitter |  | nominal | opening_s | 3.1296e-08 |  |  | no limit |
| jitter |  | nominal | rising_s | 3.0383e-08 |  |  | no limit |
| jitter |  | nominal | loop_delay_ps | 305.31 |  |  | no limit |
| jitter |  | nominal | light_ps | 168.01 |  |  | no limit |
| jitter |  | nominal | offset_mv | -0.16597 |  |  | no limit |
| jitter |  | nominal | lock_offset_mv | -0.72024 |  |  | no limit |
| jitter |  | nominal | lock_tune_v | 0.62798 |  |  | no limit |
| jitter |  | nominal | noise_uv | 3365.1 |  |  | no limit |
| jitter |  | nominal | jitter_open_ps | 2.428 |  |  | no limit |
| jitter |  | nominal | shot_density_ratio | 1 |  |  | no limit |
| jitter |  | nominal | jitter_shot_ps | 0.79709 |  |  | no limit |
| jitter |  | nominal | jitter_reset_ps | 0.57344 |  |  | no limit |
| jitter |  | nominal | jitter_tune_ps | 2.5019 |  |  | no limit |
| jitter |  | nominal | jitter_ps | 3.622 | jitter | at most 3 ps | missed |
| cm_servo |  | nominal | tune_v | 0.62798 |  |  | no limit |
| cm_servo |  | nominal | cm_error_mv | -0.61014 |  |  | no limit |
| cm_servo |  | nominal | dc_gain_db | 54.88 |  |  | no limit |
| cm_servo |  | nominal | crossover_hz | 1.2742e+07 |  |  | no limit |
| cm_servo |  | nominal | crossover_phase | -114.81 |  |  | no limit |
| cm_servo |  | nominal | phase_margin_deg | 65.191 | cm_servo_stability | at least 60 deg | met |
| dump_follower |  | nominal | tune_v | 0.62798 |  |  | no limit |
| dump_follower |  | nominal | dump_error_mv | 4.0682 |  |  | no limit |
| dump_follower |  | nominal | dc_gain_db | 28.847 |  |  | no limit |
| dump_follower |  | nominal | crossover_hz | 3.485e+08 |  |  | no limit |
| dump_follower |  | nominal | crossover_phase | -111.74 |  |  | no limit |
| dump_follower |  | nominal | phase_margin_deg | 68.26 | dump_follower_stability | at least 60 deg | met |
| disabled |  | nominal | supply_a | 2.3243e-05 |  |  | no limit |
| disabled |  | nominal | out_max_v | 3.9835e-07 | disabled_out | at most 0.12 V | met |
| disabled |  | nominal | reset_max_v | 3.1882e-05 | disabled_reset | at most 0.12 V | met |
| disabled |  | nominal | vcm_v | 0.22245 |  |  | no limit |
| disabled |  | nominal | input_cm_v | 0.24539 |  |  | no limit |
| disabled |  | nominal | supply_ua | 23.243 | disabled_supply | at most 25 uA | met |
| disabled |  | nominal | input_cm_error_mv | 22.937 |  |  | no limit |

## ff_wcs

| bench | tune start | run | figure | value | row | limit | status |
|---|---|---|---|---|---|---|---|
| receiver | 0 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 0 | nominal | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 0 | nominal | drift_ui | 0.00057343 | lock_drift | at most 0.1 UI | met |
| receiver | 0 | nominal | lock_time_ns | 18.576 | lock_time | at most 30 ns | met |
| receiver | 0 | nominal | lock_time_ns | 18.576 | lock_time_samples | at most 30 ns | met |
| receiver | 0 | nominal | duty_pct | 48.822 | duty_cycle | 47 to 53 % | met |
| receiver | 0 | nominal | duty_settle_cycle | 28 | duty_settle | at most 40 cycles | met |
| receiver | 0 | nominal | power_uw | 1667.2 |  |  | no limit |
| receiver | 0 | nominal | tune_overshoot_pct | 2.9405 | tune_overshoot | at most 20 % | met |
| receiver | 0 | nominal | cm_error_mv | 0.69391 | input_common_mode | -10 to 10 mV | met |
| receiver | 0 | nominal | vcm_v | 0.72697 |  |  | no limit |
| receiver | 0 | nominal | loop_delay_ps | 215.9 |  |  | no limit |
| receiver | 0 | nominal | tail1_min_v | 0.52909 | tail1_headroom | at least 0.16 V | met |
| receiver | 0 | nominal | sink_min_v | 0.62785 |  |  | no limit |
| receiver | 0 | nominal | source_vsd_min_v | 0.47039 | source_headroom | at least 0.25 V | met |
| receiver | 0 | nominal | tune_final_v | 0.51779 |  |  | no limit |
| receiver | 0 | nominal | dump_error_max_mv | 41.764 |  |  | no limit |
| receiver | 0 | nominal | dump_follow_max_mv | 82.975 | dump_follow | at most 100 mV | met |
| receiver | 0 | nominal | bias_settle_ns | 0.1331 | bias_start | at most 2 ns | met |
| receiver | 0 | nominal | phase_ui | 0.41228 |  |  | no limit |
| receiver | 1 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 1 | nominal | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 1 | nominal | drift_ui | 0.0037992 | lock_drift | at most 0.1 UI | met |
| receiver | 1 | nominal | lock_time_ns | 19.675 | lock_time | at most 30 ns | met |
| receiver | 1 | nominal | lock_time_ns | 19.675 | lock_time_samples | at most 30 ns | met |
| receiver | 1 | nominal | duty_pct | 49.115 | duty_from_vdd | 47 to 53 % | met |
| receiver | 1 | nominal | duty_settle_cycle | 40 | duty_settle | at most 40 cycles | met |
| receiver | 1 | nominal | power_uw | 1657.7 |  |  | no limit |
| receiver | 1 | nominal | tune_overshoot_pct | 3.4847 | tune_overshoot | at most 20 % | met |
| receiver | 1 | nominal | cm_error_mv | 15.781 | input_common_mode | -10 to 10 mV | missed |
| receiver | 1 | nominal | vcm_v | 0.72709 |  |  | no limit |
| receiver | 1 | nominal | loop_delay_ps | 195.34 |  |  | no limit |
| receiver | 1 | nominal | tail1_min_v | 0.53326 | tail1_headroom | at least 0.16 V | met |
| receiver | 1 | nominal | sink_min_v | 0.61808 |  |  | no limit |
| receiver | 1 | nominal | source_vsd_min_v | 0.40344 | source_headroom | at least 0.25 V | met |
| receiver | 1 | nominal | tune_final_v | 0.5186 |  |  | no limit |
| receiver | 1 | nominal | dump_error_max_mv | 41.667 |  |  | no limit |
| receiver | 1 | nominal | dump_follow_max_mv | 52.282 | dump_follow | at most 100 mV | met |
| receiver | 1 | nominal | bias_settle_ns | 0.12575 | bias_start | at most 2 ns | met |
| receiver | 1 | nominal | phase_ui | 0.41039 |  |  | no limit |
| jitter |  | nominal | below_s | 3.0328e-08 |  |  | no limit |
| jitter |  | nominal | above_s | 3.0423e-08 |  |  | no limit |
| jitter |  | nominal | slope_v_per_ns | 1.0578 |  |  | no limit |
| jitter |  | nominal | falling_s | 3.0785e-08 |  |  | no limit |
| jitter |  | nominal | opening_s | 3.105e-08 |  |  | no limit |
| jitter |  | nominal | rising_s | 3.0374e-08 |  |  | no limit |
| jitter |  | nominal | loop_delay_ps | 265.45 |  |  | no limit |
| jitter |  | nominal | light_ps | 159.16 |  |  | no limit |
| jitter |  | nominal | offset_mv | -0.08479 |  |  | no limit |
| jitter |  | nominal | lock_offset_mv | -1.7895 |  |  | no limit |
| jitter |  | nominal | lock_tune_v | 0.52105 |  |  | no limit |
| jitter |  | nominal | noise_uv | 2098.1 |  |  | no limit |
| jitter |  | nominal | jitter_open_ps | 1.9835 |  |  | no limit |
| jitter |  | nominal | shot_density_ratio | 1 |  |  | no limit |
| jitter |  | nominal | jitter_shot_ps | 0.77355 |  |  | no limit |
| jitter |  | nominal | jitter_reset_ps | 0.58283 |  |  | no limit |
| jitter |  | nominal | jitter_tune_ps | 0.16727 |  |  | no limit |
| jitter |  | nominal | jitter_ps | 2.2137 | jitter | at most 3 ps | met |
| cm_servo |  | nominal | tune_v | 0.52105 |  |  | no limit |
| cm_servo |  | nominal | cm_error_mv | 0.18182 |  |  | no limit |
| cm_servo |  | nominal | dc_gain_db | 52.663 |  |  | no limit |
| cm_servo |  | nominal | crossover_hz | 9.0826e+06 |  |  | no limit |
| cm_servo |  | nominal | crossover_phase | -111.8 |  |  | no limit |
| cm_servo |  | nominal | phase_margin_deg | 68.203 | cm_servo_stability | at least 60 deg | met |
| dump_follower |  | nominal | tune_v | 0.52105 |  |  | no limit |
| dump_follower |  | nominal | dump_error_mv | 22.192 |  |  | no limit |
| dump_follower |  | nominal | dc_gain_db | 28.872 |  |  | no limit |
| dump_follower |  | nominal | crossover_hz | 3.0028e+08 |  |  | no limit |
| dump_follower |  | nominal | crossover_phase | -105.13 |  |  | no limit |
| dump_follower |  | nominal | phase_margin_deg | 74.872 | dump_follower_stability | at least 60 deg | met |
| disabled |  | nominal | supply_a | 2.3905e-05 |  |  | no limit |
| disabled |  | nominal | out_max_v | 2.0629e-06 | disabled_out | at most 0.12 V | met |
| disabled |  | nominal | reset_max_v | 3.1337e-05 | disabled_reset | at most 0.12 V | met |
| disabled |  | nominal | vcm_v | 0.17976 |  |  | no limit |
| disabled |  | nominal | input_cm_v | 0.21103 |  |  | no limit |
| disabled |  | nominal | supply_ua | 23.905 | disabled_supply | at most 25 uA | met |
| disabled |  | nominal | input_cm_error_mv | 31.265 |  |  | no limit |
| receiver | 0 | 10 samples | slips | 0 | lock_slips_samples | at most 0 cycles | met |
| receiver | 0 | 10 samples | drift_ui | 0.00015068 to 0.00095038 (sigma 0.000289) |  |  | no limit |
| receiver | 0 | 10 samples | lock_time_ns | 17.558 to 19.59 (sigma 0.707) | lock_time_samples | at most 30 ns | met |
| receiver | 0 | 10 samples | duty_pct | 48.059 to 50.442 (sigma 0.666) | duty_cycle | 47 to 53 % | met |
| receiver | 0 | 10 samples | duty_settle_cycle | 27 to 31 (sigma 1.23) | duty_settle | at most 40 cycles | met |
| receiver | 0 | 10 samples | power_uw | 1587.3 to 1723 (sigma 40.1) |  |  | no limit |
| receiver | 0 | 10 samples | tune_overshoot_pct | 2.7974 to 3.2066 (sigma 0.134) |  |  | no limit |
| receiver | 0 | 10 samples | cm_error_mv | -8.2346 to 19.686 (sigma 7.97) |  |  | no limit |
| receiver | 0 | 10 samples | vcm_v | 0.72448 to 0.72957 (sigma 0.00144) |  |  | no limit |
| receiver | 0 | 10 samples | loop_delay_ps | 204.7 to 250.52 (sigma 14.4) |  |  | no limit |
| receiver | 0 | 10 samples | tail1_min_v | 0.51779 to 0.54681 (sigma 0.0103) | tail1_headroom | at least 0.16 V | met |
| receiver | 0 | 10 samples | sink_min_v | 0.62432 to 0.65276 (sigma 0.00817) |  |  | no limit |
| receiver | 0 | 10 samples | source_vsd_min_v | 0.43643 to 0.50027 (sigma 0.0179) | source_headroom | at least 0.25 V | met |
| receiver | 0 | 10 samples | tune_final_v | 0.50928 to 0.52107 (sigma 0.00467) |  |  | no limit |
| receiver | 0 | 10 samples | dump_error_max_mv | 37.591 to 50.389 (sigma 3.89) |  |  | no limit |
| receiver | 0 | 10 samples | dump_follow_max_mv | 75.428 to 86.812 (sigma 4.04) | dump_follow | at most 100 mV | met |
| receiver | 0 | 10 samples | bias_settle_ns | 0.12555 to 0.14688 (sigma 0.00792) |  |  | no limit |
| receiver | 0 | 10 samples | phase_ui | 0.39623 to 0.43142 (sigma 0.0105) |  |  | no limit |

## Runs

| log | exit status | time |
|---|---|---|
| receiver.ss_hot_low.log | 0 | 65 s |
| jitter.ss_hot_low.log | 0 | 129 s |
| cm_servo.ss_hot_low.log | 0 | 2 s |
| dump_follower.ss_hot_low.log | 0 | 2 s |
| disabled.ss_hot_low.log | 0 | 34 s |
| receiver.ff_hot_low.log | 0 | 66 s |
| jitter.ff_hot_low.log | 0 | 121 s |
| cm_servo.ff_hot_low.log | 0 | 2 s |
| dump_follower.ff_hot_low.log | 0 | 1 s |
| disabled.ff_hot_low.log | 0 | 31 s |
| receiver.ff_cold_high.log | 1 | 71 s |
| jitter.ff_cold_high.log | 0 | 129 s |
| cm_servo.ff_cold_high.log | 0 | 2 s |
| dump_follower.ff_cold_high.log | 0 | 2 s |
| disabled.ff_cold_high.log | 0 | 35 s |
| receiver.ss_bcs.log | 1 | 78 s |
| jitter.ss_bcs.log | 1 | 117 s |
| cm_servo.ss_bcs.log | 0 | 2 s |
| dump_follower.ss_bcs.log | 0 | 2 s |
| disabled.ss_bcs.log | 0 | 30 s |
| receiver.ff_wcs.log | 1 | 79 s |
| jitter.ff_wcs.log | 0 | 128 s |
| cm_servo.ff_wcs.log | 0 | 2 s |
| dump_follower.ff_wcs.log | 0 | 3 s |
| disabled.ff_wcs.log | 0 | 30 s |
| receiver.ff_wcs.samples.log | 1 | 375 s |
| receiver.ff_cold_high.samples.log | 1 | 368 s |

