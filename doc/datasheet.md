# Clock receiver datasheet

The clock receiver regenerates a rail-to-rail 1.0 GHz clock from the photocurrent of an integrated photodiode on IHP SG13G2 (sg13_lv devices, 1.2 V). It is an injection-locked integrate-and-reset receiver. The photocurrent integrates on the photodiode and input capacitance, two resistively loaded gain stages and a differential-to-CMOS buffer detect the zero crossing of the differential input, and the buffered output closes a reset pair that pulls the input back below zero once a cycle. A charge pump on the output tunes the reset current until the output sits at 50 % duty, so the receiver needs no trim. A lock detector in standard cells tells the link when the received clock runs at the reference frequency.

## Block diagram

```
                      +-------------- receiver_core --------------+
 in  -+-[photodiode]->| input_bias: rhigh to vcm, cm sense, offset |-- cm_sense --> common_mode_servo
 inb -+               | reset_pair: sink on in, source on inb      |<- src_bias ---+
                      |      ^ tune                                |
                      | autotune: charge pump on cap_cmim          |<- dump ------ tune_follower
                      +--------------------------------------------+-- tune ---->
                         | in, inb            ^ reset, reset_b   ^ out
                         v                    |                  |
                   gain_stage1 --> gain_stage2 --> output_buffer -+--> out (20 fF) --> lock_detector rx_clk
                         ^             ^              ^
 iref, en ----------> bias_tree: nbias, vcm, vcm_ref, charge-pump biases
```

The drawn core (receiver_core) holds the input bias, the reset pair and the charge pump. The common-mode servo and the dump follower sit outside it, so that each loop can be broken at a net of the assembly with the extracted core inside.

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal |
| in, inb | analog input | photodiode anode and cathode, photocurrent flows from inb to in |
| iref | analog input | 20 uA reference current fed from vdd |
| en | input | enable, active high, 1.2 V CMOS |
| out | output | received clock, rail to rail |

The lock detector is a separate standard-cell block.

| pin | direction | description |
|---|---|---|
| ref_clk | input | 1.0 GHz reference clock |
| rx_clk | input | received clock (out of the receiver) |
| rst_n | input | asynchronous reset, active low, released in each clock domain through a two-flop synchroniser |
| lock | output | high while the last window of 256 ref_clk cycles held 63 to 65 rising edges of rx_clk divided by four |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.08 | 1.2 | 1.32 | V |
| temperature | 0 | 27 | 85 | C |
| peak photocurrent | | 40 | | uA |
| input clock frequency | | 1.0 | | GHz |
| input duty cycle (light on) | | 40 | | % |
| photocurrent edges | | 30 | | ps |
| photodiode capacitance (zero bias), wire capacitance per input | | 10, 5 | | fF |
| reference current iref | | 20 | | uA |
| output load | | 20 | | fF |

The stretch conditions are 20 uA of peak photocurrent and a 1.25 GHz input clock with the bias unchanged.

## Electrical characteristics

The corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, wcs passives) and fast_hot (ff, 1.32 V, 85 C, bcs passives). Min and max are taken over the three corners and typ at typical. Where two figures are given, the tune node was started from ground and from vdd. Every transistor figure comes from ngspice with receiver_core simulated from its extracted layout (capacitance only) and the other blocks from their schematics with estimated wire loads. All figures are from `signoff run signoff/clock_receiver.toml` (bench named in the last column) at commit e1e4db9, unless the row says otherwise. The circuits, benches and model have not changed since that commit.

| parameter | condition | min | typ | max | unit | source, bench |
|---|---|---|---|---|---|---|
| cycle slips, cycles 41 to 80 | 40 uA, 1.0 GHz | 0 | 0 | 0 | cycles | extracted core, receiver |
| output phase drift, cycles 41 to 80 | tune from ground / vdd | 0.001 / 0.001 | 0.005 / 0.001 | 0.021 / 0.011 | UI | extracted core, receiver |
| lock time from enable | tune from ground / vdd | 13.5 / 18.8 | 15.6 / 18.8 | 16.7 / 22.7 | ns | extracted core, receiver |
| tune overshoot | tune from ground / vdd | 3.2 / 2.0 | 5.4 / 3.2 | 7.6 / 3.2 | % of travel | extracted core, receiver |
| output duty cycle, nominal | tune from ground / vdd | 48.1 / 48.1 | 49.5 / 50.0 | 51.2 / 51.3 | % | extracted core, receiver |
| output duty cycle, 10 fixed-seed mismatch samples a corner | tune from ground | 47.6 | 48.9 to 50.2 | 52.1 | % | extracted core, receiver |
| rms jitter (estimate from .noise) | open and reset parts in quadrature | 0.79 | 0.90 | 1.07 | ps | extracted core, jitter |
| input-referred noise, 1 MHz to 10 GHz | reset open | 0.90 | 1.02 | 1.22 | mV rms | extracted core, jitter |
| input slope at the crossing | | 1.50 | 1.52 | 1.52 | V/ns | extracted core, jitter |
| loop delay, input crossing to reset edge | in lock | 185 | 241 | 319 | ps | extracted core, receiver |
| supply power | 1.0 GHz, 20 fF load, iref branch included | 1133 | 1387 | 1687 | uW | extracted core, receiver |
| common-mode servo phase margin | loop broken at cm_sense | 65.1 | 65.1 | 81.9 | deg | extracted core, cm_servo |
| dump follower phase margin | loop broken at its inverting input | 63.9 | 65.5 | 67.8 | deg | extracted core, dump_follower |
| input common mode against vcm_ref | tune from ground / vdd | -35.7 / -0.1 | -9.7 / 36.2 | -6.4 / 36.2 | mV | extracted core, receiver (missed, see below) |
| differential input capacitance, photodiode and wire included | reset open | 25.9 | 26.1 | 26.6 | fF | extracted core, model |
| differential input resistance | reset open | 70.8 | 106.7 | 139.9 | kOhm | extracted core, model |
| reset current at tune = 0 / vdd | reset closed, core alone | 0.00 / 60.8 | 0.00 / 92.0 | 0.04 / 119.4 | uA | extracted core, core_reset in signoff/receiver_core.toml |
| charge-pump tune slope up / down | out held high / low, at the model's lock tune | 45.6 / 43.2 | 50.6 / 50.2 | 50.6 / 51.8 | mV/ns | extracted core, model |
| tune capacitance | | 335 | 357 | 386 | fF | extracted core, model |
| lock detector setup / hold slack | slow and fast Liberty, 5 % derate | | 0.065 / 0.119 | | ns | routed netlist, lock_detector_flow |

For a row that holds two conditions, min and max are taken for each condition on its own.

## Disabled state

With en low, every tail current, the reset pair, the charge pump and both amplifiers are switched off in series, the buffer's mirror loses its supply, and out and reset are held low. The bias tree keeps nbias, the charge-pump biases, vcm and vcm_ref alive on about 4 uA, so that in and inb sit near vcm when the receiver is enabled. Tune holds its charge. The disabled bench ramps the supply with en held low and reads the state once it has settled.

| parameter | typical | slow_cold | fast_hot | limit | unit |
|---|---|---|---|---|---|
| supply current, 20 uA reference included | 23.6 | 23.4 | 23.8 | 25 | uA |
| out, highest | 0.000 | 0.000 | 0.000 | 0.12 | V |
| reset, highest | 0.000 | 0.000 | 0.000 | 0.12 | V |
| vcm | 0.687 | 0.780 | 0.520 | | V |

The time from enable to the first stage's tail at 90 % of its final current is 0.15 to 0.24 ns over the corners (bias_start, receiver bench).

## Lock detector

The received clock is divided by four in its own domain and brought into the ref_clk domain through a two-flop synchroniser. Its rising edges are counted over windows of exactly 256 ref_clk cycles, and lock is loaded two cycles after each window closes. A window of 63 to 65 edges asserts lock, and any other count clears it. At 1.0 GHz every window holds 64 edges.

Full-rate paths are one or two gates deep. The window counter is four 2-bit Johnson stages stepped by registered carries, the edge count is a 7-bit LFSR whose controls are decoded a cycle early, and the compare is matched in two registered halves. After synthesis the block holds 96 cells with 41 flops (2489 um2 of cells), placed in a 110 um by 110 um die. Reset clears every flop and lock.

| check | result |
|---|---|
| self-checking bench around the model (lock at 1.0 GHz, windows of 62 to 66 edges, light off, 1.03 GHz, a clock that stops) | 0 failures |
| Icarus reset test, outputs unknown after reset | 0 |
| OpenROAD flow (sg13g2_stdcell), detailed-route violations | 0 |
| worst setup slack, slow and fast Liberty with a 5 % derate | 0.065 ns |
| worst hold slack, slow and fast Liberty with a 5 % derate | 0.119 ns |

The bench runs the model with its built-in plan values (no block figures), because it tests the logic and no process corner bears on it. Its input frequencies are N/64 GHz for N of 62 to 66, so that every window after relock holds exactly N edges. At exactly 1.03 GHz a window holds 65.92 edges on average, so about one window in twelve holds 65 and asserts lock for that window, as the 64 +/- 1 rule says. The bench therefore checks at 1.03 GHz that lock never holds for two windows running, and checks that lock stays low at 66/64 GHz (3.1 % off). The lock output is budgeted 0.1 ns outside the block, from ref_clk at the port, and that path sets the worst setup slack.

## Model

The real-number SystemVerilog model (model/) follows three equations. The differential input obeys C dV/dt = i_pd - s I_reset(tune) - (V - V_rest)/R, clamped at the photodiode knee and at the reset trough. The output is s(t) = [V(t - t_d) > V_offset]. Tune obeys C_tune dtune/dt = s I_up(tune) - (1 - s) I_down(tune), held inside the pump's range. The model bench takes every parameter from block benches of the same corner in the same run, with the extracted core: C and R from .ac of the input network, the rest, knee and trough voltages from operating points, V_offset from a DC sweep of the gain chain, t_d from the period of the loop free-running on unmodulated light at the mean photocurrent (t_d = T/4), and I_reset, I_up and I_down as tables against tune from DC sweeps. It then runs the model and the whole receiver from each tune rail at that corner and compares them.

| figure | typical | slow_cold | fast_hot | unit |
|---|---|---|---|---|
| free-running loop delay t_d | 252 | 319 | 221 | ps |
| delay of the two stages and the buffer on a 40 uA step | 216 | 283 | 157 | ps |
| DC gain of the two stages | 1.75 | 2.10 | 1.36 | |
| input switching offset | 15.7 | 25.1 | -4.5 | mV |
| photodiode knee, trough | 0.654, -1.136 | 0.704, -1.028 | 0.544, -1.213 | V |
| model duty from ground / vdd | 49.8 / 49.7 | 50.7 / 50.7 | 48.7 / 48.0 | % |
| transistor duty from ground / vdd | 49.5 / 50.0 | 51.2 / 51.3 | 48.1 / 48.1 | % |
| duty error, worst rail (model_duty row, limit 1 pp) | 0.33 | 0.69 | 0.54 | pp |
| model lock time from ground / vdd | 11.6 / 19.7 | 12.7 / 14.8 | 10.5 / 25.7 | ns |
| transistor lock time from ground / vdd | 15.6 / 18.8 | 16.7 / 18.9 | 13.5 / 22.7 | ns |

The model's duty is the pump's balance point, I_down / (I_up + I_down), and it lands within 0.7 points of the transistors at every corner. From ground the model locks 3 to 4 ns early, because it has no bias or common-mode settling after enable. The model also locks over a wider range than the transistors. `make model-sweeps` (doc/model_sweeps.md) finds lock from 10 to 80 uA and from 0.8 to 1.4 GHz at every corner, where the transistors slip at slow_cold at 20 uA and at 1.25 GHz. The model has a fixed loop delay and no headroom limits, so it does not capture those failures, and its lock range must not be read as the receiver's.

## From 45 nm SOI to bulk at 1.2 V

The technique was first built in 45 nm SOI (the injection-locked optical clock receiver paper, section II, Clock Receiver Circuit), where the reset is a differential pair across the input and no device sees body effect. Here the devices are bulk sg13_lv at 1.2 V, and that changed the circuit in several places.

- The first pair's sources sit on a tail of 0.1 to 0.2 V, so its threshold carries body effect, and with a short NMOS threshold near 0.55 V at slow_cold the plan's headroom budget left a window of about 55 mV for the input common mode, between the first tail's headroom and the reset source's. vcm therefore comes from a replica of the first pair stacked on a replica of its tail, which tracks the threshold over the corners (vcm is 0.64 V at fast_hot, 0.74 V at typical and 0.80 V at slow_cold in lock). SOI needed no such replica.
- The reset cannot be a differential pair with enough headroom at 1.08 V, so it is a gate-switched PMOS source into inb and an NMOS sink steered off in, stacked on their own switches. The source and the sink do not match, so a common-mode servo trims the source. The servo is the second feedback amplifier of the design, and its common-mode transient after enable is what the input_common_mode, tail1_headroom and source_headroom rows miss (below).
- Least source-drain voltage of the reset source is 0.15 V at typical from vdd, against the 0.25 V that it needs to stay in saturation at 32 uA. Least voltage on the first stage's tail is 0.02 V in the worst mismatch sample at slow_cold, against 0.16 V.
- The loop delay is 185 to 319 ps, against 170 to 240 ps planned, with 300 uA in the buffer to get there. The plan's condition for the reset to open before the next pulse (a delay below 0.28 ns at 1.0 GHz and 0.22 ns at 1.25 GHz) is missed at slow_cold, where the receiver still locks at 1.0 GHz but slips at 1.25 GHz.
- Supply power is 1387 uW at typical (1133 to 1687 uW over the corners), against the 186 to 444 uW reported for the SOI receiver at 1 to 3 GHz. Most of it is in the two resistively loaded gain stages and the buffer, which need that current for their delay in bulk at 1.2 V.

## Plots

Drawn by `make plots` (analysis/datasheet_plots.py) from the run folder build/signoff/clock_receiver of `signoff run signoff/clock_receiver.toml` at commit e1e4db9, except the layout.

![Acquisition from each tune rail at typical](acquisition_typical.png)

![Acquisition at slow_cold](acquisition_slow_cold.png)

![Acquisition at fast_hot](acquisition_fast_hot.png)

![Duty cycle over corners and mismatch samples](duty_cycle.png)

![Reset current against tune](reset_current.png)

![Input-referred noise density behind the jitter estimate](input_noise.png)

![receiver_core layout](receiver_core_layout.png)

The layout plot is drawn by `make layout-png` from build/gds/receiver_core.gds.

## Not met

These rows stand in signoff/pending with their best figures and the attempts recorded in doc/design_notes.md.

| row | limit | best and worst figure | reason |
|---|---|---|---|
| input_common_mode | +/-10 mV | -35.7 mV at slow_cold from ground, +36.2 mV at typical from vdd | the mean over cycles 41 to 80 of a common-mode transient that the slew-limited servo has not finished |
| tail1_headroom | 0.16 V | 0.02 V, worst sample at slow_cold | the window minimum holds the same common-mode transient |
| source_headroom | 0.25 V | 0.15 V at typical from vdd | the least drain voltage follows the common-mode overshoot from vdd |
| cm_servo_stability at ff, 1.32 V, 0 C, bcs passives (crossing, outside CI) | 60 deg | 50.3 deg | more compensation slows acquisition at slow_cold past the lock-time budget |

The stretch rows (20 uA, 1.25 GHz) miss at slow_cold with 1 and 12 slips and gate nothing.
