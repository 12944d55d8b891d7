# alkclockreceiver

A forwarded-clock receiver for an optical link on IHP SG13G2 (sg13_lv devices, 1.2 V). It regenerates a rail-to-rail 1.0 GHz clock from a differential photocurrent of 40 uA peak by injection-locked integrate-and-reset reception. The photocurrent integrates on the photodiode and input capacitance, and two resistively loaded gain stages and a differential-to-CMOS buffer detect the zero crossing of the input. The buffered output switches a reset pair that pulls the input back below zero once a cycle, and a charge pump on the output tunes the reset current until the output sits at 50 % duty.

```
                      +-------------- receiver_core --------------+
 in  -+-[photodiode]->| input_bias: rhigh to vcm, cm sense, offset |-- cm_sense --> common_mode_servo
 inb -+               | reset_pair: sink on in, source on inb      |<- src_bias ---+
                      |      ^ tune                                |
                      | autotune: charge pump on cap_cmim          |<- dump ------ tune_follower
                      +--------------------------------------------+-- tune ---->
                         | in, inb            ^ reset, reset_b   ^ out
                         v                    |                  |
                   gain_stage1 --> gain_stage2 --> output_buffer -+--> out (20 fF)
                         ^             ^              ^
 iref, en ----------> bias_tree: nbias, vcm, vcm_ref, charge-pump biases
```

## Blocks

| block | file | contents |
|---|---|---|
| bias_tree | xschem/bias_tree.sch | NMOS reference diode on iref, tail and pump biases that stay alive while disabled, vcm and vcm_ref from keeper legs and from enabled legs that stack a first-pair replica on a first-tail replica |
| gain_stage1, gain_stage2 | xschem/gain_stage1.sch, xschem/gain_stage2.sch | NMOS pair, rppd loads, tail on nbias switched in series by en |
| output_buffer | xschem/output_buffer.sch | NMOS pair with PMOS mirror whose supply en switches, NOR output gated by en, own two-inverter reset driver |
| receiver_core | xschem/receiver_core.sch, layout/receiver_core.py | input_bias, reset_pair and autotune, drawn and extracted |
| common_mode_servo | xschem/common_mode_servo.sch | two-stage amplifier that trims src_bias with a bounded current |
| tune_follower | xschem/tune_follower.sch | unity-gain follower that holds the charge-pump dump at tune |
| clock_receiver | spice/clock_receiver.spice | SPICE assembly with estimated wire loads between blocks |

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.2 V, 1.08 to 1.32 V |
| in, inb | input | photodiode anode and cathode, photocurrent flows from inb to in |
| iref | input | 20 uA reference current fed from vdd |
| en | input | enable, active high |
| out | output | received clock, 20 fF load |

