# Clock receiver datasheet

The clock receiver regenerates a rail-to-rail 1.0 GHz clock from the photocurrent of an integrated photodiode on IHP SG13G2 (sg13_lv devices, 1.2 V). It is an injection-locked integrate-and-reset receiver. The photocurrent integrates on the photodiode and input capacitance, two resistively loaded gain stages and a differential-to-CMOS buffer detect the zero crossing of the differential input, and the buffered output closes a reset pair that pulls the input back below zero once a cycle. A charge pump on the output tunes the reset current until the output sits at 50 % duty, so the receiver needs no trim. A lock detector in standard cells tells the link when the received clock runs at the reference frequency.

## Block diagram

```
                      +-------------- receiver_core --------------+
 in  -+-[photodiode]->| input_bias: rhigh to vcm, cm sense, offset |-- cm_sense --> common_mode_servo
 inb -+               | reset_pair: sink steered in/inb, source    |<- src_bias ---+
                      |      ^ tune                                |
                      | autotune: charge pump on cap_cmim          |<- dump ------ tune_follower
                      +--------------------------------------------+-- tune ---->
                         | in, inb            ^ reset, reset_b   ^ out
                         v                    |                  |
                   gain_stage1 --> gain_stage2 --> output_buffer -+--> out (20 fF) --> lock_detector rx_clk
                         ^             ^              ^
 iref, en ----------> bias_tree: nbias, vcm, vcm_ref, pkeep, charge-pump biases
```

The drawn core (receiver_core) holds the input bias, the reset pair and the charge pump. The common-mode servo and the dump follower sit outside it, so that each loop can be broken at a net of the assembly with the extracted core inside.

The dump follower holds the charge pump's dump node at tune from ground to vdd. An NMOS pair covers tune from about 0.45 V up, a weak-inversion PMOS pair covers it down to ground, and one tail on nbias is steered to the PMOS pair by a device gated by nbias once tune falls below about nbias, so the pairs overlap below where tune locks and the standing current does not change with tune. The NMOS pair drives a 4x source and a 3.8x sink through the PMOS loads. The PMOS pair's feedback side folds 2:1 into the source's load and its tune side sinks from dump directly at 6.6:1, so either pair reaches dump through three mirror nodes. Dump carries a 0.25 pF hold capacitor behind about 1.35 kOhm, whose zero keeps the loop's margin. The charge pump works on 0.2 pF of tune capacitor.

The reset sink is steered between in (reset closed) and inb (reset open), and the PMOS source into inb is always on, a 1:1 copy of a replica of the sink. The reset pair therefore puts the same total current into the inputs at any duty, and the common-mode servo only trims the mismatch of source and sink. The inputs sit at 0.55 vdd, and the first pair's gates about 0.27 V higher through a resistive level shift bypassed by 100 fF, so that both the source above inb and the first tail keep their headroom at 1.08 V.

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

The corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, wcs passives) and fast_hot (ff, 1.32 V, 85 C, bcs passives). Min and max are taken over the three corners and typ at typical. Where two figures are given, the tune node was started from ground and from vdd. Where a row says samples, the figures cover the ten fixed-seed mismatch samples of each corner. Every transistor figure comes from ngspice with receiver_core simulated from its extracted layout (capacitance only) and the other blocks from their schematics with estimated wire loads. All figures are from `signoff run signoff/clock_receiver.toml` at commit 0e71366 (bench named in the last column), unless the row says otherwise. The two loop benches break their loop by Tian's double injection, a voltage run and a current run combined, so that the loading of the break is counted.

| parameter | condition | min | typ | max | unit | source, bench |
|---|---|---|---|---|---|---|
| cycle slips, cycles 41 to 80 | 40 uA, 1.0 GHz, nominal and samples, both rails | 0 | 0 | 0 | cycles | extracted core, receiver |
| output phase drift, cycles 41 to 80 | tune from ground / vdd | 0.0013 / 0.0008 | 0.0016 / 0.0023 | 0.0033 / 0.0044 | UI | extracted core, receiver |
| lock time from enable | tune from ground / vdd | 16.6 / 9.9 | 16.7 / 11.7 | 17.8 / 13.7 | ns | extracted core, receiver |
| lock time from enable, samples | tune from ground / vdd | 15.7 / 7.8 | | 18.9 / 14.7 | ns | extracted core, receiver |
| tune overshoot | tune from ground / vdd | 3.7 / 3.2 | 7.1 / 5.4 | 12.2 / 11.9 | % of travel | extracted core, receiver |
| output duty cycle, nominal | tune from ground / vdd | 48.6 / 48.6 | 50.2 / 50.1 | 50.6 / 50.6 | % | extracted core, receiver |
| output duty cycle, samples | tune from ground | 47.72 | 49.10 to 52.04 | 52.53 | % | extracted core, receiver |
| last cycle whose ten-cycle duty is over 1 point from the window's, samples | tune from ground / vdd | 26 / 22 | 31 / 30 | 34 / 30 | cycle | extracted core, receiver |
| rms jitter (estimate from .noise) | open, shot, reset and tune parts in quadrature, tune part averaged over out at each rail | 2.22 | 2.41 | 2.58 | ps | extracted core, jitter |
| rms jitter, samples (run outside CI) | ten samples a corner | 2.14 | 2.35 to 2.44 | 2.62 | ps | extracted core, jitter, signoff sim --samples 10 on the circuit of 0e71366; 2.70 to 2.79 ps at the crossing ss, 1.32 V, 0 C |
| jitter parts, open / shot / reset / tune | typical | | 2.21 / 0.74 / 0.56 / 0.29 | | ps | extracted core, jitter |
| jitter parts, open / shot / reset / tune | slow_cold | | 1.98 / 0.80 / 0.57 / 0.27 | | ps | extracted core, jitter |
| jitter parts, open / shot / reset / tune | fast_hot | | 2.38 / 0.74 / 0.61 / 0.28 | | ps | extracted core, jitter |
| input-referred noise at the buffer pair, 1 MHz to 10 GHz | reset open, servo on src_bias | 2.43 | 2.54 | 2.59 | mV rms | extracted core, jitter |
| input slope at the crossing | | 1.09 | 1.15 | 1.23 | V/ns | extracted core, jitter |
| loop delay, input crossing to reset edge | in lock, tune from ground | 197 | 282 | 386 | ps | extracted core, receiver |
| supply power | 1.0 GHz, 20 fF load, iref branch included | 1121 | 1391 | 1736 | uW | extracted core, receiver |
| supply power, samples at typical | both rails | 1294 | | 1454 | uW | extracted core, receiver |
| common-mode servo phase margin | loop broken at cm_sense, gain stages and buffer on the input, input balanced; least of the reset closed with 32 uA and the averaged lock (both steering switches on, 16 uA) | 69.5 | 69.5 | 73.4 | deg | extracted core, cm_servo |
| dump follower phase margin, lock point | loop broken at its inverting input, tune where the input balances (0.51 to 0.64 V), pump sense at mid-rail | 86.5 | 92.0 | 97.7 | deg | extracted core, dump_follower |
| dump follower phase margin, held tune | least of tune 0.15, 0.30, 0.45 and 0.80 V with the pump's sense input high and low | 64.8 | 70.7 | 75.5 | deg | extracted core, dump_follower |
| input common mode against vcm_ref, nominal | tune from ground / vdd | -1.5 / -0.4 | -0.6 / -0.4 | 0.1 / -0.3 | mV | extracted core, receiver |
| input common mode against vcm_ref, samples | both rails | -9.0 | | 6.9 | mV | extracted core, receiver |
| vcm in lock | | 0.591 | 0.657 | 0.725 | V | extracted core, receiver |
| least voltage on the first tail, samples | both rails, cycles 41 to 80 | 0.212 | 0.319 | 0.442 | V | extracted core, receiver |
| least source-drain voltage of the reset source, samples | both rails, cycles 41 to 80 | 0.386 | 0.409 | 0.482 | V | extracted core, receiver |
| largest dump to tune difference from 5 ns after enable, nominal and samples | tune from ground / vdd | 57 / 46 | 64 / 53 | 85 / 83 | mV | extracted core, receiver |
| differential input capacitance, photodiode and wire included | reset open | 36.8 | 36.9 | 37.0 | fF | extracted core, model |
| differential input resistance | reset open | 62.4 | 90.4 | 114.6 | kOhm | extracted core, model |
| reset current at tune = 0 / vdd | reset closed, core alone | 0.00 / 60.8 | 0.00 / 92.0 | 0.04 / 119.4 | uA | extracted core, core_reset in signoff/receiver_core.toml at commit 9bc930d |
| input capacitance of in / inb | core alone, devices included | 6.97 / 12.65 | | 7.80 / 15.25 | fF | extracted core, core_reset in signoff/receiver_core.toml at commit 9bc930d |
| charge-pump tune slope up / down | out held high / low, at the model's lock tune | 52.9 / 51.8 | 59.8 / 61.0 | 61.3 / 64.2 | mV/ns | extracted core, model |
| tune capacitance | | 279 | 294 | 311 | fF | extracted core, model |
| lock detector setup / hold slack | slow and fast Liberty, 5 % derate | | 0.065 / 0.119 | | ns | routed netlist, lock_detector_flow |

For a row that holds two conditions, min and max are taken for each condition on its own. The follower's two margin rows take tune at 0.15, 0.30, 0.45 and 0.80 V and at the lock point, which spans what acquisition passes from 0.15 to 0.80 V at those points. No row covers tune below 0.15 V or above 0.80 V. The input common-mode row of the specification is taken on the nominal runs. With mismatch the servo's own offset, the two dividers and the source against its replica move the common mode by up to 9 mV, which the samples show. The servo's margin row covers the two lock states. It does not cover the enabled receiver without light, with the reset open and tune near ground, where the pump leaves tune when the light is absent.

## Disabled state

With en low, every tail current, the reset pair, the charge pump and both amplifiers are switched off in series, the buffer's mirror loses its supply, out and reset are held low, and dump is parked on tune. The bias tree keeps nbias, the charge-pump biases, pkeep, vcm and vcm_ref alive on about 4 uA, and the level shift's 0.5 uA sources and sinks stay on, so that the first pair's gates are already shifted when the receiver is enabled. Tune holds its charge. The disabled bench ramps the supply with en held low and reads the state from 140 to 150 ns (`signoff run signoff/clock_receiver.toml` at commit 0e71366).

| parameter | typical | slow_cold | fast_hot | limit | unit |
|---|---|---|---|---|---|
| supply current, 20 uA reference included | 23.4 | 22.6 | 24.8 | 25 | uA |
| out, highest | 0.000 | 0.000 | 0.000 | 0.12 | V |
| reset, highest | 0.000 | 0.000 | 0.000 | 0.12 | V |
| vcm at 150 ns after the supply ramp | 0.199 | 0.159 | 0.260 | | V |

vcm comes from a divider of about 0.36 MOhm on 2 pF, so after the supply ramp it needs about 2 us to reach 0.55 vdd, and the disabled bench still reads it on its way up. It then holds through any disable and enable. The time from enable to the first stage's tail at 90 % of its final current is 0.13 to 0.21 ns over the corners and samples (bias_start, receiver bench).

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

The real-number SystemVerilog model (model/) follows three equations. The differential input obeys C dV/dt = i_pd - s I_reset(tune) - (V - V_rest)/R, clamped at the photodiode knee and at the reset trough. The output is s(t) = [V(t - t_d) > V_offset]. Tune obeys C_tune dtune/dt = s I_up(tune) - (1 - s) I_down(tune), held inside the pump's range. The model bench takes every parameter from block benches of the same corner in the same run, with the extracted core: C and R from .ac of the input network, the rest, knee and trough voltages from operating points, V_offset from a DC sweep of the gain chain, t_d from the period of the loop free-running on unmodulated light at the mean photocurrent (t_d = T/4), and I_reset, I_up and I_down as tables against tune from DC sweeps. It then runs the model and the whole receiver from each tune rail at that corner and compares them. The figures below are from `signoff run signoff/clock_receiver.toml` at commit 0e71366.

| figure | typical | slow_cold | fast_hot | unit |
|---|---|---|---|---|
| free-running loop delay t_d | 246 | 316 | 208 | ps |
| delay of the two stages and the buffer on a 40 uA step | 256 | 334 | 187 | ps |
| DC gain of the two stages | 1.80 | 1.96 | 1.48 | |
| input switching offset | 16.4 | 25.8 | -4.3 | mV |
| photodiode knee, trough | 0.652, -1.130 | 0.703, -1.026 | 0.541, -1.209 | V |
| model duty from ground / vdd | 50.5 / 50.5 | 51.2 / 51.2 | 49.4 / 49.3 | % |
| transistor duty from ground / vdd | 50.2 / 50.1 | 50.6 / 50.6 | 48.6 / 48.6 | % |
| duty error, worst rail (model_duty row, limit 1 pp) | 0.35 | 0.53 | 0.88 | pp |
| model lock time from ground / vdd | 10.6 / 15.7 | 11.8 / 11.8 | 9.5 / 20.6 | ns |
| transistor lock time from ground / vdd | 16.7 / 11.7 | 17.8 / 9.9 | 16.6 / 13.7 | ns |

The model's duty is the pump's balance point, I_down / (I_up + I_down), and it lands within 0.9 points of the transistors at every corner. From ground the model locks 6 to 7 ns early, because it has no bias or common-mode settling after enable, and the up source's bias, which starts from vdd, needs about 6 ns to settle in the transistors. The model also locks over a wider range than the transistors. `make model-sweeps` (doc/model_sweeps.md, from the run of e1e4db9, not renewed) found lock from 10 to 80 uA and from 0.8 to 1.4 GHz at every corner, where the transistors now slip at slow_cold at 20 uA. The model has a fixed loop delay and no headroom limits, so it does not capture those failures, and its lock range must not be read as the receiver's.

## From 45 nm SOI to bulk at 1.2 V

The technique was first built in 45 nm SOI (the injection-locked optical clock receiver paper, section II, Clock Receiver Circuit), where the reset is a differential pair across the input and no device sees body effect. Here the devices are bulk sg13_lv at 1.2 V, and that changed the circuit in several places.

- The first pair's sources sit on their tail, so its threshold carries body effect, and at slow_cold the first tail needs the pair's gates at 0.85 V or more while the PMOS reset source on inb needs inb at 0.83 V or less, with inb rising half the trough above the input common mode. No single common mode fits both at 1.08 V. The inputs therefore sit at 0.55 vdd from a divider, and a bypassed resistive level shift (0.5 uA into 540 kOhm, 100 fF across it) lifts the first pair's gates about 0.27 V above in and inb. SOI needed neither.
- The reset cannot be a differential pair with enough headroom at 1.08 V, so it is an NMOS sink steered between in and inb and a PMOS source into inb that is always on, a copy of a replica of the sink. The two halves do not match exactly, so a common-mode servo trims the source. The servo is the second feedback amplifier of the design. Its input pair works at the input common mode of 0.59 V at slow_cold, which the degeneration and compensation were redrawn for.
- Least source-drain voltage of the reset source is 0.39 V and least voltage on the first tail 0.21 V in the worst mismatch sample, both at slow_cold, against 0.25 V and 0.16 V.
- The loop delay is 197 to 386 ps in lock, against 170 to 240 ps planned, with 300 uA in the buffer. The plan's condition for the reset to open before the next pulse (a delay below 0.28 ns at 1.0 GHz and 0.22 ns at 1.25 GHz) is missed at slow_cold, where the receiver still locks at 1.0 GHz but slips at 1.25 GHz and from 20 uA.
- Supply power is 1391 uW at typical (1121 to 1736 uW over the corners), against the 186 to 444 uW reported for the SOI receiver at 1 to 3 GHz. Most of it is in the two resistively loaded gain stages and the buffer, which need that current for their delay in bulk at 1.2 V.
## Plots

Drawn by `make plots` (analysis/datasheet_plots.py) from the run folder build/signoff/clock_receiver of `signoff run signoff/clock_receiver.toml` at commit 0e71366, except the layout.

![Acquisition from each tune rail at typical](acquisition_typical.png)

![Acquisition at slow_cold](acquisition_slow_cold.png)

![Acquisition at fast_hot](acquisition_fast_hot.png)

![Duty cycle over corners and mismatch samples](duty_cycle.png)

![Reset current against tune](reset_current.png)

![Input-referred noise density behind the jitter estimate](input_noise.png)

![receiver_core layout](receiver_core_layout.png)

The layout plot is drawn by `make layout-png` from build/gds/receiver_core.gds.

## Not met

Every binding row is met at the three corners. At the crossings of the ranges (`make crossings` on the circuit of 0e71366, doc/crossings.md), outside those corners, these stand in signoff/pending with their figures and causes.

| row | crossing | figure | limit | cause |
|---|---|---|---|---|
| tune_overshoot | ss, 1.08 V, 0 C, bcs | 25.1 % from vdd | 20 % | during acquisition from vdd the reset cuts the output pulses so short that out stays below mid-rail while reset swings, so the pump keeps pulling tune down |
| tail1_headroom | ss, 1.08 V, 0 C, bcs | 0.150 V | 0.16 V | not yet worked on |

The stretch row at 1.25 GHz is met in the nominal runs at every corner when the light starts as the receiver is enabled (the receiver bench starts it 0.8 ns before enable), but it is not met at slow_cold. At slow_cold from ground it slips when the light already runs while the receiver is disabled. The receiver bench does not run that case, so it stands here without a figure. With the light starting as the receiver is enabled, the nominal run from ground drifts 0.061 UI against 0.1 UI, the locked phase sits 0.81 UI after the light's edge, 0.19 UI from the next window, with a loop delay of 445 ps, and with the ten samples (signoff sim, receiver bench, slow_cold, 1.25 GHz, from ground, on the circuit of 0e71366) 3 of 10 runs slip 1 to 18 cycles. That nominal run sits on an edge: servo variants tried on the way, in scratch copies of its deck, gave anywhere from 0.04 UI to 6 slips there. The stretch row at 20 uA slips 24 cycles at slow_cold, where the loop delay at half the photocurrent is 530 ps and tune overshoots 29.5 % of its travel and still drifts 0.21 UI in the window, and it is met at typical and fast_hot. Both gate nothing.
