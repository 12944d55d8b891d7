open_loop: the same network with its transconductor left out, so no loop closes
.param gm=2e-3 ri=5e3 ci=0.5e-12 ro=20e3 co=1e-12 rp=1e3 cp=0.53e-12
ri drive_known 0 {ri}
ci drive_known 0 {ci}
epole pole_in 0 drive_known 0 1
rpole pole_in pole {rp}
cpole pole 0 {cp}
ro return_known 0 {ro}
co return_known 0 {co}
vbreak_known drive_known return_known dc 0 ac 1
iinject_known 0 drive_known dc 0 ac 0
.control
set loops = ( known )
.endc
.include ../../../benches/loop_gain.spice
.end
