* Receiver core, bias tree and both amplifiers held at a point that stands for lock
* With steering at 0 the reset is held closed, the sink on in, with the 32 uA photocurrent. With steering
* at 1 both steering switches are on, the sink split between in and inb, with half that photocurrent: the
* average of a locked cycle. The output is held at mid-rail, so both charge-pump sources half feed the dump.
* The ports in, inb, nbias and pkeep let a bench hang the gain stages on the input as the assembly does.
* A DC-only loop (1 MH against 1 F, open above a millihertz) moves tune until the reset current
* balances the photocurrent, so the input sits balanced at every corner. Tune is kept
* between 0.4 and 1.1 V so that the operating point cannot settle on a dead state.
* A tune_hold above zero replaces that loop by a fixed tune, for the tunes that acquisition passes,
* and pump_sense sets the pump's sense input as a share of vdd (high steers the down source to dump).
* The loop sets tune through ltune, a short as drawn. The jitter bench raises it to 1 MH for its last
* two .noise runs, with vout moved to each rail, so that the charge pump's noise reaches the reset
* current. It does so only after its transient, which stops with a timestep too small while 1 MH sits
* on tune.
.subckt lock_point vdd vss cm_core cm_servo dump feedback in inb nbias pkeep params: tune_hold=0 pump_sense=0.5 steering=0
iref vdd iref dc 20u
rref_source vdd iref 10meg
venable en vss {vdd}
vreset reset vss {vdd}
vreset_b reset_b vss {steering*vdd}
vout out vss {pump_sense*vdd}
xbias vdd vss iref en nbias vcm vcm_ref cp_nbias cp_pbias pkeep bias_tree
xcore vdd vss in inb vcm cm_core src_bias reset reset_b out tune dump cp_nbias cp_pbias en nbias receiver_core
xservo vdd vss cm_servo vcm_ref src_bias nbias en common_mode_servo
xfollower vdd vss tune dump feedback nbias en tune_follower

dphoto in inb photodiode
.model photodiode d(is=1e-16 cjo=10f)
cwire_in in vss 5f
cwire_inb inb vss 5f
xw_in in vss cparasitic c=6f
xw_inb inb vss cparasitic c=6f
xw_src_bias src_bias vss cparasitic c=4f
iphoto inb in dc {32u*(1 - steering/2)}

ebalance balance_error vss in inb 100
lbalance balance_error balance_hold 1meg
cbalance balance_hold vss 1
btune tune_set vss v = tune_hold > 0 ? tune_hold : max(0.4, min(1.1, 0.7 + v(balance_hold)))
ltune tune_set tune 1p
.ends lock_point
