dump_follower: dump follower loop gain at the lock point or at a held tune, broken at its feedback input
.param tune_hold=0 pump_sense=0.5
.include lock_point.spice
vsupply vdd 0 {vdd}
xpoint vdd 0 cm_sense cm_sense loop_return loop_drive lock_point tune_hold={tune_hold} pump_sense={pump_sense}
vbreak loop_drive loop_return dc 0 ac 1
iinject 0 loop_drive dc 0 ac 0
.option method=gear reltol=1e-4

.control
op
let tune_v = v(xpoint.tune)
let dump_error_mv = (v(loop_return) - v(xpoint.tune)) * 1e3
print tune_v dump_error_mv
.endc
.include loop_gain.spice
.end
