model_free_run: whole receiver oscillating on unmodulated light
* A DC photocurrent at the mean of the 40 % pulses makes the loop a relaxation oscillator. Once the
* auto-tune has set the reset current to twice the photocurrent, it runs at 1 / (4 t_d). The light
* starts after the operating point, which is then the quiet one of a receiver enabled in the dark
* with its common-mode servo settled.
.param tune_start=0.5 mean_current=16u

.include ../spice/clock_receiver.spice

vsupply vdd 0 {vdd}
iref vdd iref 20u
rref_source vdd iref 10meg
venable en 0 {vdd}

dphoto in inb photodiode
.model photodiode d(is=1e-16 cjo=10f)
cwire_in in 0 5f
cwire_inb inb 0 5f
iphoto inb in pwl(0 0 0.2n 0 0.23n {mean_current})

xdut vdd 0 in inb iref en out clock_receiver
cload out 0 20f

.ic v(xdut.tune)={tune_start*vdd}
.option method=gear reltol=1e-4
.save v(out) v(xdut.tune) v(in) v(inb) v(vdd)
.tran 2p 30n

.control
run
let tune = v(xdut.tune)
let vin = v(in) - v(inb)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata model_free_run.dat out tune vin vdd
.endc
.end
