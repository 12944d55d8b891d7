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
| ff_hot_low | 49.361 | 0.639 |  |
| ff_cold_high | 48.296 | 1.7 | run |
| ss_bcs | 51.097 | 1.1 |  |
| ff_wcs | 48.27 | 1.73 | run |

## ss_hot_low

| bench | tune start | run | figure | value | row | limit | status |
|---|---|---|---|---|---|---|---|
| receiver | 0 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 0 | nominal | drift_ui | 0.050845 | lock_drift | at most 0.1 UI | met |
| receiver | 0 | nominal | lock_time_ns | 23.794 | lock_time | at most 30 ns | met |
| receiver | 0 | nominal | duty_pct | 49.982 | duty_cycle | 47 to 53 % | met |
| receiver | 0 | nominal | duty_settle_cycle | 39 |  |  | no limit |
| receiver | 0 | nominal | power_uw | 1090.4 |  |  | no limit |
| receiver | 0 | nominal | tune_overshoot_pct | 6.2694 | tune_overshoot | at most 20 % | met |
| receiver | 0 | nominal | cm_error_mv | -75.287 | input_common_mode | -10 to 10 mV | missed |
| receiver | 0 | nominal | vcm_v | 0.73991 |  |  | no limit |
| receiver | 0 | nominal | loop_delay_ps | 342.83 |  |  | no limit |
| receiver | 0 | nominal | tail1_min_v | 0.027376 | tail1_headroom | at least 0.16 V | missed |
| receiver | 0 | nominal | sink_min_v | 0.40528 |  |  | no limit |
| receiver | 0 | nominal | source_vsd_min_v | 0.25375 | source_headroom | at least 0.25 V | met |
| receiver | 0 | nominal | tune_final_v | 0.62165 |  |  | no limit |
| receiver | 0 | nominal | dump_error_max_mv | 24.351 |  |  | no limit |
| receiver | 0 | nominal | bias_settle_ns | 0.13103 | bias_start | at most 2 ns | met |
| receiver | 0 | nominal | phase_ui | 0.67922 |  |  | no limit |
| receiver | 1 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 1 | nominal | drift_ui | 0.011711 | lock_drift | at most 0.1 UI | met |
| receiver | 1 | nominal | lock_time_ns | 21.939 | lock_time | at most 30 ns | met |
| receiver | 1 | nominal | duty_pct | 50.612 | duty_from_vdd | 47 to 53 % | met |
| receiver | 1 | nominal | duty_settle_cycle | 41 |  |  | no limit |
| receiver | 1 | nominal | power_uw | 1101.5 |  |  | no limit |
| receiver | 1 | nominal | tune_overshoot_pct | 2.3856 | tune_overshoot | at most 20 % | met |
| receiver | 1 | nominal | cm_error_mv | -7.103 | input_common_mode | -10 to 10 mV | met |
| receiver | 1 | nominal | vcm_v | 0.73894 |  |  | no limit |
| receiver | 1 | nominal | loop_delay_ps | 340.96 |  |  | no limit |
| receiver | 1 | nominal | tail1_min_v | 0.10056 |  |  | no limit |
| receiver | 1 | nominal | sink_min_v | 0.56879 |  |  | no limit |
| receiver | 1 | nominal | source_vsd_min_v | 0.2376 | source_headroom | at least 0.25 V | missed |
| receiver | 1 | nominal | tune_final_v | 0.61102 |  |  | no limit |
| receiver | 1 | nominal | dump_error_max_mv | 22.771 |  |  | no limit |
| receiver | 1 | nominal | bias_settle_ns | 0.18084 | bias_start | at most 2 ns | met |
| receiver | 1 | nominal | phase_ui | 0.67072 |  |  | no limit |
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
| receiver | 0 | nominal | drift_ui | 0.0019687 | lock_drift | at most 0.1 UI | met |
| receiver | 0 | nominal | lock_time_ns | 16.613 | lock_time | at most 30 ns | met |
| receiver | 0 | nominal | duty_pct | 49.361 | duty_cycle | 47 to 53 % | met |
| receiver | 0 | nominal | duty_settle_cycle | 37 |  |  | no limit |
| receiver | 0 | nominal | power_uw | 1196.5 |  |  | no limit |
| receiver | 0 | nominal | tune_overshoot_pct | 3.8525 | tune_overshoot | at most 20 % | met |
| receiver | 0 | nominal | cm_error_mv | -13.881 | input_common_mode | -10 to 10 mV | missed |
| receiver | 0 | nominal | vcm_v | 0.63038 |  |  | no limit |
| receiver | 0 | nominal | loop_delay_ps | 250.55 |  |  | no limit |
| receiver | 0 | nominal | tail1_min_v | 0.10725 | tail1_headroom | at least 0.16 V | missed |
| receiver | 0 | nominal | sink_min_v | 0.44985 |  |  | no limit |
| receiver | 0 | nominal | source_vsd_min_v | 0.25099 | source_headroom | at least 0.25 V | met |
| receiver | 0 | nominal | tune_final_v | 0.51746 |  |  | no limit |
| receiver | 0 | nominal | dump_error_max_mv | 26.049 |  |  | no limit |
| receiver | 0 | nominal | bias_settle_ns | 0.23274 | bias_start | at most 2 ns | met |
| receiver | 0 | nominal | phase_ui | 0.49993 |  |  | no limit |
| receiver | 1 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 1 | nominal | drift_ui | 0.011399 | lock_drift | at most 0.1 UI | met |
| receiver | 1 | nominal | lock_time_ns | 18.763 | lock_time | at most 30 ns | met |
| receiver | 1 | nominal | duty_pct | 49.341 | duty_from_vdd | 47 to 53 % | met |
| receiver | 1 | nominal | duty_settle_cycle | 51 |  |  | no limit |
| receiver | 1 | nominal | power_uw | 1197 |  |  | no limit |
| receiver | 1 | nominal | tune_overshoot_pct | 2.5479 | tune_overshoot | at most 20 % | met |
| receiver | 1 | nominal | cm_error_mv | 34.69 | input_common_mode | -10 to 10 mV | missed |
| receiver | 1 | nominal | vcm_v | 0.62951 |  |  | no limit |
| receiver | 1 | nominal | loop_delay_ps | 250.06 |  |  | no limit |
| receiver | 1 | nominal | tail1_min_v | 0.13869 |  |  | no limit |
| receiver | 1 | nominal | sink_min_v | 0.50226 |  |  | no limit |
| receiver | 1 | nominal | source_vsd_min_v | 0.17499 | source_headroom | at least 0.25 V | missed |
| receiver | 1 | nominal | tune_final_v | 0.50902 |  |  | no limit |
| receiver | 1 | nominal | dump_error_max_mv | 28.823 |  |  | no limit |
| receiver | 1 | nominal | bias_settle_ns | 0.28625 | bias_start | at most 2 ns | met |
| receiver | 1 | nominal | phase_ui | 0.49798 |  |  | no limit |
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
| receiver | 0 | nominal | drift_ui | 0.0036851 | lock_drift | at most 0.1 UI | met |
| receiver | 0 | nominal | lock_time_ns | 12.506 | lock_time | at most 30 ns | met |
| receiver | 0 | nominal | duty_pct | 48.296 | duty_cycle | 47 to 53 % | met |
| receiver | 0 | nominal | duty_settle_cycle | 31 |  |  | no limit |
| receiver | 0 | nominal | power_uw | 1684.8 |  |  | no limit |
| receiver | 0 | nominal | tune_overshoot_pct | 6.6157 | tune_overshoot | at most 20 % | met |
| receiver | 0 | nominal | cm_error_mv | 1.112 | input_common_mode | -10 to 10 mV | met |
| receiver | 0 | nominal | vcm_v | 0.72125 |  |  | no limit |
| receiver | 0 | nominal | loop_delay_ps | 183.22 |  |  | no limit |
| receiver | 0 | nominal | tail1_min_v | 0.16585 | tail1_headroom | at least 0.16 V | met |
| receiver | 0 | nominal | sink_min_v | 0.57035 |  |  | no limit |
| receiver | 0 | nominal | source_vsd_min_v | 0.39851 | source_headroom | at least 0.25 V | met |
| receiver | 0 | nominal | tune_final_v | 0.52146 |  |  | no limit |
| receiver | 0 | nominal | dump_error_max_mv | 34.952 |  |  | no limit |
| receiver | 0 | nominal | bias_settle_ns | 0.21878 | bias_start | at most 2 ns | met |
| receiver | 0 | nominal | phase_ui | 0.39608 |  |  | no limit |
| receiver | 1 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 1 | nominal | drift_ui | 0.0040964 | lock_drift | at most 0.1 UI | met |
| receiver | 1 | nominal | lock_time_ns | 19.652 | lock_time | at most 30 ns | met |
| receiver | 1 | nominal | duty_pct | 48.741 | duty_from_vdd | 47 to 53 % | met |
| receiver | 1 | nominal | duty_settle_cycle | 51 |  |  | no limit |
| receiver | 1 | nominal | power_uw | 1675.8 |  |  | no limit |
| receiver | 1 | nominal | tune_overshoot_pct | 4.8762 | tune_overshoot | at most 20 % | met |
| receiver | 1 | nominal | cm_error_mv | 3.364 | input_common_mode | -10 to 10 mV | met |
| receiver | 1 | nominal | vcm_v | 0.72198 |  |  | no limit |
| receiver | 1 | nominal | loop_delay_ps | 183.52 |  |  | no limit |
| receiver | 1 | nominal | tail1_min_v | 0.16104 |  |  | no limit |
| receiver | 1 | nominal | sink_min_v | 0.55925 |  |  | no limit |
| receiver | 1 | nominal | source_vsd_min_v | 0.29861 | source_headroom | at least 0.25 V | met |
| receiver | 1 | nominal | tune_final_v | 0.52171 |  |  | no limit |
| receiver | 1 | nominal | dump_error_max_mv | 34.102 |  |  | no limit |
| receiver | 1 | nominal | bias_settle_ns | 0.22246 | bias_start | at most 2 ns | met |
| receiver | 1 | nominal | phase_ui | 0.39703 |  |  | no limit |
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
| receiver | 0 | 10 samples | drift_ui | 0.0021871 to 0.0050153 (sigma 0.00104) |  |  | no limit |
| receiver | 0 | 10 samples | lock_time_ns | 11.507 to 13.529 (sigma 0.477) |  |  | no limit |
| receiver | 0 | 10 samples | duty_pct | 47.754 to 49.22 (sigma 0.442) | duty_cycle | 47 to 53 % | met |
| receiver | 0 | 10 samples | duty_settle_cycle | 29 to 44 (sigma 6.22) |  |  | no limit |
| receiver | 0 | 10 samples | power_uw | 1591 to 1743 (sigma 45.3) |  |  | no limit |
| receiver | 0 | 10 samples | tune_overshoot_pct | 4.407 to 7.2255 (sigma 0.847) |  |  | no limit |
| receiver | 0 | 10 samples | cm_error_mv | -7.5936 to 17.014 (sigma 9.16) |  |  | no limit |
| receiver | 0 | 10 samples | vcm_v | 0.67699 to 0.76383 (sigma 0.0251) |  |  | no limit |
| receiver | 0 | 10 samples | loop_delay_ps | 168.62 to 190.43 (sigma 6.96) |  |  | no limit |
| receiver | 0 | 10 samples | tail1_min_v | 0.12463 to 0.20557 (sigma 0.0259) | tail1_headroom | at least 0.16 V | missed |
| receiver | 0 | 10 samples | sink_min_v | 0.49762 to 0.61685 (sigma 0.0405) |  |  | no limit |
| receiver | 0 | 10 samples | source_vsd_min_v | 0.3578 to 0.41333 (sigma 0.0169) |  |  | no limit |
| receiver | 0 | 10 samples | tune_final_v | 0.50584 to 0.53679 (sigma 0.011) |  |  | no limit |
| receiver | 0 | 10 samples | dump_error_max_mv | 32.303 to 58.048 (sigma 8.52) |  |  | no limit |
| receiver | 0 | 10 samples | bias_settle_ns | 0.20744 to 0.23904 (sigma 0.0119) |  |  | no limit |
| receiver | 0 | 10 samples | phase_ui | 0.3899 to 0.40894 (sigma 0.00673) |  |  | no limit |

## ss_bcs

| bench | tune start | run | figure | value | row | limit | status |
|---|---|---|---|---|---|---|---|
| receiver | 0 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 0 | nominal | drift_ui | 0.0059559 | lock_drift | at most 0.1 UI | met |
| receiver | 0 | nominal | lock_time_ns | 16.874 | lock_time | at most 30 ns | met |
| receiver | 0 | nominal | duty_pct | 51.097 | duty_cycle | 47 to 53 % | met |
| receiver | 0 | nominal | duty_settle_cycle | 37 |  |  | no limit |
| receiver | 0 | nominal | power_uw | 1139.3 |  |  | no limit |
| receiver | 0 | nominal | tune_overshoot_pct | 11.615 | tune_overshoot | at most 20 % | met |
| receiver | 0 | nominal | cm_error_mv | -6.2913 | input_common_mode | -10 to 10 mV | met |
| receiver | 0 | nominal | vcm_v | 0.79199 |  |  | no limit |
| receiver | 0 | nominal | loop_delay_ps | 359.91 |  |  | no limit |
| receiver | 0 | nominal | tail1_min_v | 0.096645 | tail1_headroom | at least 0.16 V | missed |
| receiver | 0 | nominal | sink_min_v | 0.64269 |  |  | no limit |
| receiver | 0 | nominal | source_vsd_min_v | 0.19579 | source_headroom | at least 0.25 V | missed |
| receiver | 0 | nominal | tune_final_v | 0.59562 |  |  | no limit |
| receiver | 0 | nominal | dump_error_max_mv | 30.291 |  |  | no limit |
| receiver | 0 | nominal | bias_settle_ns | 0.21052 | bias_start | at most 2 ns | met |
| receiver | 0 | nominal | phase_ui | 0.68197 |  |  | no limit |
| receiver | 1 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 1 | nominal | drift_ui | 0.0047189 | lock_drift | at most 0.1 UI | met |
| receiver | 1 | nominal | lock_time_ns | 15.921 | lock_time | at most 30 ns | met |
| receiver | 1 | nominal | duty_pct | 51.133 | duty_from_vdd | 47 to 53 % | met |
| receiver | 1 | nominal | duty_settle_cycle | 24 |  |  | no limit |
| receiver | 1 | nominal | power_uw | 1137.5 |  |  | no limit |
| receiver | 1 | nominal | tune_overshoot_pct | 4.5075 | tune_overshoot | at most 20 % | met |
| receiver | 1 | nominal | cm_error_mv | 5.7749 | input_common_mode | -10 to 10 mV | met |
| receiver | 1 | nominal | vcm_v | 0.79175 |  |  | no limit |
| receiver | 1 | nominal | loop_delay_ps | 360.52 |  |  | no limit |
| receiver | 1 | nominal | tail1_min_v | 0.11079 |  |  | no limit |
| receiver | 1 | nominal | sink_min_v | 0.66661 |  |  | no limit |
| receiver | 1 | nominal | source_vsd_min_v | 0.17884 | source_headroom | at least 0.25 V | missed |
| receiver | 1 | nominal | tune_final_v | 0.59459 |  |  | no limit |
| receiver | 1 | nominal | dump_error_max_mv | 30.102 |  |  | no limit |
| receiver | 1 | nominal | bias_settle_ns | 0.22 | bias_start | at most 2 ns | met |
| receiver | 1 | nominal | phase_ui | 0.6821 |  |  | no limit |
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
| receiver | 0 | nominal | drift_ui | 0.0019509 | lock_drift | at most 0.1 UI | met |
| receiver | 0 | nominal | lock_time_ns | 15.512 | lock_time | at most 30 ns | met |
| receiver | 0 | nominal | duty_pct | 48.27 | duty_cycle | 47 to 53 % | met |
| receiver | 0 | nominal | duty_settle_cycle | 43 |  |  | no limit |
| receiver | 0 | nominal | power_uw | 1652.2 |  |  | no limit |
| receiver | 0 | nominal | tune_overshoot_pct | 2.2508 | tune_overshoot | at most 20 % | met |
| receiver | 0 | nominal | cm_error_mv | -11.531 | input_common_mode | -10 to 10 mV | missed |
| receiver | 0 | nominal | vcm_v | 0.6505 |  |  | no limit |
| receiver | 0 | nominal | loop_delay_ps | 186.8 |  |  | no limit |
| receiver | 0 | nominal | tail1_min_v | 0.15401 | tail1_headroom | at least 0.16 V | missed |
| receiver | 0 | nominal | sink_min_v | 0.48901 |  |  | no limit |
| receiver | 0 | nominal | source_vsd_min_v | 0.48635 | source_headroom | at least 0.25 V | met |
| receiver | 0 | nominal | tune_final_v | 0.54275 |  |  | no limit |
| receiver | 0 | nominal | dump_error_max_mv | 23.66 |  |  | no limit |
| receiver | 0 | nominal | bias_settle_ns | 0.18171 | bias_start | at most 2 ns | met |
| receiver | 0 | nominal | phase_ui | 0.41324 |  |  | no limit |
| receiver | 1 | nominal | slips | 0 | lock_slips | at most 0 cycles | met |
| receiver | 1 | nominal | drift_ui | 0.024565 | lock_drift | at most 0.1 UI | met |
| receiver | 1 | nominal | lock_time_ns | 27.675 | lock_time | at most 30 ns | met |
| receiver | 1 | nominal | duty_pct | 47.263 | duty_from_vdd | 47 to 53 % | met |
| receiver | 1 | nominal | duty_settle_cycle | 80 |  |  | no limit |
| receiver | 1 | nominal | power_uw | 1651.3 |  |  | no limit |
| receiver | 1 | nominal | tune_overshoot_pct | 2.074 | tune_overshoot | at most 20 % | met |
| receiver | 1 | nominal | cm_error_mv | 62.332 | input_common_mode | -10 to 10 mV | missed |
| receiver | 1 | nominal | vcm_v | 0.64969 |  |  | no limit |
| receiver | 1 | nominal | loop_delay_ps | 186.42 |  |  | no limit |
| receiver | 1 | nominal | tail1_min_v | 0.18307 |  |  | no limit |
| receiver | 1 | nominal | sink_min_v | 0.53209 |  |  | no limit |
| receiver | 1 | nominal | source_vsd_min_v | 0.34965 | source_headroom | at least 0.25 V | met |
| receiver | 1 | nominal | tune_final_v | 0.53493 |  |  | no limit |
| receiver | 1 | nominal | dump_error_max_mv | 31.161 |  |  | no limit |
| receiver | 1 | nominal | bias_settle_ns | 0.2105 | bias_start | at most 2 ns | met |
| receiver | 1 | nominal | phase_ui | 0.41269 |  |  | no limit |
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
| receiver | 0 | 10 samples | drift_ui | 0.00089088 to 0.0041743 (sigma 0.00102) |  |  | no limit |
| receiver | 0 | 10 samples | lock_time_ns | 15.506 to 16.537 (sigma 0.522) |  |  | no limit |
| receiver | 0 | 10 samples | duty_pct | 47.74 to 48.972 (sigma 0.389) | duty_cycle | 47 to 53 % | met |
| receiver | 0 | 10 samples | duty_settle_cycle | 41 to 45 (sigma 1.32) |  |  | no limit |
| receiver | 0 | 10 samples | power_uw | 1581.1 to 1692.4 (sigma 34.4) |  |  | no limit |
| receiver | 0 | 10 samples | tune_overshoot_pct | 2.1722 to 2.5797 (sigma 0.148) |  |  | no limit |
| receiver | 0 | 10 samples | cm_error_mv | -24.956 to 20.78 (sigma 13.6) |  |  | no limit |
| receiver | 0 | 10 samples | vcm_v | 0.60947 to 0.67403 (sigma 0.0194) |  |  | no limit |
| receiver | 0 | 10 samples | loop_delay_ps | 170.56 to 194.16 (sigma 7.17) |  |  | no limit |
| receiver | 0 | 10 samples | tail1_min_v | 0.12145 to 0.16915 (sigma 0.0142) | tail1_headroom | at least 0.16 V | missed |
| receiver | 0 | 10 samples | sink_min_v | 0.42219 to 0.51667 (sigma 0.0272) |  |  | no limit |
| receiver | 0 | 10 samples | source_vsd_min_v | 0.46677 to 0.48966 (sigma 0.0089) |  |  | no limit |
| receiver | 0 | 10 samples | tune_final_v | 0.52769 to 0.56232 (sigma 0.011) |  |  | no limit |
| receiver | 0 | 10 samples | dump_error_max_mv | 21.309 to 47.273 (sigma 8.68) |  |  | no limit |
| receiver | 0 | 10 samples | bias_settle_ns | 0.14422 to 0.20677 (sigma 0.0222) |  |  | no limit |
| receiver | 0 | 10 samples | phase_ui | 0.41036 to 0.42259 (sigma 0.00458) |  |  | no limit |

## Runs

| log | exit status | time |
|---|---|---|
| receiver.ss_hot_low.log | 1 | 200 s |
| jitter.ss_hot_low.log | 0 | 131 s |
| cm_servo.ss_hot_low.log | 0 | 2 s |
| dump_follower.ss_hot_low.log | 0 | 2 s |
| disabled.ss_hot_low.log | 0 | 26 s |
| receiver.ff_hot_low.log | 1 | 174 s |
| jitter.ff_hot_low.log | 0 | 97 s |
| cm_servo.ff_hot_low.log | 0 | 3 s |
| dump_follower.ff_hot_low.log | 0 | 2 s |
| disabled.ff_hot_low.log | 0 | 27 s |
| receiver.ff_cold_high.log | 1 | 179 s |
| jitter.ff_cold_high.log | 0 | 101 s |
| cm_servo.ff_cold_high.log | 1 | 2 s |
| dump_follower.ff_cold_high.log | 0 | 2 s |
| disabled.ff_cold_high.log | 0 | 29 s |
| receiver.ss_bcs.log | 1 | 175 s |
| jitter.ss_bcs.log | 0 | 97 s |
| cm_servo.ss_bcs.log | 0 | 2 s |
| dump_follower.ss_bcs.log | 0 | 2 s |
| disabled.ss_bcs.log | 0 | 29 s |
| receiver.ff_wcs.log | 1 | 176 s |
| jitter.ff_wcs.log | 0 | 95 s |
| cm_servo.ff_wcs.log | 0 | 2 s |
| dump_follower.ff_wcs.log | 0 | 2 s |
| disabled.ff_wcs.log | 0 | 27 s |
| receiver.ff_wcs.samples.log | 1 | 748 s |
| receiver.ff_cold_high.samples.log | 1 | 749 s |

