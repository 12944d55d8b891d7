disabled: whole clock receiver held disabled from power-up
.include ../spice/clock_receiver.spice

* SUPPLY RAMP, ENABLE LOW
* The supply ramps from 0 V so that every latch and mirror starts from a defined state,
* and the figures are read late in the transient.
vsupply vdd 0 pwl(0 0 2n {vdd})
iref vdd iref dc 20u
rref_source vdd iref 10meg
venable en_source 0 0
renable en_source en 200

* PHOTODIODE, LIGHT ON
dphoto in inb photodiode
.model photodiode d(is=1e-16 cjo=10f)
cwire_in in 0 5f
cwire_inb inb 0 5f
iphoto inb in pulse(0 40u 0.2n 30p 30p 370p 1n)

xdut vdd 0 in inb iref en out clock_receiver
cload out 0 20f

.ic v(xdut.tune)=0.6
.option method=gear reltol=1e-4
.save v(out) v(xdut.reset) v(in) v(inb) v(xdut.vcm) v(xdut.tune) i(vsupply)
.tran 10p 150n

.control
run
let idd = -i(vsupply)
meas tran supply_a avg idd from=140n to=150n
meas tran out_max_v max v(out) from=140n to=150n
meas tran reset_max_v max v(xdut.reset) from=140n to=150n
meas tran vcm_v avg v(xdut.vcm) from=140n to=150n
let input_cm = (v(in) + v(inb)) / 2
meas tran input_cm_v avg input_cm from=140n to=150n
let supply_ua = supply_a * 1e6
let input_cm_error_mv = (input_cm_v - vcm_v) * 1e3
print supply_ua out_max_v reset_max_v vcm_v input_cm_error_mv
.endc
.end
