core_reset: reset current of the receiver core against tune, and its input capacitance
* xlow and xhigh hold the reset closed with tune at ground and at vdd. Their in and inb sit
* at 0.75 V through 100 ohm from voltage sources, so the current of vin_low and vin_high is
* what the sink draws from in. nbias is held at ground, so the offset device draws nothing.
* xopen holds the reset open with tune near lock, and .ac at 1 GHz gives the capacitance on
* in and on inb (each to everything held by a source, the other input included).
vsupply vdd 0 {vdd}
vvcm vcm 0 0.75
ven en 0 {vdd}
vnbias nbias 0 0
vcp_nbias cp_nbias 0 0
vcp_pbias cp_pbias 0 {vdd}
vout out 0 0
vdump dump 0 0.6

* RESET CLOSED, TUNE AT GROUND AND AT VDD
vreset reset 0 {vdd}
vreset_b reset_b 0 0
xlow vdd 0 in_low inb_low vcm cm_low src_low reset reset_b out tune_low dump cp_nbias cp_pbias en nbias receiver_core
vin_low hold_low 0 0.75
rin_low hold_low in_low 100
vinb_low holdb_low 0 0.75
rinb_low holdb_low inb_low 100
vtune_low tune_low 0 0
xhigh vdd 0 in_high inb_high vcm cm_high src_high reset reset_b out tune_high dump cp_nbias cp_pbias en nbias receiver_core
vin_high hold_high 0 0.75
rin_high hold_high in_high 100
vinb_high holdb_high 0 0.75
rinb_high holdb_high inb_high 100
vtune_high tune_high 0 {vdd}

* RESET OPEN, TUNE NEAR LOCK
vreset_open reset_open 0 0
vreset_b_open reset_b_open 0 {vdd}
xopen vdd 0 in_open inb_open vcm cm_open src_open reset_open reset_b_open out tune_open dump cp_nbias cp_pbias en nbias receiver_core
vin_open hold_open 0 dc 0.75 ac 1
rin_open hold_open in_open 100
vinb_open holdb_open 0 dc 0.75 ac 0
rinb_open holdb_open inb_open 100
vtune_open tune_open 0 0.65

.option method=gear reltol=1e-4

.control
op
let reset_low_ua = -i(vin_low) * 1e6
let reset_high_ua = -i(vin_high) * 1e6
print reset_low_ua reset_high_ua

ac lin 1 1e9 1e9
let c_in_ff = imag(-i(vin_open)) / (2 * pi * 1e9) * 1e15
print c_in_ff
set c_in_value = "$&c_in_ff"
alter @vin_open[acmag] = 0
alter @vinb_open[acmag] = 1
ac lin 1 1e9 1e9
let c_inb_ff = imag(-i(vinb_open)) / (2 * pi * 1e9) * 1e15
let c_in_minus_inb_ff = $c_in_value - c_inb_ff
print c_inb_ff c_in_minus_inb_ff
.endc
.end
