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
| bias_tree | xschem/bias_tree.sch | NMOS reference diode on iref, tail and pump biases that stay alive while disabled, vcm and vcm_ref from dividers at 0.55 vdd, the level-shift bias pkeep |
| gain_stage1, gain_stage2 | xschem/gain_stage1.sch, xschem/gain_stage2.sch | NMOS pair, rppd loads, tail on nbias switched in series by en; the first stage's gates sit about 0.27 V above in and inb through a bypassed resistive level shift |
| output_buffer | xschem/output_buffer.sch | NMOS pair with PMOS mirror whose supply en switches, NOR output gated by en, own two-inverter reset driver |
| receiver_core | xschem/receiver_core.sch, layout/receiver_core.py | input_bias, reset_pair and autotune, drawn and extracted |
| common_mode_servo | xschem/common_mode_servo.sch | two-stage amplifier that trims src_bias with a bounded current, its input pair working at the 0.55 vdd input common mode |
| tune_follower | xschem/tune_follower.sch | unity-gain follower that holds the charge-pump dump at tune over the whole tune span, an NMOS and a PMOS input pair on one tail steered between them, dump parked on tune while disabled |
| clock_receiver | spice/clock_receiver.spice | SPICE assembly with estimated wire loads between blocks |
| clock_receiver_model | model/*.sv | real-number SystemVerilog model, parameters fitted to block benches at each corner |
| lock_detector | rtl/lock_detector.sv, flow/lock_detector/ | divide-by-four lock detector in sg13g2_stdcell, through the OpenROAD flow |

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.2 V, 1.08 to 1.32 V |
| in, inb | input | photodiode anode and cathode, photocurrent flows from inb to in |
| iref | input | 20 uA reference current fed from vdd |
| en | input | enable, active high |
| out | output | received clock, 20 fF load |


Every current comes from iref: the tails, the pump, the level shift and both amplifiers mirror the reference diode, so no block is self-biased and no start-up row applies. While en is low, nbias, cp_nbias, pkeep, vcm and vcm_ref stay alive on about 4 uA, every tail and the pump's sources are switched off in series, the buffer's mirror loses its supply, and out and reset are held low.

The reset sink is steered between in (reset closed) and inb (reset open), and the PMOS source into inb is always on, a 1:1 mirror of a replica of the sink. The total current that the reset pair puts into the inputs therefore does not depend on the duty, and the common-mode servo trims only the mismatch of source and sink. The input common mode is 0.55 vdd, which leaves room for the source above inb and the sink below in at 1.08 V. The first pair's gates sit about 0.27 V higher, so the first tail keeps its headroom: a 0.5 uA source on each gate drives a 540 kOhm rhigh to its input, bypassed by 100 fF, and an equal sink takes the current back out of the input.

## Results

Figures from `signoff run signoff/clock_receiver.toml` (benches receiver, jitter, disabled, cm_servo, dump_follower, model, lock_detector and lock_detector_flow) at commit 0e71366, and `signoff run signoff/receiver_core.toml` (bench core_reset) at commit 9bc930d, whose core is the same. In both, receiver_core is simulated from its extracted layout (capacitance only). The other blocks are simulated from their schematic netlists with estimated wire loads on every route between blocks. Corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, wcs passives) and fast_hot (ff, 1.32 V, 85 C, bcs passives). Where two figures are given, the tune node was started from ground and from vdd. Samples are the ten fixed-seed mismatch samples of each corner. doc/datasheet.md gathers the same figures by parameter, with its plots.

| row | limit | typical | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| lock_typical_slips, lock_typical_drift | 0 cycles, 0.1 UI | 0, 0.0016 | | | met |
| lock_slips | 0 cycles | 0 / 0 | 0 / 0 | 0 / 0 | met |
| lock_drift | 0.1 UI | 0.0016 / 0.0023 | 0.0033 / 0.0044 | 0.0013 / 0.0008 | met |
| lock_time | 30 ns | 16.7 / 11.7 | 17.8 / 9.9 | 16.6 / 13.7 | met |
| tune_overshoot | 20 % | 7.1 / 5.4 | 12.2 / 11.9 | 3.7 / 3.2 | met |
| duty_cycle, samples | 47 to 53 % | 49.10 to 52.04 | 49.59 to 52.53 | 47.72 to 50.35 | met, 1.5-point margin missed at every corner |
| jitter (estimate, open, shot, reset and tune parts) | 3 ps | 2.41 (2.21, 0.74, 0.56, 0.29) | 2.22 (1.98, 0.80, 0.57, 0.27) | 2.58 (2.38, 0.74, 0.61, 0.28) | met |
| power | 1500 uW | 1391 / 1390 | | | met, 10 % margin missed by 41 uW |
| cm_servo_stability, least of the reset-closed and averaged lock states, gain stages on the input | 60 deg | 69.5 | 70.0 | 73.4 | met |
| dump_follower_stability, lock point | 60 deg | 92.0 | 97.7 | 86.5 | met |
| model_duty, model against transistors, worst rail | 1 pp | 0.35 | 0.53 | 0.88 | met |
| lock_detector_failures, lock_detector_unknowns | 0, 0 | 0, 0 | | | met |
| flow_route_violations, flow_setup_slack, flow_hold_slack | 0, 0 ns, 0 ns | 0, 0.065, 0.119 | | | met |
| lock_20ua (stretch), slips | 0 cycles | 0 | 24 | 0 | missed at slow_cold |
| lock_1g25 (stretch), slips | 0 cycles | 0 | 0 | 0 | missed at slow_cold: met with the light starting at enable in the nominal run, but 3 of 10 samples slip; at slow_cold from ground it slips when the light runs while the receiver is disabled |

Rows of the project's own configuration:

| row | limit | typical | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| lock_time_samples | 30 ns | 15.7 to 17.7 / 10.7 to 12.8 | 16.8 to 18.9 / 7.8 to 10.9 | 16.6 to 17.6 / 13.7 to 14.7 | met, 20 % margin kept |
| lock_slips_samples | 0 cycles | 0 / 0 | 0 / 0 | 0 / 0 | met |
| input_common_mode | 10 mV | -0.6 / -0.4 | +0.1 / -0.3 | -1.5 / -0.3 | met (nominal runs) |
| tail1_headroom, samples | 0.16 V | 0.32 / 0.33 | 0.21 / 0.23 | 0.41 / 0.41 | met |
| source_headroom, samples | 0.25 V | 0.41 / 0.41 | 0.40 / 0.39 | 0.44 / 0.44 | met |
| duty_settle, samples | cycle 40 | 31 / 30 | 34 / 26 | 33 / 30 | met |
| dump_follow, samples | 100 mV | 67 / 68 | 80 / 83 | 85 / 60 | met |
| bias_start, en to the first tail at 90 % | 2 ns | 0.17 / 0.17 | 0.19 / 0.19 | 0.14 / 0.13 | met |
| dump_follower_acquisition, tune held at 0.15, 0.30, 0.45 and 0.80 V, sense input high and low | 60 deg | 70.7 | 75.5 | 64.8 | met |
| duty_from_vdd | 47 to 53 % | 50.1 | 50.6 | 48.6 | met |
| model_own_duty, the model's duty from ground | 47 to 53 % | 50.5 | 51.2 | 49.4 | met |
| disabled_supply | 25 uA | 23.4 | 22.6 | 24.8 | met |
| disabled_out, disabled_reset | 0.12 V | 0.000, 0.000 | 0.000, 0.000 | 0.000, 0.000 | met |
| reset_current_tune_low (core alone) | 10 uA | 0.001 | 0.000 | 0.036 | met |
| reset_current_tune_high (core alone) | 60 uA | 92.0 | 60.8 | 119.4 | met |

Every binding row of the specification is met at every corner, and so is every project row, with the samples from both rails where the row asks for them. The duty settles by cycle 34 in every sample. It used to follow a common-mode lobe of about 0.12 V after lock, and two causes were found. The servo started from enable with about 12 mV of offset on its integrator, because out1 and mirror1 fall about 0.4 V together from vdd and mirror1 carried more gate load, so the servo set the source too high while tune and the sink were still near zero. out1 now carries one gate load like M3, which halved that offset to about 5 mV when it was added (two such loads removed it but settled no earlier in the runs made). The auto-tune loop then closed its last 20 mV at fast_hot from vdd with about 5 ns per e-fold, and the tune capacitor is now 0.2 pF. The replica still leaves saturation with tune near vdd, because the steering switches hold the sink's drain higher than src_bias lets the replica's drain go, and its lobe is still there: in the worst sample at typical from vdd (sample 9) the common mode peaks 187 mV above vcm_ref at 12.7 ns, the pump's ripple included, and the duty is back within 1 point by cycle 30 (doc/design_notes.md, F4 and F8).

The input common mode of the table is taken on the nominal runs, as the row asks. With mismatch the servo's offset, the two dividers and the source against its replica move it by up to 9 mV (samples, both rails). The receiver bench also prints figures that no row holds. The loop delay from the input crossing to the reset edge is 282 ps at typical, 386 ps at slow_cold and 197 ps at fast_hot, against the plan's 170 and 240 ps. The largest difference between dump and tune over cycles 41 to 80 is 36 to 43 mV in the nominal runs and at most 66 mV in the samples, mostly the pump's ripple on the hold. The core's input capacitance is 6.97 to 7.80 fF on in and 12.65 to 15.25 fF on inb over the corners (core_reset bench), the difference being mostly the always-on source's drain on inb.

Both loop benches (cm_servo and dump_follower) break their loop by Tian's double injection, a voltage run and a current run combined, which counts the loading of the break. The servo's margin is taken with the gain stages and buffer on in and inb as the assembly loads them, input balanced, at two lock states: the reset closed with 32 uA, and the averaged lock with both steering switches on and 16 uA (project rows cm_servo_reset_closed and cm_servo_averaged). No row covers the enabled receiver without light, with the reset open and tune near ground. The dump follower's margin is taken at the lock point and with tune held at 0.15, 0.30, 0.45 and 0.80 V with the pump's sense input high and low, where the PMOS pair, or both pairs, carry the signal during acquisition.

The jitter row is an estimate. ngspice has no periodic noise analysis, so the jitter bench adds four parts in quadrature. The open part integrates the noise of the balanced front end, the common-mode servo on src_bias included, at the output buffer's pair from .noise (1 MHz to 10 GHz), refers it to the input by the gain to that node and divides it by the input slope at the crossing, taken from a transient (1.15 V/ns at typical). The shot part is the photocurrent's shot noise (2qI on the input) over the window from the light's edge to the upward crossing, as charge over the 40 uA peak. The reset part takes the noise current that the reset pair and the bias put on the input at the lock point with the reset closed, weighted over one loop delay. The tune part is what a free tune adds, mostly the charge pump's noise, weighted by the auto-tune loop as a first-order high-pass at 30 MHz, half its crossover estimated by hand for the 0.2 pF tune capacitor. It is run with the output held at vdd and at ground, and the two powers are averaged, because the output sits at a rail for half of each period. The output's edges are left out. With the ten mismatch samples, run outside CI, the estimate reads 2.35 to 2.44 ps at typical, 2.14 to 2.26 ps at slow_cold, 2.52 to 2.62 ps at fast_hot and 2.70 to 2.79 ps at the crossing ss, 1.32 V, 0 C with wcs passives (signoff sim of crossings/clock_receiver_crossings.toml, jitter bench, --samples 10, on the circuit of 0e71366).

### Model

model/ holds the real-number SystemVerilog model, one module a file (input_node, front_end, reset_pair, charge_pump, tune_table, the top clock_receiver_model, and photocurrent_source for benches). It integrates the photocurrent on the input capacitance against the input bias and the reset current, decides on the input after the loop delay, and pumps tune up while the output is high and down while it is low, with clamps at the photodiode knee, the reset trough and the pump's range. The model bench (analysis/model_bench.py, with the fit in analysis/model_fit.py) simulates the blocks at each corner through signoff's header and netlist, the extracted core included (benches/model_blocks.sp, benches/model_free_run.sp), fits the parameters, runs the model in Icarus (benches/model_tb.sv) and the whole receiver from each tune rail, and prints the duty error for the model_duty row. The model's own figures, beside the transistors', are in doc/datasheet.md. From ground the model locks 6 to 8 ns before the transistors, because it has no bias or common-mode settling and its pump starts at once. Its lock range is wider than the transistors' (doc/model_sweeps.md), because it holds a fixed loop delay and no headroom limit.

### Lock detector

rtl/lock_detector.sv divides the received clock by four, brings it into the 1.0 GHz reference domain through a two-flop synchroniser, counts its rising edges over windows of 256 reference cycles and asserts lock for a window of 63 to 65 edges. Full-rate paths are one or two gates deep (a Johnson window counter with registered carries, an LFSR edge count, a compare in two registered halves). benches/lock_detector.sh runs the self-checking bench around the model (benches/lock_detector_tb.sv) and the Icarus reset test (benches/lock_detector_reset_tb.sv). flow/lock_detector.sh takes it through the kit's stock OpenROAD flow for sg13g2_stdcell with the slow and fast corners (the flow's own `make lvs` is left out, as it fails as installed) and times the routed block with OpenSTA at each corner with a 5 % derate.

### Crossings and faults

The crossings of the ranges are run once outside CI by `make crossings`, and doc/crossings.md records every figure. It was last run on the circuit of 0e71366. At all six crossings the receiver locks from both rails (at most 21.8 ns), the common-mode servo keeps 63.0 to 76.6 degrees of phase margin at the two lock states with the gain stages on the input, the dump follower 86.9 to 96.5 degrees at the lock point and 65.4 degrees or more with tune held, and input_common_mode (at most 5.6 mV in the nominal runs), dump_follow and duty_settle are met, with the samples at the two crossings furthest from 50 % duty too. The jitter estimate is 2.05 to 2.77 ps, the most at ss, 1.32 V, 0 C with wcs passives, where the front end's input-referred noise is highest. One binding row is missed: tune_overshoot reads 25.1 % from vdd at ss, 1.08 V, 0 C with bcs passives against 20 %. There the strong reset cuts the output pulses so short during acquisition that out, with its 20 fF load, does not reach mid-rail while reset swings, so the pump keeps pulling tune down. Of the project rows, the first tail keeps 0.150 V there against 0.16 V. Each stands in signoff/pending. `make crossings` ends in a make error when a row is missed, after doc/crossings.md is written.

Four planted faults are caught, each a patch in tests/faults/ that signoff applies to a copy. Swapping reset and reset_b where the assembly drives the core fails lock_typical_drift. Drawing the pump's down source at half width fails duty_from_vdd (the duty, 47 to 53 %, at every corner without samples, so that the fault reruns three receiver runs rather than thirty) and, in a second entry, the model's own duty (model_own_duty), so the model's figure moves with the circuit. Leaving out the contact of an input bias resistor in the layout script fails LVS of receiver_core. Moving the lock detector's window compare by one fails lock_detector_failures.

## Use

Two commands do all the work on a machine of this project's kind:

- `make sim` builds the netlists and the core's layout and runs the receiver bench at the typical corner from both tune rails, printing its figures and each row as met or missed. It ends in success when every run finished and was measured, even if a row is missed (such rows are marked `missed` in what it prints and stand in signoff/pending), and fails only when a simulation or the measurement did.
- `make check` builds the netlists and the layout, runs the unit tests of the measurement, fit and report code, and runs `signoff run` on both configurations in signoff/.

`.ci/run` installs what these need (make, patch, rsync, numpy and pytest) and runs `make check`. Other targets are `make layout-png`, which redraws doc/receiver_core_layout.png from the built GDS, `make lock-detector` and `make flow`, which run the lock detector's benches and flow alone, `make plots` and `make model-sweeps`, which redraw the datasheet's plots and doc/model_sweeps.md from a finished run (RUN, build/signoff/clock_receiver by default), and `make crossings`, which takes about 25 minutes. `make plots` needs matplotlib (`python3 -m pip install matplotlib`), which CI does not install because it draws no plot.

The project needs the sign-off command `signoff`, installed on the machine with ngspice 45, xschem, KLayout, Magic, netgen, Icarus Verilog, Yosys, OpenROAD with OpenSTA, the OpenROAD flow scripts under FLOW_HOME and the ihp-sg13g2 kit under PDK_ROOT. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every row not met yet with its reason and every part not built yet.

The limits in signoff/clock_receiver.limits.toml and signoff/receiver_core.limits.toml are exact copies of the locked files, refreshed by hand with `make lock`.
