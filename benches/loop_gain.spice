* Loop gain of a loop broken by vbreak, driven at loop_drive and returning at loop_return
.control
ac dec 40 1e3 1e10
let loop = -v(loop_return) / v(loop_drive)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac dc_gain_db find loop_db at=1e3
meas ac crossover_hz when loop_db=0 fall=1
meas ac crossover_phase find loop_phase at=crossover_hz
let phase_margin_deg = 180 + crossover_phase
print phase_margin_deg
.endc
