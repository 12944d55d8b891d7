kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.08
temp = 0

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.32
temp = 85

[[spec]]
name = "lock_typical_slips"
figure = "receiver.slips"
max = 0
at = {tune_start = 0}
corners = ["typical"]
reason = "typical corner alone"
unit = "cycles"

[[spec]]
name = "lock_slips"
figure = "receiver.slips"
max = 0
at = {tune_start = [0, 1]}
unit = "cycles"

[[spec]]
name = "lock_time"
figure = "receiver.lock_time_ns"
max = 30
at = {tune_start = [0, 1]}
unit = "ns"

[[spec]]
name = "duty_cycle"
figure = "receiver.duty_pct"
min = 47
max = 53
at = {tune_start = 0}
samples = 10
corners = ["typical", "slow_cold", "fast_hot"]
unit = "%"

[[spec]]
name = "power"
figure = "receiver.power_uw"
max = 1500
at = {tune_start = 0}
corners = ["typical"]
reason = "typical corner alone"
unit = "uW"

[[spec]]
name = "cm_servo_stability"
figure = "cm_servo.phase_margin_deg"
min = 60
unit = "deg"

[[spec]]
name = "lock_20ua_slips"
figure = "receiver.slips"
max = 0
stretch = true
at = {tune_start = 0, peak_current = 20e-6}
unit = "cycles"

[[spec]]
name = "dump_follower_stability"
figure = "dump_follower.phase_margin_deg"
min = 60
unit = "deg"
