* Loop gain of each loop that the deck names in the variable loops
* Loop NAME is broken by vbreak_NAME, driven at drive_NAME and returning at return_NAME, with iinject_NAME
* from ground into drive_NAME (ac 0 in the deck). Loops in one deck must be separate circuits.
* Tian's double injection: a voltage run through each vbreak and a current run through each iinject.
* Their two loop gains combine as (Tv Ti - 1) / (Tv + Ti + 2), which counts the loading of the break,
* where the voltage run alone reads high when the driven input is not light against the return.
* Each loop prints dc_gain_db_NAME, crossover_hz_NAME and phase_margin_deg_NAME, and phase_margin_deg,
* the least of them, is printed only when every loop gave its margin.
.control
ac dec 40 1e3 1e10
set voltage_plot = $curplot
foreach loop $loops
  let voltage_loop_{$loop} = -v(return_{$loop}) / v(drive_{$loop})
  alter @vbreak_{$loop}[acmag]=0
  alter @iinject_{$loop}[acmag]=1
end

ac dec 40 1e3 1e10
let loop_count = 0
let margin_count = 0
let phase_margin_deg = 360
foreach loop $loops
  let loop_count = loop_count + 1
  let current_loop = i(vbreak_{$loop}) / (1 - i(vbreak_{$loop}))
  let voltage_loop = {$voltage_plot}.voltage_loop_{$loop}
  let loop_gain = (voltage_loop * current_loop - 1) / (voltage_loop + current_loop + 2)
  let loop_db_{$loop} = db(loop_gain)
  let loop_phase_{$loop} = 180 / pi * cph(loop_gain)
  meas ac dc_gain_db_{$loop} find loop_db_{$loop} at=1e3
  meas ac crossover_hz_{$loop} when loop_db_{$loop}=0 fall=1
  meas ac crossover_phase_{$loop} find loop_phase_{$loop} at=crossover_hz_{$loop}
  let phase_margin_deg_{$loop} = 180 + crossover_phase_{$loop}
  print phase_margin_deg_{$loop}
  let margin_count = margin_count + 1 + 0 * phase_margin_deg_{$loop}
  if phase_margin_deg_$loop < phase_margin_deg
    let phase_margin_deg = phase_margin_deg_{$loop}
  end
end
if margin_count = loop_count
  print phase_margin_deg
else
  echo "a loop gave no margin, no phase_margin_deg"
end
.endc
