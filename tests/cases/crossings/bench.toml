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
