jitter: front end through the output buffer, photocurrent shot noise, reset pair and tune at lock, referred to the input crossing
.param tune_loop_hz=30e6 first_pulse=0.2n period=1n edge=30p lock_tune=0.72 peak_current=40u
.csparam first_pulse={first_pulse}
.csparam period={period}
.csparam edge={edge}
.csparam peak_current={peak_current}
.csparam tune_loop_hz={tune_loop_hz}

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
iphoto inb in pulse(0 {peak_current} {first_pulse} {edge} {edge} {0.4*period-edge} {period})
xreceiver vdd 0 in inb iref en out clock_receiver
cload out 0 20f
.ic v(xreceiver.tune)={lock_tune}

* FRONT END AT THE UPWARD CROSSING
* The reset is held open and the core's output low, as they are when the input crosses zero on its way up.
* A DC-only loop (1 MH against 1 F) cancels the offset current so that the buffer pair sits balanced
* (single at mirror), and it is open at every frequency that .noise sweeps. The common-mode servo
* sets src_bias with its wire loads as in the assembly, so its noise reaches inb through the reset source.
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
xbuffer_fe vdd 0 fe_s2p fe_s2n fe_nbias en fe_out fe_reset fe_reset_b output_buffer
xcore_fe vdd 0 fe_in fe_inb fe_vcm fe_cm_sense fe_src_bias 0 vdd 0 fe_tune fe_dump fe_cp_nbias fe_cp_pbias en fe_nbias receiver_core
xfollower_fe vdd 0 fe_tune fe_dump fe_dump fe_nbias en tune_follower
xservo_fe vdd 0 fe_cm_sense fe_vcm_ref fe_src_bias fe_nbias en common_mode_servo
xw_fe_s1p fe_s1p 0 cparasitic c=3f
xw_fe_s1n fe_s1n 0 cparasitic c=3f
xw_fe_s2p fe_s2p 0 cparasitic c=3f
xw_fe_s2n fe_s2n 0 cparasitic c=3f
xw_fe_out fe_out 0 cparasitic c=5f
xw_fe_reset fe_reset 0 cparasitic c=5f
xw_fe_reset_b fe_reset_b 0 cparasitic c=5f
xw_fe_cm_sense fe_cm_sense 0 cparasitic c=3f
xw_fe_src_bias fe_src_bias 0 cparasitic c=4f
cload_fe fe_out 0 20f
vtune_fe fe_tune 0 {lock_tune}
ebalance_sense balance_error 0 xbuffer_fe.single xbuffer_fe.mirror 1
lbalance balance_error balance_hold 1meg
cbalance balance_hold 0 1
gbalance fe_in fe_inb balance_hold 0 1m

* SHOT NOISE OF THE PHOTOCURRENT
* A diode carrying the peak photocurrent makes 2 q I at any temperature. Its noise current returns
* through 1 uF, and fshot copies it onto the front-end input beside the photocurrent.
ishot_bias 0 shot_anode dc {peak_current}
dshot shot_anode 0 shot_generator
.model shot_generator d(is=1e-16)
cshot_return shot_anode shot_return 1u
vshot_sense shot_return 0 dc 0
fshot fe_inb fe_in vshot_sense 1

* RESET PAIR AND TUNE AT LOCK
xpoint vdd 0 point_cm point_cm point_dump point_dump point_in point_inb point_nbias point_pkeep lock_point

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
meas tran rising_s when vin=0 rise=1 td=30n
let light_s = first_pulse + floor((rising_s - first_pulse) / period) * period + edge / 2
let light_ps = (rising_s - light_s) * 1e12
print loop_delay_ps light_ps

op
let offset_mv = (v(fe_in) - v(fe_inb)) * 1e3
let lock_offset_mv = (v(point_in) - v(point_inb)) * 1e3
let lock_tune_v = v(xpoint.tune)
let supply_v = v(vdd)
set supply = "$&supply_v"
print offset_mv lock_offset_mv lock_tune_v

* OPEN PART
* Noise of the balanced front end at the buffer pair's output (single), which the inverters read
* against their own threshold, referred to the input by the gain to that node at each frequency and
* divided by the input slope. It counts the stages, the buffer pair, the bias, the servo, the reset
* source and the input resistors as a stationary voltage on the input, and leaves out the inverters
* after single. The referred density rises where the gain rolls off above a few gigahertz, so this
* part reads high.
ac dec 40 1e6 1e10
let gain = mag(v(xbuffer_fe.single) / (v(fe_in) - v(fe_inb)))
alter fshot gain=0
noise v(xbuffer_fe.single) iphoto_fe dec 40 1e6 1e10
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

* SHOT PART
* Shot noise of the light from its edge (mid-ramp) to the upward crossing stays on the input as charge
* and moves that crossing by the charge over the peak photocurrent. Later shot noise only moves the
* downward crossing, which the reset follows. The density is read on the input with and without fshot
* and weighted by the window of light_ps.
noise v(fe_in, fe_inb) iphoto_fe dec 40 1e6 1e10
alter fshot gain=1
noise v(fe_in, fe_inb) iphoto_fe dec 40 1e6 1e10
setplot noise5
let shot_density = sqrt(inoise_spectrum^2 - noise3.inoise_spectrum^2)
let shot_density_ratio = mean(shot_density) / sqrt(2 * 1.602177e-19 * peak_current)
let window_s = tran1.light_ps * 1e-12
let shot_window = (sin(pi * frequency * window_s) / (pi * frequency))^2
let shot_power = integ(shot_density^2 * shot_window)
let shot_points = length(shot_power)
let jitter_shot_ps = sqrt(shot_power[shot_points - 1]) / peak_current * 1e12
print shot_density_ratio jitter_shot_ps

* RESET AND TUNE PARTS
* Noise current on the input between its downward crossing and the reset opening one loop delay later
* stays as charge until the next upward crossing, which it moves by that charge over the peak
* photocurrent. Earlier noise only moves the downward crossing, which the reset follows. The current
* noise, referred to the photocurrent, is weighted by the window of one loop delay, |sin(pi f t) / (pi f)|^2.
* The reset part holds tune through the 1 pH of ltune and counts the reset pair, the bias, the servo
* and the input resistors. The tune part is what a free tune adds (ltune at 1 MH), mostly the charge
* pump. In operation out sits at a rail for half of each period, with one pump source wholly on tune
* and the pump's switches fully on or off, so the free-tune noise is run with out held high and held
* low and their powers are averaged. Out at mid-rail would leave the pump's inverter at its threshold,
* a state that out only passes on its edges, and at slow_cold that inverter's own noise would then be
* most of this part. The edges, about 30 ps each, are left out. The autotune
* loop holds tune below its crossover, estimated by hand near 40 MHz on 0.3 pF and so near 60 MHz on the
* 0.2 pF tune capacitor. The tune noise is weighted by a first-order loop at half that
* crossover, (f/ft)^2 / (1 + (f/ft)^2). A tune kick at slow_cold decays with 1.7 ns on 0.2 pF (about
* 94 MHz), so half the hand estimate sits below half the measured crossover and this part reads high.
* The lock-point photocurrent has no AC value of its own, because cm_servo runs its loop gain on the
* same subcircuit, and .noise fails to converge on an input source without one.
alter @i.xpoint.iphoto[acmag] = 1
noise v(point_in, point_inb) i.xpoint.iphoto dec 100 1e6 1e10
alter @l.xpoint.ltune[inductance] = 1e6
alter @v.xpoint.vout[dc] = $supply
noise v(point_in, point_inb) i.xpoint.iphoto dec 100 1e6 1e10
alter @v.xpoint.vout[dc] = 0
noise v(point_in, point_inb) i.xpoint.iphoto dec 100 1e6 1e10
setplot noise11
let hold_s = tran1.loop_delay_ps * 1e-12
let window = (sin(pi * frequency * hold_s) / (pi * frequency))^2
let reset_power = integ(noise7.inoise_spectrum^2 * window)
let reset_points = length(reset_power)
let reset_c = sqrt(reset_power[reset_points - 1])
let tune_density_power = (noise9.inoise_spectrum^2 + inoise_spectrum^2) / 2 - noise7.inoise_spectrum^2
let tune_density_power = (tune_density_power + abs(tune_density_power)) / 2
let tune_loop = (frequency / tune_loop_hz)^2 / (1 + (frequency / tune_loop_hz)^2)
let tune_power = integ(tune_density_power * window * tune_loop)
let tune_c = sqrt(tune_power[reset_points - 1])
let jitter_reset_ps = reset_c / peak_current * 1e12
let jitter_tune_ps = tune_c / peak_current * 1e12
print jitter_reset_ps jitter_tune_ps

let jitter_ps = sqrt(noise1.jitter_open_ps^2 + noise5.jitter_shot_ps^2 + jitter_reset_ps^2 + jitter_tune_ps^2)
* Tune reaches a bound before the offset does, so an offset of 3 mV or more means the lock point was
* not balanced, for instance after a transient operating point.
if abs(op1.lock_offset_mv) < 3
  echo "jitter_ps below is an estimate from .noise, the open, shot, reset and tune parts in quadrature, no periodic noise"
  print jitter_ps
else
  echo "lock point off balance, no jitter_ps"
end
.endc
.end
