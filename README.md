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
| bias_tree | xschem/bias_tree.sch | NMOS reference diode on iref, switched tail and pump biases, vcm and vcm_ref replicas of the first pair that stay alive while disabled |
| gain_stage1, gain_stage2 | xschem/gain_stage1.sch, xschem/gain_stage2.sch | NMOS pair, rppd loads, tail on nbias |
| output_buffer | xschem/output_buffer.sch | NMOS pair with PMOS mirror, NOR output gated by en, own two-inverter reset driver |
| receiver_core | xschem/receiver_core.sch | input_bias, reset_pair and autotune |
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

## Results

Figures from `signoff run signoff/clock_receiver.toml` (the configuration's benches receiver, jitter, cm_servo and dump_follower), every block simulated from its schematic netlist with estimated wire loads. No layout is drawn yet, so no figure comes from an extracted netlist. Corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, wcs passives) and fast_hot (ff, 1.32 V, 85 C, bcs passives).

| row | limit | typical | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| lock_typical_slips (tune from ground) | 0 cycles | 0 | | | met |
| lock_typical_drift (tune from ground) | 0.1 UI | 0.002 | | | met |
| lock_slips, from ground / from vdd | 0 cycles | 0 / 0 | 0 / 0 | 0 / 0 | met |
| lock_drift, from ground / from vdd | 0.1 UI | 0.002 / 0.007 | 0.023 / 0.030 | 0.003 / 0.018 | met |
| lock_time, from ground / from vdd | 30 ns | 22.6 / 15.7 | 26.7 / 28.8 | 20.5 / 14.6 | met |
| tune_overshoot, from ground / from vdd | 20 % | 2.7 / 2.6 | 2.9 / 4.6 | 2.1 / 3.8 | met |
| duty_cycle, 10 mismatch samples | 47 to 53 % | 47.9 to 50.3 | 49.7 to 51.8 | 48.2 to 49.9 | met |
| jitter (estimate from .noise) | 3 ps | 0.53 | 0.49 | 0.63 | met |
| power | 1500 uW | 1392 | | | met |
| cm_servo_stability | 60 deg | 71.7 | 82.4 | 76.8 | met |
| dump_follower_stability | 60 deg | 69.3 | 70.8 | 67.4 | met |
| model_duty | 1 pp | | | | not built |
| lock_detector_failures, lock_detector_unknowns | 0 | | | | not built |
| flow_route_violations, flow_setup_slack, flow_hold_slack | 0, 0 ns, 0 ns | | | | not built |
| lock_20ua (stretch), slips | 0 cycles | 0 | 0 | 0 | met |
| lock_1g25 (stretch), slips | 0 cycles | 0 | 2 | 0 | missed at slow_cold |
| input_common_mode (project row), from ground / from vdd | 10 mV | -16 / +20 | -56 / -4 | -3 / +9 | missed |

The receiver bench also prints the loop delay from the input crossing to the reset edge: 210 ps at typical, 271 ps at slow_cold and 167 ps at fast_hot (tune from ground), against the plan's 170 ps and 240 ps.

The jitter row is an estimate: ngspice has no periodic noise analysis, so the bench integrates the input-referred noise of the balanced front end from .noise (1 MHz to 10 GHz) and divides it by the input slope at the crossing taken from a transient (1.82 V/ns at typical). The planted fault (reset and reset_b swapped at the reset pair) is caught by lock_typical_drift.

## Use

Two commands do all the work on a machine of this project's kind:

- `make sim` builds the netlists from the schematics and runs the receiver bench at the typical corner, printing its figures.
- `make check` builds the netlists, runs the unit tests of the measurement code and runs `signoff run` on every configuration in signoff/.

`.ci/run` installs what these need (make, patch, rsync, numpy and pytest) and runs `make check`.

The project needs the sign-off command `signoff`, installed on the machine with ngspice 45, xschem and the ihp-sg13g2 kit under PDK_ROOT. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every row not met yet with its reason and every part not built yet.

The limits in signoff/clock_receiver.limits.toml are an exact copy of the locked file, refreshed by hand with `make lock`.
