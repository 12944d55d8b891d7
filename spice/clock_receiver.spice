* Clock receiver assembly
.subckt clock_receiver vdd vss in inb iref en out

* BIAS
xbias vdd vss iref en nbias vcm vcm_ref cp_nbias cp_pbias pkeep bias_tree

* SIGNAL PATH
xstage1 vdd vss in inb stage1_p stage1_n nbias en pkeep gain_stage1
xstage2 vdd vss stage1_p stage1_n stage2_p stage2_n nbias en gain_stage2
xbuffer vdd vss stage2_p stage2_n nbias en out reset reset_b output_buffer

* INTEGRATE, RESET AND AUTO-TUNE CORE
xcore vdd vss in inb vcm cm_sense src_bias reset reset_b out tune dump cp_nbias cp_pbias en nbias receiver_core

* FEEDBACK AMPLIFIERS
xservo vdd vss cm_sense vcm_ref src_bias nbias en common_mode_servo
xfollower vdd vss tune dump dump nbias en tune_follower

* ESTIMATED WIRE LOADS
* Routes between blocks, about 0.1 fF/um on the lower metals. A block once drawn drops those it extracts itself.
* The input route from the core to the first stage lies outside the drawn core, so it keeps equal loads.
xw_in in vss cparasitic c=6f
xw_inb inb vss cparasitic c=6f
xw_stage1_p stage1_p vss cparasitic c=3f
xw_stage1_n stage1_n vss cparasitic c=3f
xw_stage2_p stage2_p vss cparasitic c=3f
xw_stage2_n stage2_n vss cparasitic c=3f
xw_out out vss cparasitic c=5f
xw_reset reset vss cparasitic c=5f
xw_reset_b reset_b vss cparasitic c=5f
xw_tune tune vss cparasitic c=4f
xw_dump dump vss cparasitic c=4f
xw_cm_sense cm_sense vss cparasitic c=3f
xw_src_bias src_bias vss cparasitic c=4f
xw_vcm vcm vss cparasitic c=6f
xw_vcm_ref vcm_ref vss cparasitic c=6f
xw_nbias nbias vss cparasitic c=10f
xw_cp_nbias cp_nbias vss cparasitic c=4f
xw_cp_pbias cp_pbias vss cparasitic c=4f
xw_pkeep pkeep vss cparasitic c=4f
.ends clock_receiver
