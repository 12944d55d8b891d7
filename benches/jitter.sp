jitter: front-end noise with the reset open and reset-pair noise with it closed, referred to the input crossing
.param first_pulse=0.2n period=1n lock_tune=0.72 peak_current=40u
.csparam peak_current={peak_current}

.include ../spice/clock_receiver.spice
.include lock_point.spice

vsupply vdd 0 {vdd}
venable en 0 {vdd}

* SLOPE AT THE CROSSING, WHOLE RECEIVER LOCKED
iref vdd iref dc 20u
rref_source vdd iref 10meg
dphoto in inb photodiode
.model photodiode d(is=1e-16 cjo=10f)
cwire_in in 0 5f
cwire_inb inb 0 5f
iphoto inb in pulse(0 {peak_current} {first_pulse} 30p 30p {0.4*period-30p} {period})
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
xbias_fe vdd 0 fe_iref en fe_nbias fe_vcm fe_vcm_ref fe_cp_nbias fe_cp_pbias fe_pkeep bias_tree
xstage1_fe vdd 0 fe_in fe_inb fe_s1p fe_s1n fe_nbias en fe_pkeep gain_stage1
xstage2_fe vdd 0 fe_s1p fe_s1n fe_s2p fe_s2n fe_nbias en gain_stage2
cload_fe_p fe_s2p 0 10f
cload_fe_n fe_s2n 0 10f
xcore_fe vdd 0 fe_in fe_inb fe_vcm fe_cm_sense fe_src_bias 0 vdd 0 fe_tune fe_dump fe_cp_nbias fe_cp_pbias en fe_nbias receiver_core
xfollower_fe vdd 0 fe_tune fe_dump fe_dump fe_nbias en tune_follower
vtune_fe fe_tune 0 {lock_tune}
ebalance_sense balance_error 0 fe_in fe_inb 1
lbalance balance_error balance_hold 1meg
cbalance balance_hold 0 1
gbalance fe_in fe_inb balance_hold 0 1m

* NOISE OF THE RESET PAIR AT LOCK
* Noise current on the input between its downward crossing and the reset opening one loop delay later
* stays as charge until the next upward crossing, which it moves by that charge over the peak
* photocurrent. Earlier noise only moves the downward crossing, which the reset follows. The current
* noise, referred to the photocurrent, is weighted by the window of one loop delay, |sin(pi f t) / (pi f)|^2.
xpoint vdd 0 point_cm point_cm point_dump point_dump lock_point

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
let reset_from_mid = v(xreceiver.reset) - v(vdd) / 2
meas tran falling_s when vin=0 fall=1 td=30n
meas tran opening_s when reset_from_mid=0 fall=1 td=$&falling_s
let loop_delay_ps = (opening_s - falling_s) * 1e12
print loop_delay_ps

op
let offset_mv = (v(fe_in) - v(fe_inb)) * 1e3
let lock_offset_mv = (v(xpoint.in) - v(xpoint.inb)) * 1e3
let lock_tune_v = v(xpoint.tune)
print offset_mv lock_offset_mv lock_tune_v

ac dec 40 1e6 1e10
let gain = mag((v(fe_s2p) - v(fe_s2n)) / (v(fe_in) - v(fe_inb)))
noise v(fe_s2p, fe_s2n) iphoto_fe dec 40 1e6 1e10
setplot noise1
let density = onoise_spectrum / ac1.gain
set wr_singlescale
set wr_vecnames
wrdata noise_density.dat density
let power = integ(density * density)
let points = length(power)
let noise_uv = sqrt(power[points - 1]) * 1e6
let jitter_open_ps = noise_uv * 1e-6 / tran1.slope_v_per_s * 1e12
print noise_uv jitter_open_ps

* The lock-point photocurrent has no AC value of its own, because cm_servo runs its loop gain on the
* same subcircuit, and .noise fails to converge on an input source without one.
alter @i.xpoint.iphoto[acmag] = 1
noise v(xpoint.in, xpoint.inb) i.xpoint.iphoto dec 100 1e6 1e10
setplot noise3
let hold_s = tran1.loop_delay_ps * 1e-12
let window = (sin(pi * frequency * hold_s) / (pi * frequency))^2
let charge_power = integ(inoise_spectrum * inoise_spectrum * window)
let charge_points = length(charge_power)
let charge_c = sqrt(charge_power[charge_points - 1])
let jitter_reset_ps = charge_c / peak_current * 1e12
print jitter_reset_ps

let jitter_ps = sqrt(noise1.jitter_open_ps^2 + jitter_reset_ps^2)
* Tune reaches a bound before the offset does, so an offset of 3 mV or more means the lock point was
* not balanced, for instance after a transient operating point.
if abs(op1.lock_offset_mv) < 3
  echo "jitter_ps below is an estimate from .noise, the open and the reset part in quadrature, no periodic noise"
  print jitter_ps
else
  echo "lock point off balance, no jitter_ps"
end
.endc
.end
