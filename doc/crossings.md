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
| ss_hot_low | missed 3 | met | met | met | met |  |
| ff_hot_low | missed 4 | met | met | met | met |  |
| ff_cold_high | met | met | missed 1 | met | met | missed 1 |
| ss_bcs | missed 3 | met | met | met | met |  |
| ff_wcs | missed 3 | met | met | met | met | missed 1 |

## Duty cycle selection

| crossing | nominal duty (%) | from 50 % (pp) | samples |
|---|---|---|---|
| ss_hot_low | 49.982 | 0.018 |  |
| ff_hot_low | 49.354 | 0.646 |  |
| ff_cold_high | 48.298 | 1.7 | run |
| ss_bcs | 51.097 | 1.1 |  |
| ff_wcs | 48.263 | 1.74 | run |

## ss_hot_low

| bench | tune start | run | figure | value | row | limit | status |
|---|---|---|---|---|---|---|---|
| receiver | 0 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 0 | nominal | drift_ui | 0.050852 | lock_drift | at most 0.1 UI | met |
| receiver | 0 | nominal | lock_time_ns | 23.794 | lock_time | at most 30 ns | met |
| receiver | 0 | nominal | duty_pct | 49.982 | duty_cycle | 47 to 53 % | met |
| receiver | 0 | nominal | duty_settle_cycle | 39 |  |  | no limit |
| receiver | 0 | nominal | power_uw | 1090.4 |  |  | no limit |
| receiver | 0 | nominal | tune_overshoot_pct | 6.2668 | tune_overshoot | at most 20 % | met |
| receiver | 0 | nominal | cm_error_mv | -75.301 | input_common_mode | -10 to 10 mV | missed |
| receiver | 0 | nominal | vcm_v | 0.73991 |  |  | no limit |
| receiver | 0 | nominal | loop_delay_ps | 342.93 |  |  | no limit |
| receiver | 0 | nominal | tail1_min_v | 0.027356 | tail1_headroom | at least 0.16 V | missed |
| receiver | 0 | nominal | sink_min_v | 0.40534 |  |  | no limit |
| receiver | 0 | nominal | source_vsd_min_v | 0.25416 | source_headroom | at least 0.25 V | met |
| receiver | 0 | nominal | tune_final_v | 0.62168 |  |  | no limit |
| receiver | 0 | nominal | dump_error_max_mv | 24.338 |  |  | no limit |
| receiver | 0 | nominal | bias_settle_ns | 0.13084 | bias_start | at most 2 ns | met |
| receiver | 0 | nominal | phase_ui | 0.67938 |  |  | no limit |
| receiver | 1 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 1 | nominal | drift_ui | 0.011684 | lock_drift | at most 0.1 UI | met |
| receiver | 1 | nominal | lock_time_ns | 21.938 | lock_time | at most 30 ns | met |
| receiver | 1 | nominal | duty_pct | 50.611 | duty_from_vdd | 47 to 53 % | met |
| receiver | 1 | nominal | duty_settle_cycle | 41 |  |  | no limit |
| receiver | 1 | nominal | power_uw | 1101.5 |  |  | no limit |
| receiver | 1 | nominal | tune_overshoot_pct | 2.3851 | tune_overshoot | at most 20 % | met |
| receiver | 1 | nominal | cm_error_mv | -7.2332 | input_common_mode | -10 to 10 mV | met |
| receiver | 1 | nominal | vcm_v | 0.73894 |  |  | no limit |
| receiver | 1 | nominal | loop_delay_ps | 341.08 |  |  | no limit |
| receiver | 1 | nominal | tail1_min_v | 0.10047 |  |  | no limit |
| receiver | 1 | nominal | sink_min_v | 0.56876 |  |  | no limit |
| receiver | 1 | nominal | source_vsd_min_v | 0.23809 | source_headroom | at least 0.25 V | missed |
| receiver | 1 | nominal | tune_final_v | 0.61106 |  |  | no limit |
| receiver | 1 | nominal | dump_error_max_mv | 22.753 |  |  | no limit |
| receiver | 1 | nominal | bias_settle_ns | 0.18032 | bias_start | at most 2 ns | met |
| receiver | 1 | nominal | phase_ui | 0.6709 |  |  | no limit |
| jitter |  | nominal | below_s | 3.0377e-08 |  |  | no limit |
| jitter |  | nominal | above_s | 3.0444e-08 |  |  | no limit |
| jitter |  | nominal | slope_v_per_ns | 1.4817 |  |  | no limit |
| jitter |  | nominal | falling_s | 3.0963e-08 |  |  | no limit |
| jitter |  | nominal | opening_s | 3.126e-08 |  |  | no limit |
| jitter |  | nominal | loop_delay_ps | 297.19 |  |  | no limit |
| jitter |  | nominal | offset_mv | -0.27749 |  |  | no limit |
| jitter |  | nominal | lock_offset_mv | -0.55138 |  |  | no limit |
| jitter |  | nominal | lock_tune_v | 0.64486 |  |  | no limit |
| jitter |  | nominal | noise_uv | 1171.1 |  |  | no limit |
| jitter |  | nominal | jitter_open_ps | 0.79041 |  |  | no limit |
| jitter |  | nominal | jitter_reset_ps | 0.58313 |  |  | no limit |
| jitter |  | nominal | jitter_ps | 0.98223 | jitter | at most 3 ps | met |
| cm_servo |  | nominal | tune_v | 0.64486 |  |  | no limit |
| cm_servo |  | nominal | cm_error_mv | -0.68133 |  |  | no limit |
| cm_servo |  | nominal | dc_gain_db | 38.134 |  |  | no limit |
| cm_servo |  | nominal | crossover_hz | 5.5384e+06 |  |  | no limit |
| cm_servo |  | nominal | crossover_phase | -98.853 |  |  | no limit |
| cm_servo |  | nominal | phase_margin_deg | 81.147 | cm_servo_stability | at least 60 deg | met |
| dump_follower |  | nominal | tune_v | 0.64486 |  |  | no limit |
| dump_follower |  | nominal | dump_error_mv | 10.911 |  |  | no limit |
| dump_follower |  | nominal | dc_gain_db | 30.042 |  |  | no limit |
| dump_follower |  | nominal | crossover_hz | 1.3235e+08 |  |  | no limit |
| dump_follower |  | nominal | crossover_phase | -109.38 |  |  | no limit |
| dump_follower |  | nominal | phase_margin_deg | 70.618 | dump_follower_stability | at least 60 deg | met |
| disabled |  | nominal | supply_a | 2.2909e-05 |  |  | no limit |
| disabled |  | nominal | out_max_v | 7.783e-08 | disabled_out | at most 0.12 V | met |
| disabled |  | nominal | reset_max_v | 8.4356e-05 | disabled_reset | at most 0.12 V | met |
| disabled |  | nominal | vcm_v | 0.65523 |  |  | no limit |
| disabled |  | nominal | input_cm_v | 0.65066 |  |  | no limit |
| disabled |  | nominal | supply_ua | 22.909 | disabled_supply | at most 25 uA | met |
| disabled |  | nominal | input_cm_error_mv | -4.5668 |  |  | no limit |

## ff_hot_low

| bench | tune start | run | figure | value | row | limit | status |
|---|---|---|---|---|---|---|---|
| receiver | 0 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 0 | nominal | drift_ui | 0.0019781 | lock_drift | at most 0.1 UI | met |
| receiver | 0 | nominal | lock_time_ns | 16.613 | lock_time | at most 30 ns | met |
| receiver | 0 | nominal | duty_pct | 49.354 | duty_cycle | 47 to 53 % | met |
| receiver | 0 | nominal | duty_settle_cycle | 37 |  |  | no limit |
| receiver | 0 | nominal | power_uw | 1196.7 |  |  | no limit |
| receiver | 0 | nominal | tune_overshoot_pct | 3.8552 | tune_overshoot | at most 20 % | met |
| receiver | 0 | nominal | cm_error_mv | -13.925 | input_common_mode | -10 to 10 mV | missed |
| receiver | 0 | nominal | vcm_v | 0.63038 |  |  | no limit |
| receiver | 0 | nominal | loop_delay_ps | 250.56 |  |  | no limit |
| receiver | 0 | nominal | tail1_min_v | 0.10713 | tail1_headroom | at least 0.16 V | missed |
| receiver | 0 | nominal | sink_min_v | 0.44992 |  |  | no limit |
| receiver | 0 | nominal | source_vsd_min_v | 0.25116 | source_headroom | at least 0.25 V | met |
| receiver | 0 | nominal | tune_final_v | 0.51745 |  |  | no limit |
| receiver | 0 | nominal | dump_error_max_mv | 26.034 |  |  | no limit |
| receiver | 0 | nominal | bias_settle_ns | 0.23239 | bias_start | at most 2 ns | met |
| receiver | 0 | nominal | phase_ui | 0.50006 |  |  | no limit |
| receiver | 1 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 1 | nominal | drift_ui | 0.011441 | lock_drift | at most 0.1 UI | met |
| receiver | 1 | nominal | lock_time_ns | 18.763 | lock_time | at most 30 ns | met |
| receiver | 1 | nominal | duty_pct | 49.335 | duty_from_vdd | 47 to 53 % | met |
| receiver | 1 | nominal | duty_settle_cycle | 51 |  |  | no limit |
| receiver | 1 | nominal | power_uw | 1197.1 |  |  | no limit |
| receiver | 1 | nominal | tune_overshoot_pct | 2.5438 | tune_overshoot | at most 20 % | met |
| receiver | 1 | nominal | cm_error_mv | 34.656 | input_common_mode | -10 to 10 mV | missed |
| receiver | 1 | nominal | vcm_v | 0.62951 |  |  | no limit |
| receiver | 1 | nominal | loop_delay_ps | 250.09 |  |  | no limit |
| receiver | 1 | nominal | tail1_min_v | 0.13865 |  |  | no limit |
| receiver | 1 | nominal | sink_min_v | 0.50247 |  |  | no limit |
| receiver | 1 | nominal | source_vsd_min_v | 0.17524 | source_headroom | at least 0.25 V | missed |
| receiver | 1 | nominal | tune_final_v | 0.50901 |  |  | no limit |
| receiver | 1 | nominal | dump_error_max_mv | 28.818 |  |  | no limit |
| receiver | 1 | nominal | bias_settle_ns | 0.28599 | bias_start | at most 2 ns | met |
| receiver | 1 | nominal | phase_ui | 0.4981 |  |  | no limit |
| jitter |  | nominal | below_s | 3.0333e-08 |  |  | no limit |
| jitter |  | nominal | above_s | 3.0399e-08 |  |  | no limit |
| jitter |  | nominal | slope_v_per_ns | 1.5092 |  |  | no limit |
| jitter |  | nominal | falling_s | 3.0826e-08 |  |  | no limit |
| jitter |  | nominal | opening_s | 3.108e-08 |  |  | no limit |
| jitter |  | nominal | loop_delay_ps | 254.17 |  |  | no limit |
| jitter |  | nominal | offset_mv | -0.41756 |  |  | no limit |
| jitter |  | nominal | lock_offset_mv | -1.824 |  |  | no limit |
| jitter |  | nominal | lock_tune_v | 0.5176 |  |  | no limit |
| jitter |  | nominal | noise_uv | 1280.2 |  |  | no limit |
| jitter |  | nominal | jitter_open_ps | 0.84827 |  |  | no limit |
| jitter |  | nominal | jitter_reset_ps | 0.62879 |  |  | no limit |
| jitter |  | nominal | jitter_ps | 1.0559 | jitter | at most 3 ps | met |
| cm_servo |  | nominal | tune_v | 0.5176 |  |  | no limit |
| cm_servo |  | nominal | cm_error_mv | 1.1141 |  |  | no limit |
| cm_servo |  | nominal | dc_gain_db | 40.289 |  |  | no limit |
| cm_servo |  | nominal | crossover_hz | 1.1671e+07 |  |  | no limit |
| cm_servo |  | nominal | crossover_phase | -105.66 |  |  | no limit |
| cm_servo |  | nominal | phase_margin_deg | 74.338 | cm_servo_stability | at least 60 deg | met |
| dump_follower |  | nominal | tune_v | 0.5176 |  |  | no limit |
| dump_follower |  | nominal | dump_error_mv | 21.917 |  |  | no limit |
| dump_follower |  | nominal | dc_gain_db | 30.71 |  |  | no limit |
| dump_follower |  | nominal | crossover_hz | 1.6979e+08 |  |  | no limit |
| dump_follower |  | nominal | crossover_phase | -114.44 |  |  | no limit |
| dump_follower |  | nominal | phase_margin_deg | 65.555 | dump_follower_stability | at least 60 deg | met |
| disabled |  | nominal | supply_a | 2.3621e-05 |  |  | no limit |
| disabled |  | nominal | out_max_v | 1.216e-06 | disabled_out | at most 0.12 V | met |
| disabled |  | nominal | reset_max_v | 8.5215e-05 | disabled_reset | at most 0.12 V | met |
| disabled |  | nominal | vcm_v | 0.5105 |  |  | no limit |
| disabled |  | nominal | input_cm_v | 0.51037 |  |  | no limit |
| disabled |  | nominal | supply_ua | 23.621 | disabled_supply | at most 25 uA | met |
| disabled |  | nominal | input_cm_error_mv | -0.1252 |  |  | no limit |

## ff_cold_high

| bench | tune start | run | figure | value | row | limit | status |
|---|---|---|---|---|---|---|---|
| receiver | 0 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 0 | nominal | drift_ui | 0.0037119 | lock_drift | at most 0.1 UI | met |
| receiver | 0 | nominal | lock_time_ns | 12.506 | lock_time | at most 30 ns | met |
| receiver | 0 | nominal | duty_pct | 48.298 | duty_cycle | 47 to 53 % | met |
| receiver | 0 | nominal | duty_settle_cycle | 31 |  |  | no limit |
| receiver | 0 | nominal | power_uw | 1685.1 |  |  | no limit |
| receiver | 0 | nominal | tune_overshoot_pct | 6.6155 | tune_overshoot | at most 20 % | met |
| receiver | 0 | nominal | cm_error_mv | 1.137 | input_common_mode | -10 to 10 mV | met |
| receiver | 0 | nominal | vcm_v | 0.72125 |  |  | no limit |
| receiver | 0 | nominal | loop_delay_ps | 183.24 |  |  | no limit |
| receiver | 0 | nominal | tail1_min_v | 0.16579 | tail1_headroom | at least 0.16 V | met |
| receiver | 0 | nominal | sink_min_v | 0.57042 |  |  | no limit |
| receiver | 0 | nominal | source_vsd_min_v | 0.39865 | source_headroom | at least 0.25 V | met |
| receiver | 0 | nominal | tune_final_v | 0.5214 |  |  | no limit |
| receiver | 0 | nominal | dump_error_max_mv | 34.927 |  |  | no limit |
| receiver | 0 | nominal | bias_settle_ns | 0.21863 | bias_start | at most 2 ns | met |
| receiver | 0 | nominal | phase_ui | 0.39614 |  |  | no limit |
| receiver | 1 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 1 | nominal | drift_ui | 0.0041152 | lock_drift | at most 0.1 UI | met |
| receiver | 1 | nominal | lock_time_ns | 19.652 | lock_time | at most 30 ns | met |
| receiver | 1 | nominal | duty_pct | 48.745 | duty_from_vdd | 47 to 53 % | met |
| receiver | 1 | nominal | duty_settle_cycle | 51 |  |  | no limit |
| receiver | 1 | nominal | power_uw | 1676.1 |  |  | no limit |
| receiver | 1 | nominal | tune_overshoot_pct | 4.8675 | tune_overshoot | at most 20 % | met |
| receiver | 1 | nominal | cm_error_mv | 3.4364 | input_common_mode | -10 to 10 mV | met |
| receiver | 1 | nominal | vcm_v | 0.72198 |  |  | no limit |
| receiver | 1 | nominal | loop_delay_ps | 183.51 |  |  | no limit |
| receiver | 1 | nominal | tail1_min_v | 0.16099 |  |  | no limit |
| receiver | 1 | nominal | sink_min_v | 0.55926 |  |  | no limit |
| receiver | 1 | nominal | source_vsd_min_v | 0.29816 | source_headroom | at least 0.25 V | met |
| receiver | 1 | nominal | tune_final_v | 0.52165 |  |  | no limit |
| receiver | 1 | nominal | dump_error_max_mv | 34.086 |  |  | no limit |
| receiver | 1 | nominal | bias_settle_ns | 0.22229 | bias_start | at most 2 ns | met |
| receiver | 1 | nominal | phase_ui | 0.39708 |  |  | no limit |
| jitter |  | nominal | below_s | 3.0309e-08 |  |  | no limit |
| jitter |  | nominal | above_s | 3.0375e-08 |  |  | no limit |
| jitter |  | nominal | slope_v_per_ns | 1.5161 |  |  | no limit |
| jitter |  | nominal | falling_s | 3.0747e-08 |  |  | no limit |
| jitter |  | nominal | opening_s | 3.0983e-08 |  |  | no limit |
| jitter |  | nominal | loop_delay_ps | 235.45 |  |  | no limit |
| jitter |  | nominal | offset_mv | -0.51029 |  |  | no limit |
| jitter |  | nominal | lock_offset_mv | -1.9166 |  |  | no limit |
| jitter |  | nominal | lock_tune_v | 0.50834 |  |  | no limit |
| jitter |  | nominal | noise_uv | 953.55 |  |  | no limit |
| jitter |  | nominal | jitter_open_ps | 0.62896 |  |  | no limit |
| jitter |  | nominal | jitter_reset_ps | 0.66521 |  |  | no limit |
| jitter |  | nominal | jitter_ps | 0.91548 | jitter | at most 3 ps | met |
| cm_servo |  | nominal | tune_v | 0.50834 |  |  | no limit |
| cm_servo |  | nominal | cm_error_mv | 0.99844 |  |  | no limit |
| cm_servo |  | nominal | dc_gain_db | 48.914 |  |  | no limit |
| cm_servo |  | nominal | crossover_hz | 2.63e+07 |  |  | no limit |
| cm_servo |  | nominal | crossover_phase | -129.7 |  |  | no limit |
| cm_servo |  | nominal | phase_margin_deg | 50.299 | cm_servo_stability | at least 60 deg | missed |
| dump_follower |  | nominal | tune_v | 0.50834 |  |  | no limit |
| dump_follower |  | nominal | dump_error_mv | 25.824 |  |  | no limit |
| dump_follower |  | nominal | dc_gain_db | 33.781 |  |  | no limit |
| dump_follower |  | nominal | crossover_hz | 2.2733e+08 |  |  | no limit |
| dump_follower |  | nominal | crossover_phase | -118.09 |  |  | no limit |
| dump_follower |  | nominal | phase_margin_deg | 61.91 | dump_follower_stability | at least 60 deg | met |
| disabled |  | nominal | supply_a | 2.4333e-05 |  |  | no limit |
| disabled |  | nominal | out_max_v | 1.4247e-07 | disabled_out | at most 0.12 V | met |
| disabled |  | nominal | reset_max_v | 5.3032e-05 | disabled_reset | at most 0.12 V | met |
| disabled |  | nominal | vcm_v | 0.64467 |  |  | no limit |
| disabled |  | nominal | input_cm_v | 0.6444 |  |  | no limit |
| disabled |  | nominal | supply_ua | 24.333 | disabled_supply | at most 25 uA | met |
| disabled |  | nominal | input_cm_error_mv | -0.2697 |  |  | no limit |
| receiver | 0 | 10 samples | slips | 0 |  |  | no limit |
| receiver | 0 | 10 samples | drift_ui | 0.002195 to 0.0050268 (sigma 0.00104) |  |  | no limit |
| receiver | 0 | 10 samples | lock_time_ns | 11.507 to 13.529 (sigma 0.477) |  |  | no limit |
| receiver | 0 | 10 samples | duty_pct | 47.751 to 49.222 (sigma 0.442) | duty_cycle | 47 to 53 % | met |
| receiver | 0 | 10 samples | duty_settle_cycle | 29 to 44 (sigma 6.15) |  |  | no limit |
| receiver | 0 | 10 samples | power_uw | 1591.4 to 1743.3 (sigma 45.3) |  |  | no limit |
| receiver | 0 | 10 samples | tune_overshoot_pct | 4.4006 to 7.2203 (sigma 0.85) |  |  | no limit |
| receiver | 0 | 10 samples | cm_error_mv | -7.5749 to 17.035 (sigma 9.16) |  |  | no limit |
| receiver | 0 | 10 samples | vcm_v | 0.67699 to 0.76383 (sigma 0.0251) |  |  | no limit |
| receiver | 0 | 10 samples | loop_delay_ps | 168.63 to 190.45 (sigma 6.96) |  |  | no limit |
| receiver | 0 | 10 samples | tail1_min_v | 0.12458 to 0.20551 (sigma 0.0259) | tail1_headroom | at least 0.16 V | missed |
| receiver | 0 | 10 samples | sink_min_v | 0.498 to 0.61686 (sigma 0.0404) |  |  | no limit |
| receiver | 0 | 10 samples | source_vsd_min_v | 0.35796 to 0.41352 (sigma 0.0169) |  |  | no limit |
| receiver | 0 | 10 samples | tune_final_v | 0.5058 to 0.53674 (sigma 0.011) |  |  | no limit |
| receiver | 0 | 10 samples | dump_error_max_mv | 32.289 to 58.015 (sigma 8.52) |  |  | no limit |
| receiver | 0 | 10 samples | bias_settle_ns | 0.20732 to 0.23901 (sigma 0.012) |  |  | no limit |
| receiver | 0 | 10 samples | phase_ui | 0.39 to 0.40903 (sigma 0.00673) |  |  | no limit |

## ss_bcs

| bench | tune start | run | figure | value | row | limit | status |
|---|---|---|---|---|---|---|---|
| receiver | 0 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 0 | nominal | drift_ui | 0.0059545 | lock_drift | at most 0.1 UI | met |
| receiver | 0 | nominal | lock_time_ns | 16.874 | lock_time | at most 30 ns | met |
| receiver | 0 | nominal | duty_pct | 51.097 | duty_cycle | 47 to 53 % | met |
| receiver | 0 | nominal | duty_settle_cycle | 37 |  |  | no limit |
| receiver | 0 | nominal | power_uw | 1139.3 |  |  | no limit |
| receiver | 0 | nominal | tune_overshoot_pct | 11.604 | tune_overshoot | at most 20 % | met |
| receiver | 0 | nominal | cm_error_mv | -6.2787 | input_common_mode | -10 to 10 mV | met |
| receiver | 0 | nominal | vcm_v | 0.79199 |  |  | no limit |
| receiver | 0 | nominal | loop_delay_ps | 360.01 |  |  | no limit |
| receiver | 0 | nominal | tail1_min_v | 0.096629 | tail1_headroom | at least 0.16 V | missed |
| receiver | 0 | nominal | sink_min_v | 0.64277 |  |  | no limit |
| receiver | 0 | nominal | source_vsd_min_v | 0.19627 | source_headroom | at least 0.25 V | missed |
| receiver | 0 | nominal | tune_final_v | 0.59564 |  |  | no limit |
| receiver | 0 | nominal | dump_error_max_mv | 30.276 |  |  | no limit |
| receiver | 0 | nominal | bias_settle_ns | 0.21045 | bias_start | at most 2 ns | met |
| receiver | 0 | nominal | phase_ui | 0.68208 |  |  | no limit |
| receiver | 1 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 1 | nominal | drift_ui | 0.0047216 | lock_drift | at most 0.1 UI | met |
| receiver | 1 | nominal | lock_time_ns | 15.921 | lock_time | at most 30 ns | met |
| receiver | 1 | nominal | duty_pct | 51.134 | duty_from_vdd | 47 to 53 % | met |
| receiver | 1 | nominal | duty_settle_cycle | 24 |  |  | no limit |
| receiver | 1 | nominal | power_uw | 1137.5 |  |  | no limit |
| receiver | 1 | nominal | tune_overshoot_pct | 4.4949 | tune_overshoot | at most 20 % | met |
| receiver | 1 | nominal | cm_error_mv | 5.7812 | input_common_mode | -10 to 10 mV | met |
| receiver | 1 | nominal | vcm_v | 0.79175 |  |  | no limit |
| receiver | 1 | nominal | loop_delay_ps | 360.61 |  |  | no limit |
| receiver | 1 | nominal | tail1_min_v | 0.11077 |  |  | no limit |
| receiver | 1 | nominal | sink_min_v | 0.66661 |  |  | no limit |
| receiver | 1 | nominal | source_vsd_min_v | 0.17896 | source_headroom | at least 0.25 V | missed |
| receiver | 1 | nominal | tune_final_v | 0.59461 |  |  | no limit |
| receiver | 1 | nominal | dump_error_max_mv | 30.086 |  |  | no limit |
| receiver | 1 | nominal | bias_settle_ns | 0.21979 | bias_start | at most 2 ns | met |
| receiver | 1 | nominal | phase_ui | 0.68222 |  |  | no limit |
| jitter |  | nominal | below_s | 3.0359e-08 |  |  | no limit |
| jitter |  | nominal | above_s | 3.0425e-08 |  |  | no limit |
| jitter |  | nominal | slope_v_per_ns | 1.5244 |  |  | no limit |
| jitter |  | nominal | falling_s | 3.0973e-08 |  |  | no limit |
| jitter |  | nominal | opening_s | 3.1266e-08 |  |  | no limit |
| jitter |  | nominal | loop_delay_ps | 292.89 |  |  | no limit |
| jitter |  | nominal | offset_mv | -0.31208 |  |  | no limit |
| jitter |  | nominal | lock_offset_mv | -0.72766 |  |  | no limit |
| jitter |  | nominal | lock_tune_v | 0.62723 |  |  | no limit |
| jitter |  | nominal | noise_uv | 977.38 |  |  | no limit |
| jitter |  | nominal | jitter_open_ps | 0.64116 |  |  | no limit |
| jitter |  | nominal | jitter_reset_ps | 0.55299 |  |  | no limit |
| jitter |  | nominal | jitter_ps | 0.84669 | jitter | at most 3 ps | met |
| cm_servo |  | nominal | tune_v | 0.62723 |  |  | no limit |
| cm_servo |  | nominal | cm_error_mv | -0.79002 |  |  | no limit |
| cm_servo |  | nominal | dc_gain_db | 39.796 |  |  | no limit |
| cm_servo |  | nominal | crossover_hz | 1.0178e+07 |  |  | no limit |
| cm_servo |  | nominal | crossover_phase | -102.35 |  |  | no limit |
| cm_servo |  | nominal | phase_margin_deg | 77.647 | cm_servo_stability | at least 60 deg | met |
| dump_follower |  | nominal | tune_v | 0.62723 |  |  | no limit |
| dump_follower |  | nominal | dump_error_mv | 5.6817 |  |  | no limit |
| dump_follower |  | nominal | dc_gain_db | 32.166 |  |  | no limit |
| dump_follower |  | nominal | crossover_hz | 1.9353e+08 |  |  | no limit |
| dump_follower |  | nominal | crossover_phase | -116.53 |  |  | no limit |
| dump_follower |  | nominal | phase_margin_deg | 63.468 | dump_follower_stability | at least 60 deg | met |
| disabled |  | nominal | supply_a | 2.3358e-05 |  |  | no limit |
| disabled |  | nominal | out_max_v | 2.2186e-08 | disabled_out | at most 0.12 V | met |
| disabled |  | nominal | reset_max_v | 7.0083e-05 | disabled_reset | at most 0.12 V | met |
| disabled |  | nominal | vcm_v | 0.73308 |  |  | no limit |
| disabled |  | nominal | input_cm_v | 0.73214 |  |  | no limit |
| disabled |  | nominal | supply_ua | 23.358 | disabled_supply | at most 25 uA | met |
| disabled |  | nominal | input_cm_error_mv | -0.9436 |  |  | no limit |

## ff_wcs

| bench | tune start | run | figure | value | row | limit | status |
|---|---|---|---|---|---|---|---|
| receiver | 0 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 0 | nominal | drift_ui | 0.0019418 | lock_drift | at most 0.1 UI | met |
| receiver | 0 | nominal | lock_time_ns | 15.512 | lock_time | at most 30 ns | met |
| receiver | 0 | nominal | duty_pct | 48.263 | duty_cycle | 47 to 53 % | met |
| receiver | 0 | nominal | duty_settle_cycle | 43 |  |  | no limit |
| receiver | 0 | nominal | power_uw | 1652.6 |  |  | no limit |
| receiver | 0 | nominal | tune_overshoot_pct | 2.246 | tune_overshoot | at most 20 % | met |
| receiver | 0 | nominal | cm_error_mv | -11.708 | input_common_mode | -10 to 10 mV | missed |
| receiver | 0 | nominal | vcm_v | 0.6505 |  |  | no limit |
| receiver | 0 | nominal | loop_delay_ps | 186.8 |  |  | no limit |
| receiver | 0 | nominal | tail1_min_v | 0.15371 | tail1_headroom | at least 0.16 V | missed |
| receiver | 0 | nominal | sink_min_v | 0.48862 |  |  | no limit |
| receiver | 0 | nominal | source_vsd_min_v | 0.48647 | source_headroom | at least 0.25 V | met |
| receiver | 0 | nominal | tune_final_v | 0.54277 |  |  | no limit |
| receiver | 0 | nominal | dump_error_max_mv | 23.641 |  |  | no limit |
| receiver | 0 | nominal | bias_settle_ns | 0.18137 | bias_start | at most 2 ns | met |
| receiver | 0 | nominal | phase_ui | 0.41337 |  |  | no limit |
| receiver | 1 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 1 | nominal | drift_ui | 0.024637 | lock_drift | at most 0.1 UI | met |
| receiver | 1 | nominal | lock_time_ns | 27.675 | lock_time | at most 30 ns | met |
| receiver | 1 | nominal | duty_pct | 47.254 | duty_from_vdd | 47 to 53 % | met |
| receiver | 1 | nominal | duty_settle_cycle | 80 |  |  | no limit |
| receiver | 1 | nominal | power_uw | 1651.6 |  |  | no limit |
| receiver | 1 | nominal | tune_overshoot_pct | 2.0708 | tune_overshoot | at most 20 % | met |
| receiver | 1 | nominal | cm_error_mv | 62.259 | input_common_mode | -10 to 10 mV | missed |
| receiver | 1 | nominal | vcm_v | 0.64969 |  |  | no limit |
| receiver | 1 | nominal | loop_delay_ps | 186.43 |  |  | no limit |
| receiver | 1 | nominal | tail1_min_v | 0.18302 |  |  | no limit |
| receiver | 1 | nominal | sink_min_v | 0.5321 |  |  | no limit |
| receiver | 1 | nominal | source_vsd_min_v | 0.35026 | source_headroom | at least 0.25 V | met |
| receiver | 1 | nominal | tune_final_v | 0.53494 |  |  | no limit |
| receiver | 1 | nominal | dump_error_max_mv | 31.148 |  |  | no limit |
| receiver | 1 | nominal | bias_settle_ns | 0.21038 | bias_start | at most 2 ns | met |
| receiver | 1 | nominal | phase_ui | 0.41281 |  |  | no limit |
| jitter |  | nominal | below_s | 3.0328e-08 |  |  | no limit |
| jitter |  | nominal | above_s | 3.0396e-08 |  |  | no limit |
| jitter |  | nominal | slope_v_per_ns | 1.4641 |  |  | no limit |
| jitter |  | nominal | falling_s | 3.0756e-08 |  |  | no limit |
| jitter |  | nominal | opening_s | 3.1e-08 |  |  | no limit |
| jitter |  | nominal | loop_delay_ps | 243.54 |  |  | no limit |
| jitter |  | nominal | offset_mv | -0.42187 |  |  | no limit |
| jitter |  | nominal | lock_offset_mv | -1.7785 |  |  | no limit |
| jitter |  | nominal | lock_tune_v | 0.52215 |  |  | no limit |
| jitter |  | nominal | noise_uv | 1120.2 |  |  | no limit |
| jitter |  | nominal | jitter_open_ps | 0.76509 |  |  | no limit |
| jitter |  | nominal | jitter_reset_ps | 0.63944 |  |  | no limit |
| jitter |  | nominal | jitter_ps | 0.99712 | jitter | at most 3 ps | met |
| cm_servo |  | nominal | tune_v | 0.52215 |  |  | no limit |
| cm_servo |  | nominal | cm_error_mv | 2.3276 |  |  | no limit |
| cm_servo |  | nominal | dc_gain_db | 42.441 |  |  | no limit |
| cm_servo |  | nominal | crossover_hz | 9.1028e+06 |  |  | no limit |
| cm_servo |  | nominal | crossover_phase | -100.84 |  |  | no limit |
| cm_servo |  | nominal | phase_margin_deg | 79.162 | cm_servo_stability | at least 60 deg | met |
| dump_follower |  | nominal | tune_v | 0.52215 |  |  | no limit |
| dump_follower |  | nominal | dump_error_mv | 29.143 |  |  | no limit |
| dump_follower |  | nominal | dc_gain_db | 32.937 |  |  | no limit |
| dump_follower |  | nominal | crossover_hz | 1.5648e+08 |  |  | no limit |
| dump_follower |  | nominal | crossover_phase | -112.13 |  |  | no limit |
| dump_follower |  | nominal | phase_margin_deg | 67.867 | dump_follower_stability | at least 60 deg | met |
| disabled |  | nominal | supply_a | 2.3814e-05 |  |  | no limit |
| disabled |  | nominal | out_max_v | 1.1258e-06 | disabled_out | at most 0.12 V | met |
| disabled |  | nominal | reset_max_v | 7.0211e-05 | disabled_reset | at most 0.12 V | met |
| disabled |  | nominal | vcm_v | 0.58881 |  |  | no limit |
| disabled |  | nominal | input_cm_v | 0.58703 |  |  | no limit |
| disabled |  | nominal | supply_ua | 23.814 | disabled_supply | at most 25 uA | met |
| disabled |  | nominal | input_cm_error_mv | -1.7829 |  |  | no limit |
| receiver | 0 | 10 samples | slips | 0 |  |  | no limit |
| receiver | 0 | 10 samples | drift_ui | 0.00088396 to 0.0041336 (sigma 0.00101) |  |  | no limit |
| receiver | 0 | 10 samples | lock_time_ns | 15.506 to 16.537 (sigma 0.522) |  |  | no limit |
| receiver | 0 | 10 samples | duty_pct | 47.735 to 48.965 (sigma 0.388) | duty_cycle | 47 to 53 % | met |
| receiver | 0 | 10 samples | duty_settle_cycle | 41 to 45 (sigma 1.32) |  |  | no limit |
| receiver | 0 | 10 samples | power_uw | 1581.2 to 1692.8 (sigma 34.4) |  |  | no limit |
| receiver | 0 | 10 samples | tune_overshoot_pct | 2.1624 to 2.577 (sigma 0.149) |  |  | no limit |
| receiver | 0 | 10 samples | cm_error_mv | -24.928 to 20.803 (sigma 13.6) |  |  | no limit |
| receiver | 0 | 10 samples | vcm_v | 0.60947 to 0.67403 (sigma 0.0194) |  |  | no limit |
| receiver | 0 | 10 samples | loop_delay_ps | 170.55 to 194.18 (sigma 7.18) |  |  | no limit |
| receiver | 0 | 10 samples | tail1_min_v | 0.12133 to 0.16883 (sigma 0.0142) | tail1_headroom | at least 0.16 V | missed |
| receiver | 0 | 10 samples | sink_min_v | 0.42216 to 0.51629 (sigma 0.0271) |  |  | no limit |
| receiver | 0 | 10 samples | source_vsd_min_v | 0.46687 to 0.49 (sigma 0.00894) |  |  | no limit |
| receiver | 0 | 10 samples | tune_final_v | 0.52768 to 0.56231 (sigma 0.011) |  |  | no limit |
| receiver | 0 | 10 samples | dump_error_max_mv | 21.29 to 47.243 (sigma 8.68) |  |  | no limit |
| receiver | 0 | 10 samples | bias_settle_ns | 0.14356 to 0.20668 (sigma 0.0226) |  |  | no limit |
| receiver | 0 | 10 samples | phase_ui | 0.41051 to 0.42268 (sigma 0.00455) |  |  | no limit |

## Runs

| log | exit status | time |
|---|---|---|
| receiver.ss_hot_low.log | 1 | 75 s |
| jitter.ss_hot_low.log | 0 | 109 s |
| cm_servo.ss_hot_low.log | 0 | 3 s |
| dump_follower.ss_hot_low.log | 0 | 3 s |
| disabled.ss_hot_low.log | 0 | 35 s |
| receiver.ff_hot_low.log | 1 | 77 s |
| jitter.ff_hot_low.log | 0 | 112 s |
| cm_servo.ff_hot_low.log | 0 | 3 s |
| dump_follower.ff_hot_low.log | 0 | 3 s |
| disabled.ff_hot_low.log | 0 | 37 s |
| receiver.ff_cold_high.log | 1 | 73 s |
| jitter.ff_cold_high.log | 0 | 122 s |
| cm_servo.ff_cold_high.log | 1 | 2 s |
| dump_follower.ff_cold_high.log | 0 | 3 s |
| disabled.ff_cold_high.log | 0 | 33 s |
| receiver.ss_bcs.log | 1 | 72 s |
| jitter.ss_bcs.log | 0 | 136 s |
| cm_servo.ss_bcs.log | 0 | 2 s |
| dump_follower.ss_bcs.log | 0 | 3 s |
| disabled.ss_bcs.log | 0 | 37 s |
| receiver.ff_wcs.log | 1 | 67 s |
| jitter.ff_wcs.log | 0 | 137 s |
| cm_servo.ff_wcs.log | 0 | 3 s |
| dump_follower.ff_wcs.log | 0 | 3 s |
| disabled.ff_wcs.log | 0 | 32 s |
| receiver.ff_wcs.samples.log | 1 | 367 s |
| receiver.ff_cold_high.samples.log | 1 | 362 s |

