* Loop gain of a loop broken by vbreak, driven at loop_drive and returning at loop_return
* Tian's double injection: a voltage run through vbreak and a current run through iinject into loop_drive.
* Their two loop gains combine as (Tv Ti - 1) / (Tv + Ti + 2), which counts the loading of the break,
* where the voltage run alone reads high when the driven input is not light against the return.
.control
ac dec 40 1e3 1e10
let voltage_loop = -v(loop_return) / v(loop_drive)
set voltage_plot = $curplot

alter @vbreak[acmag]=0
alter @iinject[acmag]=1
ac dec 40 1e3 1e10
let current_loop = i(vbreak) / (1 - i(vbreak))
let voltage_loop = {$voltage_plot}.voltage_loop
let loop = (voltage_loop * current_loop - 1) / (voltage_loop + current_loop + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac dc_gain_db find loop_db at=1e3
meas ac crossover_hz when loop_db=0 fall=1
meas ac crossover_phase find loop_phase at=crossover_hz
let phase_margin_deg = 180 + crossover_phase
print phase_margin_deg
.endc
