cm_servo: common-mode servo loop gain at the lock point, broken at cm_sense
.include lock_point.spice
vsupply vdd 0 {vdd}
xpoint vdd 0 loop_return loop_drive dump dump lock_point
vbreak loop_drive loop_return dc 0 ac 1
iinject 0 loop_drive dc 0 ac 0
.option method=gear reltol=1e-4

.control
op
let tune_v = v(xpoint.tune)
let cm_error_mv = ((v(xpoint.in) + v(xpoint.inb)) / 2 - v(xpoint.vcm_ref)) * 1e3
print tune_v cm_error_mv
.endc
.include loop_gain.spice
.end
