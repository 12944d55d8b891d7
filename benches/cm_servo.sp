cm_servo: common-mode servo loop gain at the lock point, broken at cm_sense, with the gain stages and buffer on the input
* Two lock points, each a circuit of its own: reset_closed (sink on in, 32 uA) and averaged (both
* steering switches on, 16 uA), each balanced by its own DC loop. The gain stages and the output buffer
* load in and inb as the assembly connects them, with its wire loads. The buffer drives its own nets,
* since the lock point holds the core's reset and pump inputs from sources.
.include lock_point.spice
vsupply vdd 0 {vdd}

* The gain stages and the output buffer on a lock point's input, with the assembly's wire loads
.subckt loaded_input vdd vss in inb nbias pkeep
xstage1 vdd vss in inb s1p s1n nbias vdd pkeep gain_stage1
xstage2 vdd vss s1p s1n s2p s2n nbias vdd gain_stage2
xbuffer vdd vss s2p s2n nbias vdd out reset reset_b output_buffer
xw_s1p s1p vss cparasitic c=3f
xw_s1n s1n vss cparasitic c=3f
xw_s2p s2p vss cparasitic c=3f
xw_s2n s2n vss cparasitic c=3f
xw_out out vss cparasitic c=5f
xw_reset reset vss cparasitic c=5f
xw_reset_b reset_b vss cparasitic c=5f
.ends loaded_input

xclosed vdd 0 return_reset_closed drive_reset_closed closed_dump closed_dump closed_in closed_inb closed_nbias closed_pkeep lock_point steering=0
xinput_closed vdd 0 closed_in closed_inb closed_nbias closed_pkeep loaded_input
xw_closed_cm_sense return_reset_closed 0 cparasitic c=3f
vbreak_reset_closed drive_reset_closed return_reset_closed dc 0 ac 1
iinject_reset_closed 0 drive_reset_closed dc 0 ac 0

xaveraged vdd 0 return_averaged drive_averaged averaged_dump averaged_dump averaged_in averaged_inb averaged_nbias averaged_pkeep lock_point steering=1
xinput_averaged vdd 0 averaged_in averaged_inb averaged_nbias averaged_pkeep loaded_input
xw_averaged_cm_sense return_averaged 0 cparasitic c=3f
vbreak_averaged drive_averaged return_averaged dc 0 ac 1
iinject_averaged 0 drive_averaged dc 0 ac 0
.option method=gear reltol=1e-4

.control
op
let tune_v_reset_closed = v(xclosed.tune)
let offset_mv_reset_closed = (v(closed_in) - v(closed_inb)) * 1e3
let cm_error_mv_reset_closed = ((v(closed_in) + v(closed_inb)) / 2 - v(xclosed.vcm_ref)) * 1e3
let tune_v_averaged = v(xaveraged.tune)
let offset_mv_averaged = (v(averaged_in) - v(averaged_inb)) * 1e3
let cm_error_mv_averaged = ((v(averaged_in) + v(averaged_inb)) / 2 - v(xaveraged.vcm_ref)) * 1e3
print tune_v_reset_closed offset_mv_reset_closed cm_error_mv_reset_closed
print tune_v_averaged offset_mv_averaged cm_error_mv_averaged
set loops = ( reset_closed averaged )
.endc
.include loop_gain.spice
.end
