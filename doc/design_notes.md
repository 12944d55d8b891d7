# Design notes

Each note is a design failure met while building the receiver, with its cause and the fix. Figures name the run that gave them: configuration signoff/clock_receiver.toml, bench, corner, schematic netlists.

## Tune started from the wrong value
- Seen: with `.ic v(tune)` and `uic`, tune read 0.01 V at the first time point instead of the value asked for.
- Cause: cap_cmim is a subcircuit with an inner node, which `uic` starts at 0 V, so tune was discharged through it at once.
- Fix: the benches use `.ic` without `uic`, so ngspice holds tune during the operating point and releases it at the start.

## Reset driver too slow
- Seen: 190 to 200 ps from the input crossing to the reset edge in the first scratch run, most of it in a NOR gate with a series PMOS that gated reset with en.
- Cause: the enable gating sat in the loop path.
- Fix: reset_b and reset come from two inverters off the mirror node, and the reset pair has its own enable switches. The output keeps its NOR gate, which is outside the loop.
- Still open: the loop delay is 229 ps at typical (receiver bench, tune_start=0) against the plan's 170 ps, and 322 ps at slow_cold against 240 ps.

## Servo reference moved with the input common mode
- Seen: the cm_servo bench read 8.7 dB of loop gain at 1 kHz, where the amplifier alone gave about 35 dB.
- Cause: the servo compared cm_sense with vcm, and vcm is the far end of the 75 kOhm bias resistors. The keeper leg has about 90 kOhm of output resistance, so vcm followed a third of every common-mode move and closed a second path around the servo that the break at cm_sense does not open.
- Fix: the bias tree has a second, unloaded replica leg, vcm_ref, which only the servo reads. With it the bench reads 44 to 49 dB at 1 kHz.

## Pole and zero from the vcm capacitor
- Seen: 20 to 30 degrees of phase lost between 5 and 20 MHz in the servo loop.
- Cause: 0.34 pF on vcm against the keeper's 90 kOhm put a pole near 5 MHz and a zero near 17 MHz in the common-mode impedance.
- Fix: 55 fF on vcm and an 8 uA boost leg while enabled, which keeps the pair well above the crossover.

## Servo phase margin at the lock point
- Seen: 36 to 44 degrees at typical in the cm_servo bench with the amplifier as first drawn.
- Cause: with the reset held closed the source is on all the time, so the loop gain is about 14 dB higher than in a stand-in that took the source's average, and the crossover moved to 20 MHz, beside the mirror and input poles.
- Fix: 150 kOhm of degeneration in each leg of the servo's input pair, a smaller input pair (a lighter gate on cm_sense) and 0.6 pF of compensation. The bench then gives 69 deg at typical, 83 deg at slow_cold and 73 deg at fast_hot (cm_servo bench, schematic).

## Servo reference off while disabled
- Seen: the input common mode sat 150 to 200 mV low for tens of nanoseconds after enable.
- Cause: vcm_ref was first taken from the enabled boost leg, so it started from 0 V at enable and the servo pushed the wrong way until it charged.
- Fix: vcm_ref has its own keeper leg that is never switched.

## Boost diode stole the keeper current
- Seen: vcm at 0.51 V while disabled, with vcm_ref at 0.74 V.
- Cause: the boost leg's diode stayed connected to vcm with its current source off, so the keeper's 2 uA was shared with a device four times wider.
- Fix: an NMOS switch on en in series with the boost diode.

## Gate-switched source short of current
- Seen: the input common mode 171 mV below vcm_ref at typical (receiver bench), with the servo at its bound.
- Cause: every cycle the source gate swings from vdd to src_bias and dumps about 9 fC into src_bias, which takes about 9 uA from the diode, and the gate needs 100 ps or more to settle through the transmission gate. The source then gives about a third less than the sink takes.
- Fix: the source is 1.3 times the diode and the transmission gate is twice as wide. The error fell to 60 mV.
- Still open: the error left at the end of 80 cycles is mostly the servo's slow recovery from acquisition (its time constant is 30 to 40 ns), so cm_error_mv reads -60 mV at typical against the plan's 10 mV.

## Lock point ran away
- Seen: the lock-point operating point put tune at 190 V.
- Cause: the DC-only loop that sets tune had a gain of 1000 and no bound, so Newton found a solution where every device was off.
- Fix: a gain of 100 and tune bounded to 0.4 to 1.1 V.

## Slope measure failed
- Seen: `meas ... deriv ... when` found nothing in the jitter bench.
- Fix: the slope is taken from the two crossings at -50 mV and +50 mV, where the ramp is straight.
