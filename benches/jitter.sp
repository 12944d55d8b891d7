jitter: input-referred noise of the balanced front end over the input slope at the crossing
.param first_pulse=0.2n period=1n lock_tune=0.72

.include ../spice/clock_receiver.spice

vsupply vdd 0 {vdd}
venable en 0 {vdd}

* SLOPE AT THE CROSSING, WHOLE RECEIVER LOCKED
iref vdd iref dc 20u
rref_source vdd iref 10meg
dphoto in inb photodiode
.model photodiode d(is=1e-16 cjo=10f)
cwire_in in 0 5f
cwire_inb inb 0 5f
iphoto inb in pulse(0 40u {first_pulse} 30p 30p {0.4*period-30p} {period})
xreceiver vdd 0 in inb iref en out clock_receiver
cload out 0 20f
.ic v(xreceiver.tune)={lock_tune}

* NOISE OF THE FRONT END AT THE CROSSING
* The reset is held open and the output low, as they are when the input crosses zero on its way up.
* A DC-only loop (1 MH against 1 F) cancels the offset current so that the pairs sit balanced,
* and it is open at every frequency that .noise sweeps.
iref_fe vdd fe_iref dc 20u
rref_fe vdd fe_iref 10meg
dphoto_fe fe_in fe_inb photodiode
cwire_fe_in fe_in 0 5f
cwire_fe_inb fe_inb 0 5f
xw_fe_in fe_in 0 cparasitic c=6f
xw_fe_inb fe_inb 0 cparasitic c=6f
iphoto_fe fe_inb fe_in dc 0 ac 1
xbias_fe vdd 0 fe_iref en fe_nbias fe_vcm fe_vcm_ref fe_cp_nbias fe_cp_pbias bias_tree
xstage1_fe vdd 0 fe_in fe_inb fe_s1p fe_s1n fe_nbias gain_stage1
xstage2_fe vdd 0 fe_s1p fe_s1n fe_s2p fe_s2n fe_nbias gain_stage2
cload_fe_p fe_s2p 0 10f
cload_fe_n fe_s2n 0 10f
xcore_fe vdd 0 fe_in fe_inb fe_vcm fe_cm_sense fe_src_bias 0 vdd 0 fe_tune fe_dump fe_cp_nbias fe_cp_pbias en fe_nbias receiver_core
xfollower_fe vdd 0 fe_tune fe_dump fe_dump fe_nbias en tune_follower
vtune_fe fe_tune 0 {lock_tune}
ebalance_sense balance_error 0 fe_in fe_inb 1
lbalance balance_error balance_hold 1meg
cbalance balance_hold 0 1
gbalance fe_in fe_inb balance_hold 0 1m

.option method=gear reltol=1e-4
.tran 2p 40n

.control
run
let vin = v(in) - v(inb)
meas tran below_s when vin=-0.05 rise=1 td=30n
meas tran above_s when vin=0.05 rise=1 td=30n
let slope_v_per_s = 0.1 / (above_s - below_s)
let slope_v_per_ns = slope_v_per_s * 1e-9
print slope_v_per_ns

op
let offset_mv = (v(fe_in) - v(fe_inb)) * 1e3
print offset_mv

ac dec 40 1e6 1e10
let gain = mag((v(fe_s2p) - v(fe_s2n)) / (v(fe_in) - v(fe_inb)))
noise v(fe_s2p, fe_s2n) iphoto_fe dec 40 1e6 1e10
setplot noise1
let density = onoise_spectrum / ac1.gain
let power = integ(density * density)
let points = length(power)
let noise_uv = sqrt(power[points - 1]) * 1e6
let jitter_ps = noise_uv * 1e-6 / tran1.slope_v_per_s * 1e12
print noise_uv
echo "jitter_ps below is an estimate: input-referred .noise over the transient slope, no periodic noise"
print jitter_ps
.endc
.end
