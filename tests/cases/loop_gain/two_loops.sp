two_loops: the known loop beside a copy whose pole resistor is slow_rp, each broken at its input
.param gm=2e-3 ri=5e3 ci=0.5e-12 ro=20e3 co=1e-12 rp=1e3 cp=0.53e-12 slow_rp=2e3
ri drive_known 0 {ri}
ci drive_known 0 {ci}
epole pole_in 0 drive_known 0 1
rpole pole_in pole {rp}
cpole pole 0 {cp}
gforward return_known 0 pole 0 {gm}
ro return_known 0 {ro}
co return_known 0 {co}
vbreak_known drive_known return_known dc 0 ac 1
iinject_known 0 drive_known dc 0 ac 0

ri_slow drive_slow 0 {ri}
ci_slow drive_slow 0 {ci}
epole_slow slow_pole_in 0 drive_slow 0 1
rpole_slow slow_pole_in slow_pole {slow_rp}
cpole_slow slow_pole 0 {cp}
gforward_slow return_slow 0 slow_pole 0 {gm}
ro_slow return_slow 0 {ro}
co_slow return_slow 0 {co}
vbreak_slow drive_slow return_slow dc 0 ac 1
iinject_slow 0 drive_slow dc 0 ac 0
.control
set loops = ( known slow )
.endc
.include ../../../benches/loop_gain.spice
.end
