receiver: whole clock receiver, 80 input cycles from enable at 1 ns
.param tune_start=0 peak_current=40u frequency=1e9
.param period={1/frequency} first_pulse=0.2n

.include ../spice/clock_receiver.spice

* SUPPLY, REFERENCE AND ENABLE
vsupply vdd 0 {vdd}
iref vdd iref dc 20u
rref_source vdd iref 10meg
venable en_source 0 pwl(0 0 1n 0 1.05n {vdd})
renable en_source en 200

* PHOTODIODE
dphoto in inb photodiode
.model photodiode d(is=1e-16 cjo=10f)
cwire_in in 0 5f
cwire_inb inb 0 5f
iphoto inb in pulse(0 {peak_current} {first_pulse} 30p 30p {0.4*period-30p} {period})
vlight light 0 pulse(0 1 {first_pulse} 30p 30p {0.4*period-30p} {period})
rlight light 0 1meg

xdut vdd 0 in inb iref en out clock_receiver
cload out 0 20f

.ic v(xdut.tune)={tune_start*vdd}
.option method=gear reltol=1e-4 itl1=500
.save v(light) v(en) v(out) v(xdut.reset) v(in) v(inb) v(xdut.vcm_ref) v(xdut.tune) v(vdd) i(vsupply) v(xdut.xstage1.tail) v(xdut.stage1_p) v(xdut.stage1_n) v(xdut.dump)
* A 5 ps step moved no figure by more than 0.01 pp of duty or 0.1 mV against 2 ps, at less than half the time.
.tran 5p {first_pulse + 81.5*period}

.control
run
let reset = v(xdut.reset)
let vin = v(in) - v(inb)
let in_p = v(in)
let in_n = v(inb)
let vcm = v(xdut.vcm_ref)
let tune = v(xdut.tune)
let idd = i(vsupply)
let tail1 = v(xdut.xstage1.tail)
let stage1_p = v(xdut.stage1_p)
let stage1_n = v(xdut.stage1_n)
let dump = v(xdut.dump)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata receiver.dat light en out reset vin in_p in_n vcm tune vdd idd tail1 stage1_p stage1_n dump
.endc
.end
