known_loop: transconductor loop with a loaded break, broken at its input
.param gm=2e-3 ri=5e3 ci=0.5e-12 ro=20e3 co=1e-12 rp=1e3 cp=0.53e-12
ri loop_drive 0 {ri}
ci loop_drive 0 {ci}
epole pole_in 0 loop_drive 0 1
rpole pole_in pole {rp}
cpole pole 0 {cp}
gforward loop_return 0 pole 0 {gm}
ro loop_return 0 {ro}
co loop_return 0 {co}
vbreak loop_drive loop_return dc 0 ac 1
iinject 0 loop_drive dc 0 ac 0
.include ../../../benches/loop_gain.spice
.end
