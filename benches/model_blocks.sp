model_blocks: block figures of the receiver for its real-number model
* Four copies of the blocks, each with its bias tree:
* fe_  input network and gain chain, reset open (sink and source both on inb), out and reset of the buffer loaded as in the assembly
* rs_  reset sink closed and open, in and inb held at vcm_ref through 100 ohm, tune swept
* tr_  trough with the reset closed, tune at vdd, no light, common-mode servo in its loop
* cp_  charge pump with out held high and low, tune swept
.param first_tune=0.6

vsupply vdd 0 {vdd}
venable en 0 {vdd}

* INPUT NETWORK AND GAIN CHAIN
iref_fe vdd fe_iref dc 20u
rref_fe vdd fe_iref 10meg
dphoto_fe fe_in fe_inb photodiode
.model photodiode d(is=1e-16 cjo=10f)
cwire_fe_in fe_in 0 5f
cwire_fe_inb fe_inb 0 5f
xw_fe_in fe_in 0 cparasitic c=6f
xw_fe_inb fe_inb 0 cparasitic c=6f
iphoto_fe fe_inb fe_in dc 0 ac 1
istep_fe fe_inb fe_in pulse(0 40u 1n 30p 30p 1n 10n)
xbias_fe vdd 0 fe_iref en fe_nbias fe_vcm fe_vcm_ref fe_cp_nbias fe_cp_pbias fe_pkeep bias_tree
xstage1_fe vdd 0 fe_in fe_inb fe_s1p fe_s1n fe_nbias en fe_pkeep gain_stage1
xstage2_fe vdd 0 fe_s1p fe_s1n fe_s2p fe_s2n fe_nbias en gain_stage2
xbuffer_fe vdd 0 fe_s2p fe_s2n fe_nbias en fe_out fe_reset fe_reset_b output_buffer
cload_fe fe_out 0 20f
cload_fe_reset fe_reset 0 5f
cload_fe_reset_b fe_reset_b 0 5f
xcore_fe vdd 0 fe_in fe_inb fe_vcm fe_cm_sense fe_src_bias 0 vdd 0 fe_tune fe_dump fe_cp_nbias fe_cp_pbias en fe_nbias receiver_core
xfollower_fe vdd 0 fe_tune fe_dump fe_dump fe_nbias en tune_follower
vtune_fe fe_tune 0 {first_tune}

* RESET SINK AGAINST TUNE
iref_rs vdd rs_iref dc 20u
rref_rs vdd rs_iref 10meg
xbias_rs vdd 0 rs_iref en rs_nbias rs_vcm rs_vcm_ref rs_cp_nbias rs_cp_pbias rs_pkeep bias_tree
xclosed vdd 0 closed_in closed_inb rs_vcm closed_cm closed_src vdd 0 0 rs_tune closed_dump rs_cp_nbias rs_cp_pbias en rs_nbias receiver_core
xopen vdd 0 open_in open_inb rs_vcm open_cm open_src 0 vdd 0 rs_tune open_dump rs_cp_nbias rs_cp_pbias en rs_nbias receiver_core
ecm_hold cm_hold 0 rs_vcm_ref 0 1
vclosed_in cm_hold closed_hold 0
rclosed_in closed_hold closed_in 100
rclosed_inb cm_hold closed_inb 100
vopen_in cm_hold open_hold 0
ropen_in open_hold open_in 100
ropen_inb cm_hold open_inb 100
vclosed_src closed_src 0 {vdd}
vopen_src open_src 0 {vdd}
vclosed_dump closed_dump 0 {first_tune}
vopen_dump open_dump 0 {first_tune}
vtune_rs rs_tune 0 {first_tune}

* TROUGH
iref_tr vdd tr_iref dc 20u
rref_tr vdd tr_iref 10meg
dphoto_tr tr_in tr_inb photodiode
cwire_tr_in tr_in 0 5f
cwire_tr_inb tr_inb 0 5f
xbias_tr vdd 0 tr_iref en tr_nbias tr_vcm tr_vcm_ref tr_cp_nbias tr_cp_pbias tr_pkeep bias_tree
xstage1_tr vdd 0 tr_in tr_inb tr_s1p tr_s1n tr_nbias en tr_pkeep gain_stage1
xcore_tr vdd 0 tr_in tr_inb tr_vcm tr_cm_sense tr_src_bias vdd 0 0 tr_tune tr_dump tr_cp_nbias tr_cp_pbias en tr_nbias receiver_core
xservo_tr vdd 0 tr_cm_sense tr_vcm_ref tr_src_bias tr_nbias en common_mode_servo
vtune_tr tr_tune 0 {vdd}
vdump_tr tr_dump 0 {vdd}

* CHARGE PUMP, OUT HIGH AND LOW
iref_cp vdd cp_iref dc 20u
rref_cp vdd cp_iref 10meg
xbias_cp vdd 0 cp_iref en cp_nbias cp_vcm cp_vcm_ref cp_cp_nbias cp_cp_pbias cp_pkeep bias_tree
xup vdd 0 up_in up_inb cp_vcm up_cm up_src 0 vdd vdd up_tune up_dump cp_cp_nbias cp_cp_pbias en cp_nbias receiver_core
xfollower_up vdd 0 up_tune up_dump up_dump cp_nbias en tune_follower
xdown vdd 0 down_in down_inb cp_vcm down_cm down_src 0 vdd 0 down_tune down_dump cp_cp_nbias cp_cp_pbias en cp_nbias receiver_core
xfollower_down vdd 0 down_tune down_dump down_dump cp_nbias en tune_follower
rup_in up_in cp_vcm 100
rup_inb up_inb cp_vcm 100
rdown_in down_in cp_vcm 100
rdown_inb down_inb cp_vcm 100
vup_src up_src 0 {vdd}
vdown_src down_src 0 {vdd}
vtune_up up_tune 0 dc {first_tune} ac 1
vtune_down down_tune 0 dc {first_tune}

.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* rest, knee and input impedance
op
let top = v(vdd)
set top_value = "$&top"
let rest_voltage = v(fe_in) - v(fe_inb)
print rest_voltage
alter iphoto_fe dc = 16u
op
let knee_voltage = v(fe_in) - v(fe_inb)
print knee_voltage
alter iphoto_fe dc = 0
ac lin 1 1e8 1e8
let admittance = 1 / (v(fe_in) - v(fe_inb))
let input_capacitance = imag(admittance) / (2 * pi * 1e8)
let input_resistance = 1 / real(admittance)
print input_capacitance input_resistance

* gain chain transfer about the rest point
dc iphoto_fe -2u 2u 20n
let vin = v(fe_in) - v(fe_inb)
let chain = v(fe_s2p) - v(fe_s2n)
let out = v(fe_out)
wrdata model_chain.dat vin chain out

* reset sink against tune
dc vtune_rs 0 $top_value 0.025
let tune_v = v(rs_tune)
let reset_current_ua = (i(vclosed_in) - i(vopen_in)) * 1e6
wrdata model_reset.dat tune_v reset_current_ua

* trough, tune at vdd and no light
op
let trough_voltage = v(tr_in) - v(tr_inb)
print trough_voltage

* charge pump against tune
dc vtune_up 0 $top_value 0.025
let tune_v = v(up_tune)
let up_current_ua = i(vtune_up) * 1e6
wrdata model_pump_up.dat tune_v up_current_ua
dc vtune_down 0 $top_value 0.025
let tune_v = v(down_tune)
let down_current_ua = -i(vtune_down) * 1e6
wrdata model_pump_down.dat tune_v down_current_ua

* tune capacitance, up source off its rail
ac lin 1 1e7 1e7
let tune_capacitance = imag(-i(vtune_up)) / (2 * pi * 1e7)
print tune_capacitance

* chain delay, input crossing to the reset edge on a 40 uA step
tran 1p 2.5n
let vin = v(fe_in) - v(fe_inb)
let reset_from_mid = v(fe_reset) - v(vdd) / 2
meas tran crossing_s when vin=0 rise=1
meas tran reset_s when reset_from_mid=0 rise=1
let chain_delay = reset_s - crossing_s
print chain_delay
.endc
.end
