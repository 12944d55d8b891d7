include = "tests/cases/crossings/limits.toml"

[[bench]]
name = "receiver"
deck = "benches/receiver.sp"

[[bench]]
name = "cm_servo"
deck = "benches/cm_servo.sp"

[[spec]]
name = "input_common_mode"
figure = "receiver.cm_error_mv"
min = -10
max = 10
at = {tune_start = [0, 1]}
unit = "mV"

[[bench]]
name = "dump_follower"
deck = "benches/dump_follower.sp"

[[spec]]
name = "dump_follower_acquisition"
figure = "dump_follower.phase_margin_deg"
min = 60
at = {tune_hold = [0.15, 0.3], pump_sense = [0, 1]}
unit = "deg"
