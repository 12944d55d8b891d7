dump_follower: dump follower loop gain at the lock point, broken at its feedback input
.include lock_point.spice
vsupply vdd 0 {vdd}
xpoint vdd 0 cm_sense cm_sense loop_return loop_drive lock_point
vbreak loop_drive loop_return dc 0 ac 1
.option method=gear reltol=1e-4

.control
op
let tune_v = v(xpoint.tune)
let dump_error_mv = (v(loop_return) - v(xpoint.tune)) * 1e3
print tune_v dump_error_mv
.endc
.include loop_gain.spice
.end
