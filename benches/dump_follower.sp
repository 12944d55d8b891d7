dump_follower: dump follower loop gain at the lock point or at a held tune, broken at its feedback input
.param tune_hold=0 pump_sense=0.5
.include lock_point.spice
vsupply vdd 0 {vdd}
xpoint vdd 0 cm_sense cm_sense return_follower drive_follower point_in point_inb point_nbias point_pkeep lock_point tune_hold={tune_hold} pump_sense={pump_sense}
vbreak_follower drive_follower return_follower dc 0 ac 1
iinject_follower 0 drive_follower dc 0 ac 0
.option method=gear reltol=1e-4

.control
op
let tune_v = v(xpoint.tune)
let dump_error_mv = (v(return_follower) - v(xpoint.tune)) * 1e3
print tune_v dump_error_mv
set loops = ( follower )
.endc
.include loop_gain.spice
.end
