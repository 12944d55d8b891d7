# Design notes

Each note is a design failure met while building the receiver, with its cause and the fix. Figures name the run that gave them: `signoff run` or `signoff sim` of signoff/clock_receiver.toml with its bench and corner, on schematic netlists, or a scratch ngspice run of a bench deck with probes added, which is not kept. Figures in a note are those of its own time; the README holds the current ones.

## Tune started from the wrong value
- Seen: with `.ic v(tune)` and `uic`, tune read 0.01 V at the first time point instead of the value asked for (scratch run of the receiver deck, typical).
- Cause: cap_cmim is a subcircuit with an inner node, which `uic` starts at 0 V, so tune was discharged through it at once.
- Fix: the benches use `.ic` without `uic`, so ngspice holds tune during the operating point and releases it at the start.

## Reset driver too slow
- Seen: 190 to 200 ps from the input crossing to the reset edge in the first scratch run, most of it in a NOR gate with a series PMOS that gated reset with en.
- Cause: the enable gating sat in the loop path.
- Fix: reset_b and reset come from two inverters off the mirror node, and the reset pair has its own enable switches. The output keeps its NOR gate, which is outside the loop.
- Then, with the whole assembly, the loop delay was 229 ps at typical and 322 ps at slow_cold (receiver bench, tune_start=0), against the plan's 170 ps and 240 ps. A scratch run at slow_cold showed 150 ps from the mirror node to reset_b alone, because the first inverter was small for its load and the mirror node rose slowly.
- Fix: the buffer tail went from 200 to 300 uA with a wider pair and mirror, and the reset driver to 1.5/3 um and 2/4 um. The loop delay became 210 ps at typical, 279 ps at slow_cold and 167 ps at fast_hot, and the power at typical rose from 1158 to 1382 uW (signoff run, receiver bench, tune_start=0).
- Still open: both corners are above the plan's budget.

## Servo reference moved with the input common mode
- Seen: the cm_servo bench read 8.7 dB of loop gain at 1 kHz at typical, where the amplifier alone gave about 35 dB in a stand-in loop.
- Cause: the servo compared cm_sense with vcm, and vcm is the far end of the 75 kOhm bias resistors. The keeper leg has about 90 kOhm of output resistance, so vcm followed a third of every common-mode move and closed a second path around the servo that the break at cm_sense does not open.
- Fix: the bias tree has a second, unloaded replica leg, vcm_ref, which only the servo reads. With it the bench reads 44 to 49 dB at 1 kHz (signoff sim, cm_servo bench, typical).

## Pole and zero from the vcm capacitor
- Seen: 20 to 30 degrees of phase lost between 5 and 20 MHz in the servo loop (scratch run of the cm_servo deck with the loop's parts probed, typical).
- Cause: 0.34 pF on vcm against the keeper's 90 kOhm put a pole near 5 MHz and a zero near 17 MHz in the common-mode impedance.
- Fix: 55 fF on vcm and an 8 uA boost leg while enabled, which keeps the pair well above the crossover.

## Servo phase margin at the lock point
- Seen: 36 to 44 degrees at typical with the amplifier as first drawn (signoff sim, cm_servo bench, typical).
- Cause: with the reset held closed the source is on all the time, so the loop gain is about 14 dB higher than in a stand-in that took the source's average, and the crossover moved to 20 MHz, beside the mirror and input poles.
- Fix: 150 kOhm of degeneration in each leg of the servo's input pair, a smaller input pair (a lighter gate on cm_sense) and 0.6 pF of compensation. The bench then gives 69 deg at typical, 83 deg at slow_cold and 73 deg at fast_hot (signoff sim, cm_servo bench, each corner).

## Servo reference off while disabled
- Seen: the input common mode sat 150 to 200 mV low for tens of nanoseconds after enable (scratch run of the receiver deck with probes, typical).
- Cause: vcm_ref was first taken from the enabled boost leg, so it started from 0 V at enable and the servo pushed the wrong way until it charged.
- Fix: vcm_ref has its own keeper leg that is never switched.

## Boost diode stole the keeper current
- Seen: vcm at 0.51 V while disabled, with vcm_ref at 0.74 V (scratch run of the receiver deck with probes, typical).
- Cause: the boost leg's diode stayed connected to vcm with its current source off, so the keeper's 2 uA was shared with a device four times wider.
- Fix: an NMOS switch on en in series with the boost diode.

## Gate-switched source short of current
- Seen: the input common mode 171 mV below vcm_ref (signoff sim, receiver bench, typical), with the servo at its bound.
- Cause: every cycle the source gate swings from vdd to src_bias and dumps about 9 fC into src_bias, which takes about 9 uA from the diode, and the gate needs 100 ps or more to settle through the transmission gate. The source then gives about a third less than the sink takes.
- Fix: the source is 1.3 times the diode and the transmission gate is twice as wide. The error fell to 60 mV (same run).
- Still open: what was left came mostly from the servo's slow recovery from acquisition. The later notes below take it further, and the project row input_common_mode keeps the plan's 10 mV.

## Servo at its bound at slow_cold
- Seen: the input common mode 193 mV below vcm_ref at slow_cold (receiver bench, tune_start=0) with the servo's trim at its bound of about 10 uA, one or two slips and 0.25 to 0.35 UI of drift.
- Cause: the gate-switched source loses more at slow_cold than the 1.3 ratio makes up, and the servo's second stage could give only twice its 6 uA tail.
- Fix: the second stage tail is three times wider, for a bound near 34 uA. With the faster reset driver, slow_cold now holds 0 slips and 0.05 to 0.09 UI of drift, and the cm_servo bench gave 74 to 82 degrees of margin at a crossover of 6 to 11 MHz (signoff run, receiver and cm_servo benches, all corners).

## Charge-pump mismatch
- Seen: ten mismatch samples spread the duty over 47.0 to 53.8 % at typical and 50.3 to 55.3 % at slow_cold (signoff run, receiver bench, duty_cycle row).
- Cause: the pump sources were 1.6/0.3 um NMOS and 3/0.5 um PMOS pairs, which mismatch by about 8 % (one sigma), and the duty moves by a quarter of that. At slow_cold the up source also had little headroom with tune near 0.82 V.
- First try: 3.2/2 um NMOS and 12/1 um PMOS. The typical duty moved to 73 % and the receiver slipped 5 cycles (signoff sim, receiver bench, typical). In a bench of the pump alone both sizes balanced within 0.2 uA, so the cause lies in the whole loop, and it was not found. It was taken back.
- Second try: the sink and its replica went from 1.45 to 2 um, so tune sits about 60 mV lower at lock, and the pump pairs became 3.8/2 um NMOS and 9/1 um PMOS for about 24 uA, with the pump's copy in the bias tree resized to match. The mismatch spread fell to 48.7 to 50.8 % at typical and 50.1 to 51.9 % at slow_cold (signoff sim, receiver bench), and the larger current shortened acquisition.

## Gate charge of the source
- Seen: with the larger pump, slow_cold from ground drifted 0.12 UI and the common mode sat 156 mV low (signoff sim, receiver bench, slow_cold).
- Cause: the source's gate charge, dumped into src_bias every cycle, grows at slow_cold, and the servo then runs the source into triode at the input's trough.
- Fix: the source went from 2.6/0.2 um to 1.3/0.13 um (a third of the gate area) with its diode at 1/0.13 um. Slow_cold from ground then drifted 0.02 UI, the common mode rose to -93 mV and the lock time fell from 43.9 to 26.7 ns with the 24 uA pump. A 2/0.13 um source was worse (-120 mV), and so was 55 fF on src_bias with the small source (-145 mV).

## Servo too slow after enable
- Seen: slow_cold from vdd took 30.9 ns to lock, with the common mode still 77 mV low over the last 40 cycles (signoff run, receiver bench).
- Cause: the common mode dips when the reset pair starts, and the servo, at a 4 to 10 MHz crossover, needed tens of nanoseconds to bring it back while the output phase followed it.
- Fix: the servo's compensation went from 0.6 to 0.3 pF. The cm_servo bench then gives 72, 82 and 77 degrees at typical, slow_cold and fast_hot, and slow_cold locks in 26.7 and 28.8 ns from ground and from vdd with the common mode at -56 and -4 mV (signoff sim, cm_servo and receiver benches).

## Common mode at enable, slow_cold
- Seen: in a scratch run at slow_cold started from tune 0.82 V, inb was pulled below ground through the forward-biased photodiode 2 to 4 ns after enable, the first stage's tail lost its headroom, and the common mode took about 50 ns to come back.
- Cause: the sink follows tune at once, while src_bias has to fall about 0.5 V through its 150 fF and the source gate settles through the transmission gate. nbias also ramps for about 6 ns, because the 20 uA reference charges every tail gate.
- Fix: none at the start-up itself. The smaller source and the faster servo bring lock_time inside its limit at slow_cold, and input_common_mode (a project row) stays pending.

## Smaller src_bias capacitor
- Seen: with 55 fF on src_bias in place of 0.15 pF, and the transmission gate's PMOS back at 1 um, slow_cold from ground slipped 2 cycles with 0.42 UI of drift and the common mode fell to -198 mV (signoff sim, receiver bench, slow_cold).
- Cause: the gate switch's charge then kicks src_bias about three times harder each cycle, which costs more source current than the faster settling at enable gains.
- Fix: taken back to 0.15 pF and a 2 um PMOS.

## Netlists out of date
- Seen: a change to reset_pair.sch did not reach the simulations of the whole receiver.
- Cause: receiver_core.spice holds its children, but the Makefile rebuilt it only when its own schematic or a symbol changed.
- Fix: every netlist now follows every schematic. The figures in the README come from a run in which each netlist matched its schematic; the slow_cold receiver runs were repeated after the fix and gave the same figures.

## Lock point ran away
- Seen: the lock-point operating point put tune at 190 V (signoff sim, cm_servo bench, typical).
- Cause: the DC-only loop that sets tune had a gain of 1000 and no bound, so Newton found a solution where every device was off.
- Fix: a gain of 100 and tune bounded to 0.4 to 1.1 V.

## Slope measure failed
- Seen: `meas ... deriv ... when` found nothing (signoff sim, jitter bench, typical).
- Fix: the slope is taken from the two crossings at -50 mV and +50 mV, where the ramp is straight.

## Attempts on rows that were missed
- lock_time at slow_cold: attempt 1, the faster buffer and reset driver, and attempt 2, the wider servo trim bound (together, 41.8 and 49.8 ns became 42.9 and 33.7 ns from ground and from vdd); attempt 3, the smaller src_bias capacitor, which made it worse and was taken back; attempt 4, the smaller source device with the 24 uA pump (26.7 and 30.9 ns); attempt 5, the faster servo, after which the row is met (26.7 and 28.8 ns). The margin at slow_cold is small, and a fix at the start-up (sink and source brought up together, a faster bias) has not been tried.
- duty_cycle: attempt 1, the larger pump sources, which failed and was taken back; attempt 2, the resized pump, which brought every sample inside 47 to 53 % in the runs named above.

## Buffer pair joined the mirror pull-up to the hold device
- Seen: with a PMOS pulling the buffer's mirror node to vdd while disabled, the disabled bench still drew 138 uA (signoff sim, disabled bench, typical).
- Cause: both pair gates sit at vdd while the stages carry no current, so the two pair devices conduct in series from the mirror node, now at vdd, through their common source to single, which Mhold holds at ground.
- Fix: the mirror's supply is switched (a 40/0.13 um PMOS on en_b in series with both mirror sources), so no path from vdd remains while disabled.

## Offset sink loaded the vcm keeper
- Seen: vcm at 0.51 V while disabled (same run).
- Cause: once nbias stayed alive while disabled, the input offset sink (about 0.8 uA) drew from vcm through the bias resistor, and the keeper gives little more than 1 uA.
- Fix: a series enable switch under the offset sink.

## Keeper reference with a long gate
- Seen: with the keeper reference at 0.5/2 um and a PMOS mirror of 1/2 um fingers (46 um2 of gate on keep), vcm and vcm_ref were still at 0.14 and 0.07 V 40 ns after the supply ramp (disabled bench, typical), and vcm_ref reached 1.0 V while enabled (receiver bench, typical).
- Cause: the long reference gave 2.2 uA rather than the 1 uA a length ratio suggests, so the boost legs ran at twice their current, and the keep node's gate load took over 100 ns to charge at that current.
- Fix: the reference is 0.3/2.5 um (about 1.4 uA, within 3 % over the three corners in a scratch run of the device alone), the mirror fingers are 0.5/1 um, and the disabled bench reads its figures from 140 to 150 ns.

## Tail current slow after enable
- Seen: the first stage's tail current took 3.2 ns (from ground) and 5.2 ns (from vdd) to reach 90 % of its final value, and vcm_ref rose by 0.17 V for about 10 ns after enable (receiver bench, typical).
- Cause: at enable the tails' series switches close and the tails' channels form, which draws their channel charge from nbias. The 5 kOhm filter and the reference diode then need several nanoseconds to recharge it. vcm_ref followed because its tail replica hangs on nbias.
- Fix: 1.4 pF of MIM on nbias and 0.4 pF on cp_nbias. The settling time fell to 0.19 and 0.20 ns (same bench).

## Pump up bias lost its match to the down source
- Seen: duty 53.1 and 53.7 % at slow_cold from each rail (signoff sim, receiver bench, slow_cold).
- Cause: the down source's new 4 um series switch and the up bias copy's 1 um switch dropped different voltages, so the copy no longer matched the down source.
- Fix: both switches are 4/0.13 um. The duty came back to 50.7 and 51.0 % (same run).

## Longer reset source with a charge dummy (C4, attempt 1)
- Tried: Msource and Mdiode at 8/0.3 um and 1:1, Mgateoff 1 um, and a half-size dummy (4/0.3 um, gate to ground while the reset is closed and to src_bias through a transmission gate while it is open) to take back the gate charge.
- Seen: at slow_cold 18 slips from each rail with the common mode 438 and 420 mV low and the first tail at 0 V; at typical the common mode was 212 and 60 mV low and the duty 48.1 and 46.3 % (signoff sim, receiver bench, three corners, tune_start 0 and 1).
- Cause: not found in the time given. The larger gate settles through the same transmission gate, so the source delivers less than the diode on average, and the servo runs out of range at slow_cold.
- Fix: taken back. The source stays 1.3/0.13 um, and source_headroom stays pending.

## Drawing the core
These came up while drawing receiver_core in layout/receiver_core.py, each found by `signoff extract` or `signoff run signoff/receiver_core.toml`.
- `pya.DTrans(x, y)` with two floats is read as a rotation and a mirror, so every PCell landed rotated at the origin and Magic extracted wrong sizes. The script places with `DTrans(DVector(x, y))`.
- Ring contacts and group offsets taken from PCell boxes fell off the 5 nm grid (Cont off grid). Both are snapped.
- rhigh segments butted box to box left a 0.04 um notch in pSD and EXTBlock between their heads (pSD.b, EXTB.b). They are spaced by SalBlock's 0.42 um beyond the box (Sal.b).
- A 0.3 by 0.3 um pad inside a via stack broke the metal2 area rule (M2.d), and so did a short track between two nearly aligned taps. Such pads are 0.3 by 0.5 um and such tracks at least 0.5 um long.
- Two taps of one net almost on top of each other merged their cuts into one 0.28 um Via1 (V1.a). The first cut is kept and the pads are joined.
- Separate PMOS wells on vdd were flagged (NW.b1, NBL.c, NBL.d) until their vdd returns were joined, because the kit's deck traces nets through the whole metal stack.
- Lines dropping from the upper groups and lines rising from the pump landed on one metal3 column after a move and shorted vss to tune. Each side has its own bus lines, joined only at the ends.
- The en bus join landed on the sink's vss drop on metal3 and shorted en to vss, and a join asked for a metal2-to-metal2 via, which draws no cut, and opened tune and en. The joins now pick the via pair from the bus layer and sit outside the tune join.
- Moffset on one side of the bias array's ring gave in 0.5 fF more than inb. Under the in tap with a symmetric ring, the difference is 0.04 to 0.09 fF over the corners (signoff sim, core_reset bench).
- When the array's en drop was moved off its via stack to clear the inb riser, the stack's metal3 pad was left on its own and broke the metal3 area rule (M3.d at the en pad, signoff run, receiver_core configuration). The moved drop now starts on metal3 from that pad.
- With the steering pair under the array, in and inb differ by 1.8 fF of wiring (3.28 and 5.07 fF, signoff extract). Most of it is the source group's vdd and src_bias lines beside inb. The bench's input capacitances differ by 5.7 to 7.5 fF over the corners (6.97 to 7.80 fF on in, 12.65 to 15.25 fF on inb, signoff run, core_reset bench), mostly from the 4/0.5 um source's drain on inb, which the schematic puts there.

## Reset current range at slow_cold
- Seen: with the sink at 2 um the extracted core drew 52.6 uA at slow_cold with tune at vdd, against the plan's 60 uA at the top of the tune span (signoff run, receiver_core configuration). At 2.6 um it drew 56.9 uA and at 3 um 59.1 uA.
- Cause: at 1.08 V the sink, its 2 kOhm degeneration and the two series switches leave little overdrive.
- Fix: the sink and its replica are 3.4 um, which gives 60.8 uA (signoff sim, core_reset bench, slow_cold). The lock point's tune falls from about 0.65 to 0.57 V at typical.

## Loop delay after extraction
- Seen: with the extracted core in the receiver bench the loop delay rose from 232 to 278 ps at typical, power from 1362 to 1409 uW, and the lock time from vdd from 17.7 to 24.8 ns (signoff sim, receiver bench, typical).
- Cause: the core's reset and reset_b lines carry 15.5 and 9.8 fF of extracted wiring on top of the assembly's 5 fF route estimates, and the reset driver had been sized for the gates alone.
- Fix: the reset driver's inverters went to 2/4 um and 3/6 um. The loop delay fell to 267 ps and the lock time from vdd to 21.8 ns, and power rose to 1425 uW (same bench).
- Then, at the crossings, the loop delay reached 390 to 414 ps at ss with 1.08 V, and lock took 32.9 to 34.9 ns there (make crossings). A scratch run of the slow_cold receiver deck with probes split the 421 ps from the input crossing to out into 27 ps for the first stage, 30 ps for the second, 86 ps for the buffer and 219 ps for the reset driver with its lines.
- Fix: the layout puts the source's gate switches in one row with the sink's steering switches, on a short reset and reset_b pair that runs straight to the ports. The two lines carry 2.8 and 2.9 fF, source_gate rose from 2.3 to 5.3 fF, and the core's wiring fell from 184.1 to 172.8 fF (signoff run, receiver_core configuration). The loop delay fell to 241, 319 and 185 ps at typical, slow_cold and fast_hot, and power to 1387 uW (signoff sim, receiver bench).

## Duty spread over the corners
- Seen: with the extracted core the duty was 47.2 % at fast_hot, 48.6 % at typical and 50.4 % at slow_cold from ground, and six of the ten fast_hot samples fell below 47 % (signoff run, clock_receiver configuration).
- Cause: mostly the up source's channel-length modulation. Its diode in the bias tree sits at its own gate voltage while the source sees vdd minus tune, which runs from 0.46 V at slow_cold to 0.79 V at fast_hot.
- Tried: a pass gate that delays the pump's true-phase switches like the inverter delays the others, with no change in the spread (scratch schematic runs of the receiver bench). A 18/2 um up source and diode cut the spread to 1.7 points on the schematic but slowed cp_pbias at enable and the acquisition from ground. 13.5/1.5 um with a 4.1 um down source gave 48.9 to 51.4 % after extraction, but slow_cold from ground then locked in 37.9 ns (signoff sim, receiver bench). 6/1.5 um widened the spread to 4 points, because the higher overdrive runs short of headroom at slow_cold.
- Fix: the up source stays 9/1 um and the down source is 3.9 um against its 3.8 um copy, which puts the extracted duty between about 48 and 51.5 % over the corners. The margin to the limits with mismatch is therefore below the 1.5 points aimed at (see the README).

## Common-mode transient (C4, attempts 2 and 3, and two more tries)
- Attempt 2: the 8/0.3 um source and diode at 1:1 with a half-size dummy whose gate is pulled from ground to src_bias while the reset is closed, the same moment the source gate falls from vdd, so that the two charges cancel on src_bias. The common mode was 99 mV low from ground and 58 mV high from vdd at typical (signoff sim, receiver bench, schematic).
- Attempt 3: the 1/0.13 um source at 1:1 with its diode and a 0.5/0.13 um dummy switched the same way. The common mode was 60 and 56 mV low at slow_cold and 18 mV low and 32 mV high at typical, and slow_cold from ground locked in 30.9 ns (same bench, schematic).
- Parking src_bias at vcm while disabled, with a shared supply switch for the source and its diode, left the typical figures at 10 mV low and 51 mV high (same bench, schematic).
- A servo with a third of the trim bound and a third of the compensation locked faster at slow_cold, but its phase margin fell to 52 and 58 degrees at fast_hot and typical (cm_servo bench).
- Cause: the common mode is not held by the ratio of the source to the sink in steady state, which all of these change, but by a transient. From ground the output stays high for about 15 ns while the photocurrent lifts in above vdd, the servo winds up against it, and after the loop starts switching the common mode undershoots by 0.2 to 0.26 V and recovers with the servo's slew-limited time constant of about 12 ns. From vdd the source is short at the top of the tune range and the servo overshoots the other way.
- Fix: none kept. The source stays 1.3/0.13 um, and input_common_mode, tail1_headroom and source_headroom stay pending.

## Servo phase margin at ff, 1.32 V, 0 C
- Seen: 50.3 degrees of phase margin at the crossing ff, 1.32 V, 0 C with bcs passives, at a 26 MHz crossover (make crossings, cm_servo bench). The CI corners give 65 to 82 degrees.
- Cause: cold devices and low-ohmic degeneration resistors raise the servo's gain, so its crossover nears the non-dominant poles.
- Tried: 0.39, 0.49 and 0.6 pF of compensation in place of 0.3 pF gave 57.6, 63.3 and 67.6 degrees there (cm_servo bench at that crossing). With 0.49 and 0.6 pF the slower servo let the acquisition transient grow, and slow_cold from ground then locked in 27.9 and 33.9 ns, with the common mode 87 and 109 mV low (receiver bench).
- Fix: none kept. The compensation stays 0.3 pF, and the crossing stands in signoff/pending.

## Planted reset swap not caught after extraction
- Seen: once receiver_core was simulated from its extracted layout, the planted swap of reset and reset_b was no longer caught: no item of lock_typical_drift went from pass to fail (signoff run, clock_receiver configuration, faults).
- Cause: the patch swapped the two nets in receiver_core.sch, and the benches no longer simulate that schematic.
- Fix: the patch swaps them where the assembly drives the core (spice/clock_receiver.spice), which every bench simulates. It is caught again (same run).

## Free-running bench without an operating point
- Seen: at slow_cold the free-running deck stopped with 'timestep too small' on the photodiode before the first time point (model bench, slow_cold).
- Cause: the deck applied the 16 uA photocurrent and the enable from time zero, so the operating point had to solve a loop that oscillates, with the photodiode forward biased.
- Fix: the light ramps in at 0.2 ns, after the operating point.

## Free-running period taken before the common mode settled
- Seen: with the light and the enable both ramped in as in the receiver bench, the free-running period read 1.16 ns at typical and fell still by a few ps each cycle at 30 ns, a loop delay of 290 ps. With the receiver enabled at the operating point it read 1.008 ns (252 ps) from the fifth cycle on (model bench, typical).
- Cause: the common-mode servo starts at enable and needs tens of nanoseconds (case S1 of the design review), and the stage delays follow the common mode.
- Fix: the receiver is enabled at the operating point in the dark, so the servo starts settled, and the light alone ramps in. The delays read 252, 319 and 221 ps at typical, slow_cold and fast_hot (signoff sim, model bench, each corner).

## Sign-off run too long for CI
- Seen: the planted half-width down source reruns the duty_cycle row, 30 receiver runs, on the two workers that signoff gives each of the four faults. At about 75 s a run, the fault alone took about 17 minutes after a 10-minute spec phase (signoff run, clock_receiver), which left no room for the 30-minute aim.
- Cause: the receiver bench held ngspice to a 2 ps step over the whole 82 ns, flat stretches included.
- Fix: a 5 ps step. Against 2 ps, from the same decks, duty moved by at most 0.007 points, the common mode by 0.07 mV, the headroom figures by 0.04 mV and the lock time by 0.2 ps, and a run took 33 to 36 s instead of 75 to 86 s (scratch runs of the composed receiver deck at typical from ground, slow_cold and fast_hot from vdd).

## Lock at 1.03 GHz
- Seen: with the input clock at 1.03 GHz the lock detector asserted lock for one window in twelve (lock_detector bench in the signoff run of e1e4db9, 256 of 3072 reference cycles).
- Cause: at 1.03 GHz a window of 256 reference cycles holds 65.92 divided edges on average, so about one window in twelve holds 65 edges, which the 64 +/- 1 rule counts as lock. The detector does what the rule says.
- Fix: none in the logic. The bench checks at 1.03 GHz that lock never holds for two windows running and is high for at most a quarter of the time, and checks that lock stays low at 66/64 GHz (3.1 % off), where every window holds 66 edges.

## Bench failures read as a crashed run
- Seen: with the planted off-by-one compare, the lock_detector bench gave no value instead of a count of failures (signoff run --only faults on a trial configuration).
- Cause: the bench printed each failed check on a line starting with ERROR, and signoff takes such a line as a failed simulation.
- Fix: failed checks print 'FAILED at', and only a run that cannot finish (a compile error, $fatal, a missing figure) prints 'Error:' and exits non-zero.

## Model locks wider than the transistors
- Seen: the model locks from 10 to 80 uA and from 0.8 to 1.4 GHz at every corner (make model-sweeps on the run of e1e4db9), while the transistors slip at slow_cold at 20 uA and at 1.25 GHz.
- Cause: the model holds one loop delay, taken from the free-running period, and has no headroom or common-mode limit, so it does not see the reset still closed when the next pulse arrives or the common-mode transient.
- Fix: none. The model is judged on duty, where it is within 0.7 points at every corner, and the datasheet says that its lock range must not be read as the receiver's.

## Reset current as a square law
- Seen: a fit of I = k u^2 / (1 + theta u), u = tune - V_t, to the reset current against tune was off by up to 8.5 % between 2 uA and 80 uA, 4 % at the lock point (model bench's DC sweep at typical, fitted in a scratch script).
- Cause: the sink leaves the square law at both ends, in weak inversion below about 0.3 V and through its steering switch above about 0.75 V.
- Fix: the model holds the reset current and both pump currents as tables against tune on a 25 mV grid, read from the block benches, and interpolates them.

## Model parameters not read in Icarus
- Seen: the model stopped with tables of 0, 0 and 0 points, and vvp reported operand width errors, on the first model bench run at typical.
- Cause: the parameter names were read with $fscanf into a string variable and compared in a case statement, which Icarus 13 does not handle.
- Fix: the names are read into a packed vector of 32 characters.

## Pump range on a median threshold
- Seen: the unit test with an up source that conducts over less than half of the tune sweep found a pump range where there was none (tests/test_model_fit.py).
- Cause: the range edges were where each source fell below a tenth of its median current, and the median of a table that is mostly zero is zero.
- Fix: a tenth of the largest current, and a table with no current fails.

## Choke on tune stopped the jitter transient
- Seen: with 1 MH between the lock point's tune source and tune in the netlist, the jitter bench's transient stopped at 20 fs with 'timestep too small' on the lock point's photodiode (signoff sim, jitter bench, typical).
- Cause: the choke sat on tune through the transient as well, where the lock point plays no part. The failure was not traced further.
- Fix: ltune is 1 pH as drawn, so the lock point is unchanged for the loop benches, and the jitter bench raises it to 1 MH with alter after its transient. The cm_servo and dump_follower benches gave 65.07 and 65.49 degrees at typical before and after (signoff sim, each bench, typical).

## Tune noise without the autotune loop
- Seen: with tune free at the lock point, jitter_tune_ps read 1.49 ps at typical and 10.6 ps at slow_cold, so jitter_ps missed its 3 ps at slow_cold (signoff sim, jitter bench, each corner). At slow_cold half of that part lies between 1 and 1.8 MHz and 90 % of it below 5.6 MHz (scratch run of the slow_cold jitter deck with the tune density written out).
- Cause: the lock point holds the output at mid-rail, so the autotune loop is open and the pump's noise current integrates on tune's capacitor down to the bottom of the sweep. In operation the loop, which locks in under 30 ns, holds tune at those frequencies.
- Fix: the tune part is weighted by a first-order loop, (f/ft)^2 / (1 + (f/ft)^2), with ft at 20 MHz. By hand the crossover is near 40 MHz (48 uA of pump current on 0.3 pF against 0.1 mS of reset slope at 32 uA and 50 % duty), and half of it is taken to leave a margin. jitter_tune_ps then read 2.14, 0.27 and 0.20 ps at slow_cold, typical and fast_hot, and jitter_ps 2.79, 1.87 and 2.14 ps (signoff sim, jitter bench, schematic, each corner).

## Common-mode window at 1.08 V (F2 and F3)
The review of the finished receiver found that at slow_cold the first tail and the gate-switched source could not both hold (tail1_headroom, source_headroom), and that the common mode fell about 0.3 V when the loop started switching (input_common_mode). These were the attempts, in order. Runs named `vN` are `signoff sim signoff/clock_receiver.toml receiver --schematic --samples 0 --at tune_start=0,1` at the corners given, with `--out build/vN`.
- Sink steered between in and inb, source always on. The sink no longer dumps into vdd while the reset is open but into inb, where the source, now never switched, cancels it. The total current into the inputs then does not depend on the duty, and no gate charge is lost. This was kept in every attempt below.
- Attempt 1, a capacitive level shift with no DC path (100 fF from in and inb to the pair gates, 50 kOhm to a gate bias). From ground the output stayed low and tune stayed at ground (duty 0 %, 40 slips at slow_cold, v1). Cause: with tune at ground the input sits at the photodiode knee, a DC level that the coupling capacitor does not pass, and the gate-side offset held the output low. Taken back.
- Attempt 2, the same with a DC path of a quarter (150 kOhm from each input to its gate beside the 50 kOhm to the bias). Both rails locked at slow_cold in 15.8 and 12.8 ns, the source kept 0.44 V, but the first tail kept only 0.06 to 0.07 V and the common mode sat 32 to 40 mV low (v2). Cause: the gate bias replica was loaded by the DC path, and the servo's input pair had no headroom at an input common mode of 0.6 V (its tail at 0.05 to 0.1 V in a probed copy of v2). Taken back.
- Attempt 3, kept: a DC level shift. A 0.5 uA PMOS source on each gate, copied from a keeper that stays on while disabled, a 540 kOhm rhigh from gate to input and 100 fF across it, and an NMOS sink of the same current on each input. The input common mode comes from a divider at 0.55 vdd, and the servo's pair is 2/1 um with 50 kOhm of degeneration. On the extracted core the first tail kept 0.21 V and the source 0.38 V in the worst of ten samples at slow_cold from both rails, and the common mode stayed within 8.2 mV of vcm_ref at every corner (signoff run of 3ad21b8, clean clone).
Failures met on the way, each fixed:
- Servo phase margin at 0.6 V input. Without degeneration the margin was 9 to 15 degrees, and 46 to 53 degrees with half the trim bound and 1.9 pF (cm_servo bench, schematic, three corners). Cause: vcm from a 200 kOhm divider with its own capacitor made a pole and zero near 10 MHz with the bias resistors. Fix: 2 pF on vcm, so vcm is still above 0.5 MHz. A resistive up-shift of both servo inputs was also tried and gave 16 to 24 degrees and a reference loaded by 0.5 uA (same bench). Taken back.
- Shift current switched with en. The first tail took 8 to 13 ns to reach 90 % of its current after enable (bias_settle_ns, v7), because the gates needed R times C to take the shift. Fix: the shift current never switches, at 0.5 uA so that the disabled supply stays under 25 uA.
- Return sinks stronger than the shift sources. A 0.15/1 um NMOS on nbias drew more than the 0.5 uA PMOS gave, the disabled common mode sat at 0.16 to 0.2 V, and after enable the servo wound up (common mode +19 to +60 mV, v8). Fix: the return sinks copy the keeper reference Mkn (0.15/3.5 um), the same current that feeds the PMOS diode.
- Source lagging the sink while tune moved. With 0.15 pF on src_bias the source gave 6.8 uA while the sink took 14.6 uA during the ramp from ground, and the common mode dipped 170 to 315 mV (device currents saved from a copy of v9 at typical). Cause: the replica had to charge the capacitor as src_bias moved about 50 mV/ns. Fix: the capacitor is removed.
- Servo slow to unwind after enable from vdd. The sink takes about 90 uA at once while the source needs about a nanosecond, the common mode dipped 190 mV and the servo then overshot by 75 mV and recovered at about 1 mV/ns (device currents from a copy of v10 at fast_hot). Fix: the servo's first stage runs at about 3 uA and the compensation is 0.6 pF. The cm_servo bench gives 63.6 to 66.0 degrees at the three corners and 62.0 degrees at ff, 1.32 V, 0 C with bcs passives (signoff sim, cm_servo bench, extracted core).
- Duty below 47 % in one fast_hot sample (46.77 %, signoff run at 6245cc4, before the pump change below). Cause: the up source's drain voltage (vdd minus tune) moves its current against its copy over the corners, as before, and the samples spread it by about 1 point. Fix: the up-bias copy Mcpn is 3.75 um against the 3.9 um down source. At 3.72 um slow_cold sample 3 reached 53.08 % (signoff sim, receiver bench, ten samples from ground, three corners). At 3.75 um every sample was inside 47 to 53 % (signoff run of 3ad21b8, clean clone).

## Duty still moving at cycle 40 (F4)
- Seen: the last cycle whose ten-cycle duty is more than 1 point from the window's was 42 to 48 in the worst fast_hot samples, from both rails, and 45 at typical from vdd (signoff run of 3ad21b8, clean clone).
- Cause: the duty follows the common mode. From vdd the first troughs are deep, inb rises until the source runs out of headroom, and the common mode dips by about 0.1 V and then overshoots by about 0.1 V while the servo unwinds. The duty moves with it for 20 to 30 ns (ten-cycle duty and common mode read from the receiver runs at typical and fast_hot).
- Attempt 1: the sink's enable switch was delayed about 1 ns by an RC (40 um rppd and 6 by 6 um MIM), so that the source starts first. Typical from vdd settled at cycle 33 instead of 45, fast_hot stayed at 41 (signoff sim, receiver bench, schematic, typical and fast_hot from vdd). Taken back, because it needs the drawn core changed for one corner.
- Attempt 2: a servo with a third of the second-stage current and a third of the compensation, so that it unwinds faster. The settling cycles were 22 to 44 at the three corners, no better, and the margin at ff, 1.32 V, 0 C fell to 57.4 degrees (signoff sim, receiver and cm_servo benches, schematic). Taken back.
- Attempt 3: the pump at one and a half times its current (up source 20.25 um, down source 5.85 um, and both bias copies scaled alike), so that the auto-tune loop's own time constant falls from about 5 ns to about 3.5 ns. The nominal runs settled at cycle 26 from ground and 39 from vdd at fast_hot, and 29 and 23 at slow_cold, with lock in 9.9 to 16.9 ns, for about 29 uW more at typical (scratch runs of the receiver bench on the schematic; the folder was lost with the machine and the ten-sample runs did not finish). From vdd it was no better than the 38 of the present design, because the common mode, not the loop, sets the settling there. Taken back.
- Attempt 4: the reset's servo trim split in halves that inject into in and inb, so that the trim does not pass through the replica. Nominal fast_hot settled at cycle 46 from vdd and 35 from ground (same scratch runs, lost). Taken back.
- Attempt 5: a clamp against servo windup, two 0.3/0.5 um NMOS diodes back to back across the servo's 0.6 pF integrator, which would hold its swing within about a threshold. No figure moved (duty_settle 38, cm_error 5.0 mV, the same to the third digit; copy of the deck of `signoff sim signoff/clock_receiver.toml receiver --corner fast_hot --samples 0 --at tune_start=1` with the clamp added and the servo's nodes saved, run by ngspice). The saved nodes show why: the integrator never swings more than 25 mV, so nothing winds up. Taken back.
- Cause, read from the same run: from vdd the common mode falls 155 mV below vcm_ref at 3 ns, while tune is near vdd and the replica-set source gives less than the steered sink, and then rises 120 mV above it at 20 to 28 ns, as tune reaches its lock value of 0.51 V. The servo's integrator moves from -25 mV to +8 mV over this sweep and its output changes the common mode by about 5 mV per mV, so it lags the sweep and recovers with a time constant of about 12 ns, until about 55 ns. Tune follows the common mode by 22 mV (0.493 to 0.515 V), about 4 points of duty at 0.2 % per mV. The servo's speed is held by its phase margin row (60 degrees, 62.0 at ff, 1.32 V, 0 C). The worst sample of the CI run of 874728f (clean clone, receiver bench, fast_hot sample 4) reads the same: from vdd the common mode peaks 152 mV above vcm_ref at 20 to 24 ns and is back at 56 ns while tune moves 27 mV, settling at cycle 49; from ground it peaks 150 mV above vcm_ref at 12 ns, while tune ramps up, and is back at 44 ns, settling at cycle 42. The design left is one whose source tracks the steered sink over the whole tune span, so that the servo has no sweep to follow: the mismatch it must trim moves with tune today.
- Fix: attempt 11 below.

Further attempts on the same design, each applied to a copy of e9fe4db and not kept. Runs are `signoff sim signoff/clock_receiver.toml receiver --samples 0 --at tune_start=0,1 --at peak_current=40e-6 --at frequency=1e9` at the corner given, on the schematic unless marked extracted, in scratch folders that are not kept. Settling cycles are given from ground and from vdd. On the schematic the present design settles at 29 and 32 at slow_cold and 39 and 39 at fast_hot.
- Cause, measured. A DC sweep of the reset pair alone at ss, 1.08 V, 0 C, with in and inb held at 0.55 vdd, shows the source falling short of the sink by 0.8 uA at tune 0.56 V, 5.9 uA at 0.72 V and 14.4 uA at 1.04 V, because src_bias falls to 0.27 V at the top of the span and the replica leaves saturation while the sink does not. Source and sink currents saved from the extracted fast_hot run from vdd (Ctune 0.2 pF, attempt 7) show the same in the receiver: the source gives 5 to 11 uA less than the replica sets while tune is above about 0.8 V, the common mode falls 300 mV at 1.6 ns, as src_bias leaves its disabled level, and is still 70 to 160 mV low from 3 to 6 ns, and the servo's net trim moves from +0.5 uA, its value in lock, to -6.4 uA at 14 ns. As tune falls that trim becomes excess, the common mode rises to +120 mV at 18 to 22 ns and is back by 50 ns, and the duty follows it by about 1 point. The servo's integrator swings only about 30 mV, so this is the servo following a mismatch that moves with tune, not windup.
- Attempt 6: source and diode 8/0.5 um. The DC shortfall at the top of the span halves (7.1 uA at 1.04 V, 4.8 uA at 12 um). Settling 31 and 31 at slow_cold, 39 and 38 at fast_hot, no better alone. The servo's margin at typical fell from 64.7 to 62.7 degrees (cm_servo bench, extracted, with attempt 7's tune capacitor, which the lock point does not see).
- Attempt 7: Ctune 0.2 pF instead of 0.3 pF, so that the auto-tune loop near lock is 1.5 times faster, with the jitter bench's tune weighting moved to half the new crossover (30 MHz). Settling 28 and 23 at slow_cold, 31 and 31 at fast_hot. Extracted with the ten samples: 28 to 31 and 20 to 34 at slow_cold, 25 to 30 and 33 to 40 at typical, 27 to 36 and 30 to 44 at fast_hot. From vdd the duty still follows the common-mode lobe above. Jitter at slow_cold 2.69 ps (tune part 2.02 ps) with the 30 MHz weighting. Left at 20 MHz the tune part reads 2.88 ps and the estimate 3.49 ps (with attempt 8's source), so this figure rests on the hand-set crossover that a measured one must replace. The lock ripple of dump against tune grows from about +/-27 to +/-33 mV.
- Attempt 8: attempt 7 with the source and diode at 12/0.5 um. Extracted with the ten samples the settling is 26 to 41 and 29 to 37 at fast_hot, 28 to 41 and 34 to 40 at typical, and 30 to 40 and 24 to 37 at slow_cold, so two samples from ground still miss by one cycle, and the servo's margin falls to 61.0 to 61.6 degrees at the three corners and to 58.2 degrees at ff, 1.32 V, 0 C with bcs passives, and the jitter estimate rises to 2.95 ps at slow_cold because the wider source adds noise on inb (open part 1.71 ps against 1.50 ps). At 8/0.5 um the margin at that crossing is 60.0 degrees. At 16/0.5 um the source overshoots instead, with the common mode 240 mV high during acquisition at fast_hot. Not kept: it trades a project row for the servo's binding row at a crossing and the jitter row's margin.
- Attempt 9: the pump at 1.5 times its current (up source 20.25 um, down source 5.85 um, both copies scaled) with Ctune 0.3 pF. Settling 29 and 28 at fast_hot, 25 and 35 at typical, but the jitter estimate at slow_cold reads 3.34 ps (tune part 2.83 ps with the 20 MHz weighting), and dump_follow from vdd grows to 119 to 132 mV. Ctune 0.15 pF gave 25 and 26 at fast_hot and 24 and 31 at typical with the same ripple penalty. A faster loop shortens the settling but does not remove the lobe.
- Loop speed, measured. A 10 fC kick on tune at 90 ns in copies of the slow_cold deck from ground (10 uA for 1 ns, ngspice, extracted core) decays with a time constant of 3.0 ns at 0.3 pF and 1.7 ns at 0.2 pF, cycle by cycle, so the auto-tune loop crosses over near 53 MHz today and 94 MHz at 0.2 pF. The first is above the plan's 50 MHz, and at the second the one-cycle delay costs about 34 degrees, so a loop faster than attempt 7's is not available, and the loop's own speed is not what holds the duty for 20 ns after lock. While the duty is far from 50 % the pump slews at I (2D - 1) / C, and the duty then follows the common-mode lobe. The jitter bench's tune weighting at 20 MHz sits below half the measured crossover (26 MHz), so it reads high.
- Attempt 10: the servo held off for the first 12 ns after enable (copies of the fast_hot decks with a delayed enable on the servo alone, run by ngspice). Settling 44 and 43 against 39 and 39: the servo starts from its disabled state and still has to build the trim of the tune it then sees.
- Cascoded copies, DC sweep only (the reset pair's devices with 4/0.3 um NMOS cascodes at 0.75 V under the sink and the replica, and 8/0.3 um PMOS cascodes at vdd less 0.75 V under the source and the diode, the diode cascoded wide-swing, in and inb held at 0.55 vdd). The copies match within 0.4 uA up to tune 0.55 V at ss, tt and ff, but above about 50 uA the two stacks no longer fit between the rails: src_bias falls to 0.21 to 0.33 V, the replica's cascode drops out first, and the source falls 15 to 20 uA short at the top of the span, worse than today. Not tried in the receiver.
- Design left: copies at equal drain voltages. The PMOS source and diode must see the same source-drain voltage (a cascode pair with the diode cascoded wide-swing), and the sink and replica must see the same drain voltage over the whole span, which src_bias cannot give the replica above about 50 uA, with or without cascodes, unless the reset current range stops short of the top of the span or the source's diode drops less. Widening the source alone moves the servo's non-dominant pole at src_bias, which is why attempt 8 costs margin.

Attempt 11, kept (037027e). Scratch runs are copies of the decks of `signoff sim signoff/clock_receiver.toml receiver --samples 0 --at tune_start=0,1 --at peak_current=40e-6 --at frequency=1e9` at 2e97acc with the schematic core and one block swapped, run by ngspice and measured by analysis/receiver_figures.py. The schematic settles at 31 and 23 at slow_cold, 32 and 43 at typical and 40 and 41 at fast_hot, from ground and from vdd.
- Split of the copy error (DC sweeps of the reset pair alone, in and inb at 0.55 vdd). The replica against the sink gives -11.2, -18.4 and -24.4 uA at the top of the span at ss, tt and ff, and the source against the diode only -1.6 to -2.4 uA. The steering switches, gated at vdd, work as cascodes and hold the sink's drain at vdd less their gate-source voltage (0.31 to 0.23 V at ss), while the replica's switch sits in triode under src_bias (0.28 V at ss with tune at vdd), so the replica's drain is about 0.05 V lower.
- An ideal replica, its switch's drain held at the mean of in and inb by a controlled source and its current taken from src_bias, settles at 31 instead of 43 at typical from vdd, but stays at 40 and 41 at fast_hot. An ideal source, a controlled copy of the diode's current, moves nothing. So the replica alone does not close the row.
- Servo start-up, read from the fast_hot run from ground with the ideal replica and the servo's nodes saved. While disabled out1 and mirror1 sit at vdd. At enable both fall about 0.4 V together through the 0.6 pF between them, and mirror1 carries the gates of M3 and M4 where out1 carries none, so out1 ends 11 to 13 mV below mirror1. That sets the trim toward more source current while tune and the sink are still near zero, and the common mode rises to +124 mV at 11 ns (the source gives about 6 uA into inb) and has not recovered when the loop locks. The integrator then moves at about 1.5 mV/ns, so the lobe lasts 20 to 30 ns. It is the same at slow_cold (13 mV).
- PMOS gate loads of 4/1 um on out1 (gate on out1, the rest on vdd) let the two nodes fall together. With two of them the nodes stayed within 2 mV of each other for the first 8 ns at slow_cold from ground, against 12 mV without, and with the 0.3 pF tune capacitor the settling is 37 and 44 at fast_hot and 35 at typical from vdd. The fast_hot run from vdd is then held by the auto-tune loop's own approach: tune closes its last 20 mV with about 5 ns per e-fold, about 0.26 points of duty per mV in the ten-cycle block.
- With 0.2 pF of tune capacitor as well (attempt 7's), the settling is 33 at fast_hot from vdd, 25 at typical from vdd and 30 at slow_cold from ground with one load (the runs made), and 30 and 34, 28 and 27, and 32 and 21 at fast_hot, typical and slow_cold with two. One load gave the lower figures where both were run and is kept. With one load the nodes still part by about 5 mV in the first 6 ns at the three corners (copies of the receiver decks of the signoff run at 037027e from ground, servo nodes saved), half the offset without it, where two loads keep them within 2 mV. The two-load choice settled no earlier in the runs made, so the one-load figures are what the rows carry. The tune capacitor alone gives 33 and 32, 29 and 36, and 29 and 23.
- Extracted with the ten samples (signoff sim, receiver bench, each corner, on the work tree with one gate load and 0.2 pF, before the follower change below): duty_settle at most 37 at typical (from vdd, sample 5), 32 at slow_cold and 33 at fast_hot, lock within 20.9 ns, and duty 47.84 to 52.56 %. The servo's margin rises to 65.8, 68.0 and 63.7 degrees at typical, slow_cold and fast_hot (cm_servo bench). The jitter estimate at slow_cold is 2.64 ps with the hand-set tune weighting moved to 30 MHz with the capacitor (tune part 1.95 ps), against 2.69 ps in attempt 7.
- Failure on the way: with the faster tune the dump follower lagged 104.1 mV at slow_cold from vdd (sample 4) against 100 mV, because tune now falls from vdd 1.5 times faster while the 0.39 pF hold on dump stayed. A smaller hold alone follows better but costs margin (14 by 14 um: 93.4 mV, 59.8 degrees at fast_hot). A series rppd adds a zero near the crossover: 12 by 12 um with 3.4 squares gave 86.3 mV and 69.4 degrees, 11 by 11 um with 4 squares 83.2 mV and 67.5 degrees, and 10 by 10 um with 4.5 squares 80.7 mV and 64.6 degrees (dump_follower bench decks with the follower swapped, and the receiver deck of that sample). A tail at 1.5 times gave 83.3 mV for about 40 uW more. Kept: 11 by 11 um with 4 squares of 1 um rppd, about 1 kOhm.
- Figures of the kept design (signoff sim at 037027e, extracted core, ten samples, both rails): duty_settle at most 37, 32 and 33 at typical, slow_cold and fast_hot; dump_follow at most 81.5, 87.6 and 90.0 mV; dump_follower margin 72.5, 75.9 and 67.5 degrees; model_duty 0.85 pp at fast_hot.
- Worst samples of the signoff run at 037027e, read as ten-cycle duty, common mode and tune. At typical from vdd (samples 5 and 9, cycle 37) the replica's lobe is still there: the common mode peaks 135 and 122 mV above vcm_ref at cycles 16 to 19, the duty overshoots by 1.4 and 1.3 points at cycles 28 to 31, and it is back within 1 point at cycle 37, three cycles inside the row. The worst fast_hot sample from ground (sample 6, cycle 32) settles with the loop, its common mode 11 to 27 mV high from its own offset. The largest dump_follow at 40 uA, fast_hot sample 10 from ground (90 mV), is at 6 to 8 ns while tune is still under 0.07 V, as before. In lock the smaller hold gives dump 39 mV of ripple either side of tune at fast_hot, and -35 to +59 mV at slow_cold sample 4 from vdd, against about +/-27 mV with the 0.39 pF hold.
- Cost at the crossings (`make crossings` at 037027e). tune_overshoot reads 22.3 % from vdd at ss, 1.08 V, 0 C with bcs passives against 20 %, where it read 18.8 % with 0.3 pF. The waveform shows why: while tune falls from vdd the strong reset cuts the output pulses so short that reset swings fully but out, with its 20 fF load, stays below mid-rail, at 0.23 to 0.35 V, for two cycles at 9 and 10 ns, so the pump sees the output low for 2.5 ns and tune falls at its full rate past its lock value. Copies of that deck with the drawn tune capacitor at 11.7, 12, 12.3, 12.6 and 13 um read 18.7, 19.8, 23.7, 20.3 and 15.5 %, so the figure follows where the lost pulses fall and not the capacitor. A direction left is to drive the pump from a node that swings with the reset rather than from out, with the pump's ratio centred again for it. It was not tried, and the row stands in signoff/pending. At the same crossing dump_follow reads 107 and 127 mV (503 and 110 mV before 3ce6902), and at ff, 1.32 V, 85 C with wcs passives the input common mode is 15.8 mV off from vdd (39.2 mV before), where the replica's lobe has not decayed by the window. duty_settle is met at every crossing (at most 40, and 24 to 31 with the samples at ff, 1.32 V, 0 C and ff, 1.32 V, 85 C with wcs passives).
- Light loss and a second enable, checked at 037027e on copies of the receiver decks of that signoff run, run by ngspice for 141 cycles: the photocurrent gated off from 40 to 60 ns, or en low from 40 to 60 ns, at the three corners from both rails. In every run the last 40 cycles hold one output edge per input pulse with at most 0.0023 UI of drift, and lock is back 9.6 to 11.9 ns after the light returns and 3.6 to 7.8 ns after en rises again (measured with analysis/receiver_figures.py's pairing on the pulses after 60 ns). No row holds these runs.
- The 20 uA stretch row slips 24 cycles at slow_cold, against 18 before (signoff run at 037027e). The loop delay there is 509 ps and tune overshoots 28.5 % of its travel. The stretch row was not worked on further.

## Dump follower over the tune span (F5)
- Seen: with the NMOS-input follower, dump was up to 498 mV from tune between 5 ns after enable and the end of the run at slow_cold from ground and 280 mV at fast_hot, and 120 to 230 mV from vdd, where dump started at ground (signoff run of 3ad21b8, clean clone).
- Cause: the NMOS pair cannot follow tune below about 0.45 V, and tune passes through that range from ground. From vdd the follower had to slew dump from ground after enable.
- Attempt 1: a single-stage follower with a PMOS and an NMOS input pair and a switch that hands the tail from one to the other. It followed within a few mV from 0.15 to 1.05 V at DC but lagged 292 mV at ss in a scratch transient and 294 and 833 mV in the receiver at slow_cold from ground and from vdd (signoff sim, receiver bench, slow_cold). Cause: a class-A output gives at most four times its tail, and at slow_cold the follower must give the pump's 24 uA and about 18 uA more to move 0.39 pF with tune. Not kept.
- Attempt 2: the NMOS follower with a mirrored PMOS half in parallel, both summing their output currents on dump, a 1.4 kOhm zero in series with the hold capacitor, and dump parked on tune through a transmission gate while disabled. The margin was 92 to 97 degrees, and dump stayed within 37 to 123 mV of tune (signoff sim, receiver bench, extracted core, three corners, both rails), but the power at typical rose from 1353 to 1455 uW, and dump sat 36 mV below tune in lock at typical. Cause: where the two pairs hand over (near 0.45 V at slow_cold), both have little gm, and that is where tune ramps and locks. Attempt 3, the same with lower-threshold pairs and half the PMOS current, was worse (up to 248 mV). Neither was kept.
- Kept from attempt 2: the parking of dump on tune while disabled, which costs no supply current. From vdd dump then stays within 82 to 118 mV of tune (same bench).
- Figures of the present design, nominal: 496 mV at slow_cold from ground, 98 mV from vdd, 78 mV at fast_hot from vdd (signoff sim, receiver bench, extracted core, --samples 0, at 1956d78). In the worst sample of the CI run of 874728f (slow_cold sample 4) dump stays near ground while tune ramps from ground to 0.52 V, 507 mV apart at 19 ns, and slews to tune by 26 ns; from vdd the follower lags 72 to 97 mV while tune falls, and in lock dump sits 5 mV below tune with 30 mV of ripple.
- Attempt 4, dead-band boosters beside the NMOS follower. Each booster is a small pair (about 3 uA) with a 1:2 mirror load, so that its high-impedance output sits at a rail while dump is within about 30 mV of tune and swings to turn on an output device beyond that: a PMOS pair whose output drives an NMOS device and a 1:4 PMOS mirror sourcing into dump, and a PMOS pair whose output drives an NMOS device sinking from dump directly. The standing cost is the two pairs and a bias branch, and the peak current is set by the output devices. In copies of the receiver decks of the nominal runs above with the boosters added to the follower (run by ngspice), dump_follow fell from 496 to 152 mV at slow_cold from ground, with 7 uW more, and stayed at 98 mV from vdd, and 61 mV at fast_hot from vdd. From ground the error was the boosters' dead band and lag during the ramp (-65 to -152 mV, tune 0.07 to 0.43 V). From vdd neither booster helped: the sinking booster's PMOS pair is out of range with tune above about 0.5 V at slow_cold, so the class-A follower alone pulled dump down, 85 mV above tune.
- Attempt 4b, the same with the sourcing booster twice as strong (2 um device, 1:8 mirror) and a third booster with an NMOS pair that sinks from dump through a PMOS device and a 1:4 NMOS mirror. From vdd dump_follow fell to 72 mV at slow_cold and 61 mV at fast_hot, but from ground dump went into a limit cycle of about 30 ns between the sourcing and sinking boosters, 270 to 340 mV peak over cycles 24 to 80, with 150 uW more (same decks). Cause: each booster has two poles near the origin (its high-impedance output and dump on its capacitor) and no zero, and with four times the gain the sourcing booster overshoots the dead band into the other's. Neither was kept. The open point is the boosters' compensation: a capacitor from each booster's output node to ground that makes it the dominant pole well below the pole of the output device on dump, or a smaller output gain with a wider dead band, and the lock-point stability bench run with the boosters in place.
- Attempt 4c, 4b with a MIM capacitor from each booster output to its off rail. At 5 by 5 um the limit cycle was gone (dump 24.8 mV from tune over cycles 41 to 80) and dump_follow was 62 mV at slow_cold and 48 mV at fast_hot from vdd, but from ground the slower boosters lagged and then overshot, -240 mV at 13 ns and +342 mV at 16 ns as tune passed 0.24 to 0.43 V. At 3 by 3 um and at 2 by 2 um the limit cycle came back (403 and 422 mV); at 3 by 3 um with the sourcing booster back to its first strength it held in lock but lagged to 227 mV from ground (same decks, slow_cold from ground). Not kept: the boosters need a loop designed for them, with the swing of gm as each turns on, not capacitors chosen by trial.
- Attempt 5, both inputs of an 8/0.2 um NMOS pair on a divider to a switched vdd, two equal 0.5 MOhm rhigh resistors each bypassed by a 6 by 6 um MIM, so that each gate sits at the mean of its input and vdd, with a return resistor from tune to vss through a switch, 12/0.3 um PMOS loads and output mirrors whose diodes carry rppd in their sources, so that the output current grows faster than the input. Nominal dump_follow was 73 to 100 mV at the three corners from both rails, with 85 uA of standing current, but 108 to 116 mV in the worst of ten samples at fast_hot and slow_cold (scratch runs of the receiver bench on the extracted core, not kept). The divider's current into tune is cancelled by the return resistor at one tune only, so 100 to 300 nA reached tune in lock, which raised the duty by 0.4 to 0.7 points and pushed one fast_hot sample to 46.72 %, outside the duty_cycle row. Not kept.
- Attempt 6, a second NMOS pair beside the present one, its inputs shifted up through PMOS source followers so that no current reaches tune, and one tail steered between the pairs by a PMOS pair on tune. At slow_cold dump did not follow (609 mV from ground, 484 mV from vdd, copies of the receiver decks run by ngspice). When tune is high the followers run out of headroom, the shifted pair's gates reach about 1.0 V and its devices fall into triode below loads near 0.45 V, so it shorts the two load nodes through its tail. The followers' bias also took about 10 ns to settle after enable. Not kept.
- Attempt 7, attempt 5 with its leak cancelled. Each divider top is fed through a 4/0.5 um PMOS sense diode, and a PMOS copy of the tune-side diode drives a self-cascoded NMOS mirror that sinks the same current from tune, with a dummy copy on the dump side; the pair is 16/0.2 um and each gate takes 0.27 of its input. The leak over tune 0.4 to 0.7 V fell to 4 to 82 nA (DC sweeps with dump held at tune), and nominal dump_follow was 52 to 111 mV, but 100 to 128 mV in the worst of ten samples at fast_hot and slow_cold, duty_settle rose to 42 to 46 nominal and 49 in samples, and the fast_hot samples' duty moved by up to 1.1 points against the present follower (copies of the receiver decks on the extracted core with the follower swapped, run by ngspice and measured by analysis/receiver_figures.py; the copy reproduces signoff's 276.2 mV at fast_hot with the present follower). The sense and copy path settles in tens of nanoseconds, so it moves tune while the duty settles, and the sense diode takes 0.3 to 0.4 V from the divider top at slow_cold. Megaohm dividers instead (5 MOhm halves) cut the leak to 21 to 65 nA, but the rhigh's substrate capacitance, about 160 fF at each gate, spoils the MIM divider's step response, so the gates start low after enable (249 mV at slow_cold from ground, and 46.6 % duty at fast_hot from vdd). Not kept.
- Analysis. At slow_cold a PMOS pair with its well on its sources works up to gates of about 0.54 V (1.08 V less 0.44 V of source-gate voltage at 2 uA on 8/0.5 um, less about 0.1 V for its tail). The present NMOS pair (2/0.2 um at 5 uA) needs about 0.45 V, but an 8/0.5 um device at 2 uA needs only 0.40 V with 0.1 V left for its tail (DC runs at ss, 0 C), so wide pairs in weak inversion overlap from about 0.40 to 0.54 V, below where tune locks (0.51 to 0.62 V), which the handover of attempts 2 and 3 did not. A resistive shift from tune leaks onto tune unless its resistors are several megaohms, with their substrate capacitance inside the follower's loop, and a source-follower shift must drop out of the signal path at the top of the span without loading the pair's outputs.
- Attempt 8, kept. A PMOS pair (8/0.5 um, weak inversion, well on vdd) beside the 4/0.2 um NMOS pair, with one tail of about 18 uA on nbias that a third NMOS device, gated by nbias itself, steers through a 1:1 PMOS mirror to the PMOS pair once tune falls below about nbias. The PMOS pair's drains sit on NMOS diodes that fold 2:1 into the opposite PMOS loads, so both pairs drive the same 4x source and 4x sink, and the sink has no cascode, so that it still sinks with dump near ground. The total tail does not change with tune, so the standing current is about that of the old follower, and the tail is on nbias, which stays alive while disabled, so the NMOS path is ready at enable. Failures met on the way, each in copies of the receiver decks on the extracted core with the follower swapped (run by ngspice, measured by analysis/receiver_figures.py):
  - Two wide 16/0.5 um pairs on one steered PMOS tail: from vdd dump stayed at the rail for 12 ns (281 mV at typical). The wide NMOS pair's tail node sits so high with tune near vdd that the pair falls into triode under its loads. The 4/0.2 um pair, whose higher threshold keeps its tail node lower, fixed it.
  - Wells of the PMOS pair on its tail node: the well capacitance took 8 ns to charge after enable. The wells are on vdd.
  - A divider from vdd for the steering reference: its rhigh took 20 ns to settle after enable (493 mV at slow_cold from ground). The reference is nbias.
  - A dump 60 to 130 mV above tune with tune below 0.1 V: the cascoded sink had no headroom with dump near ground, so the source's standing current pushed dump up. The sink is a single device.
  - Disabled supply 25.17 uA at fast_hot (limit 25): the loads, pulled to vdd while disabled, leaked 0.36 uA through the 8/1 um fold devices. A switch on en under the folds brought it back to 24.82 uA (disabled bench, fast_hot).
  - model_duty at 1.02 pp against 1 pp at fast_hot (CI run of abda59c, clean clone). With the sink at 4x, dump sat about 3 mV below tune in lock, where the old follower held it about 3 mV above, so the steering charge raised the transistors' duty at fast_hot from vdd by 0.15 points, to 49.30 %, while the model, which settles more slowly from vdd there, reads 48.28 %. The sink at 3.6x puts dump back on tune in lock and the duty back to the old follower's, 48.63 and 49.17 % from ground and from vdd (copies of the fast_hot decks).
- Figures of the kept design at 3ce6902 (signoff sim, receiver bench, extracted core, nominal and ten samples, both rails): dump_follow 78 and 60 mV nominal and at most 84 and 72 mV over the samples at fast_hot, 61 and 80 and at most 71 and 93 mV at slow_cold, 48 and 72 and at most 61 and 82 mV at typical, from ground and from vdd. In lock dump sits within -22 to +26 mV of tune. The duty is within 0.05 points of the old follower's, power at typical is 1354 and 1361 uW against 1346 and 1352 uW, the dump_follower bench gives 66.0, 67.7 and 64.1 degrees at typical, slow_cold and fast_hot, the disabled supply is 24.82 uA at fast_hot, and model_duty is 0.89 pp at fast_hot (signoff sim of the dump_follower, disabled and model benches).

## Dump follower margin below the lock tune (F7)
- Seen: with tune held at 0.15, 0.30 and 0.45 V and the pump's sense input high and low, the follower of bcf6c05 kept 9.3, 15.1 and 17.2 degrees at typical, slow_cold and fast_hot, worst at 0.30 V with the sense input high, (signoff sim, dump_follower bench at 5662d42), and 59.4 degrees at fast_hot with tune at 0.80 V (the same bench with the row's 0.80 V entries and the old follower's netlist). The crossover was 220 to 260 MHz. The lock point alone gave 66.9, 70.3 and 62.1 degrees. The bench had read 72.5, 75.9 and 67.5 degrees there by voltage injection, which reads 5 to 6 degrees high at this break because the follower's input gates are not light against dump, so both loop benches now use Tian's double injection.
- Cause: the PMOS pair reached dump through its NMOS diodes and the 2:1 folds into the PMOS loads, and its tune side also through the left load and the sink's diode, four nodes against the NMOS pair's two. With tune at 0.30 V at typical the diode node held 80 fF (the 4/1 um diode and the 8/1 um fold) against 96 uS, a pole at 192 MHz, and the load nodes sat at 400 to 530 MHz (the 12/0.3 um source's gate). These were read by injecting a current at each node with the loop opened by 1 MH, in scratch copies of the bench. Where both pairs conduct (0.3 to 0.45 V) the loop gain is highest at fast_hot, 1.4 to 2.2 dB above the NMOS region's in the attempts below, and at slow_cold the same span has the least gain. The tail also falls into triode while it is steered to the PMOS pair (10 to 12.5 uA with its drain at 54 to 100 mV, against 16 to 22 uA at the lock tune).
- Attempts. Each was run in scratch copies of the dump_follower deck with the follower's netlist swapped (tune held from 0.1 to 1.0 V, sense input low, mid-rail and high, Tian's method), and the promising ones by signoff sim of the receiver bench in a scratch worktree with the netlist swapped, nominal and ten samples from both rails. Margins are the least at typical, slow_cold and fast_hot.
  1. Diodes and folds at 1.2/0.3 and 2.4/0.3 um: 33.5, 40.3 and 28.3 degrees. The fold pole moved to about 900 MHz, but the crossover rose to about 400 MHz and the load nodes then set the margin.
  2. Folds at 1:1 with 0.15 um output mirrors: 65.7, 71.0 and 58.2 degrees, but the PMOS side's gain halved and dump lagged 131 mV at slow_cold from ground (receiver, nominal).
  3. A larger hold (12.5 by 12.5 um) behind 5.5 squares, with a 3.6/0.3 um PMOS pair, 0.2 um folds and output mirrors of half width: 69.6, 75.6 and 63.0 degrees, but 86 mV at slow_cold from vdd, from the larger step that each pump switch puts across the resistor. With the folds at 1.6:1, the hold at 12 um and 4.5 squares, 96 mV at slow_cold from ground, where the lower gain lets dump lag the ramp.
  4. The PMOS pair's tune side sinking dump directly, with the PMOS tail mirrored 2:1: 59.5, 63.6 and 53.5 degrees, and 93 mV at slow_cold from ground. Near 0.45 V at slow_cold the doubled PMOS tail runs out of headroom. With the old output mirrors dump sat 39 mV under tune there with the sense input high, against 18 mV before.
  5. The direct sink with 0.8/0.2 um diodes, a 4.8/0.3 um pair, half-width output mirrors at 0.3 um, a 1.25 times tail and a 0.25 pF hold behind 5 squares, found by a coordinate search over the sizes on the held-tune deck: 72.1, 76.3 and 66.1 degrees, but 103 mV in slow_cold sample 1 from ground, against 70 mV nominal. Devices of 0.16 um2 mismatch too much.
  6. As 5 with 1.2/0.3 um diodes, a 13 um hold and a 1.5 times tail: 70.5, 74.5 and 65.7 degrees and at most 71.8, 87.2 and 79.2 mV with the samples, but 30 uW more at typical, and with tune at 0.9 V and above at slow_cold the half-width loads left the NMOS pair no headroom (no crossover with the sense input low, 143 mV of error at 1.0 V with it high).
  7. As 6 with the tail as before and the PMOS tail mirrored 2:1: 65.8 to 69.0 degrees at fast_hot, but 95.7 and 97.5 mV in slow_cold sample 4 from vdd.
  8. A steering device and NMOS pair two to four times wider, so that the tail stays saturated: 13.4 to 15.7 uA while steered, but no more margin (0 to 5 degrees less), because the crossover rose with the current.
- Fix, kept at 9bc930d: the PMOS pair's tune side sinks from dump through a 7.92/0.3 um device at 6.6:1 to its 1.2/0.3 um diode, in place of the fold into the left load, so that each pair reaches dump through three mirror nodes. The feedback side folds 2:1 into the right load (1.2/0.3 and 2.4/0.3 um), the pair is 4.8/0.3 um, the PMOS loads and output sources are 0.2 um long at their old ratios (2.5, 5 and 10 um wide), the tail is 3/0.5 um (about 22 uA), the sink is 3.8 times the left load, and the hold is 13 by 13 um (0.25 pF) behind 5 squares of 1 um rppd (1.35 kOhm). The sink at 3.8 times puts dump about 4 mV lower at the lock point than at 3.6 times, which raises the transistors' duty at fast_hot by 0.08 points, so model_duty reads 0.82 pp where 3.6 times gave 0.90 pp (signoff sim, model bench, fast_hot).
- Figures of the kept design (signoff run at 9bc930d in the work tree, extracted core): dump_follower_acquisition at least 70.7, 75.5 and 64.8 degrees (worst at 0.30 and 0.45 V), dump_follower_stability 92.0, 97.7 and 86.5 degrees, dump_follow at most 69.7, 82.0 and 87.9 mV with the samples against 81.5, 87.6 and 90.0 mV before, duty 47.84 to 52.61 % against 47.84 to 52.56 %, duty_settle at most 35, 32 and 32, lock within 20.9 ns, power 1380 uW at typical against 1363 uW, model_duty 0.34, 0.51 and 0.82 pp, disabled supply 24.82 uA at fast_hot. A sweep of the scratch deck from 0.05 to 1.0 V with the sense input low, mid-rail and high gave at least 70.7, 75.4 and 64.0 degrees (the last at 0.35 V, sense high), and at slow_cold the follower keeps a crossover up to tune 1.0 V.
- Whole receiver by the same method (scratch deck: the assembly of spice/clock_receiver.spice with the gain stages and buffer on the inputs, the core's sense input and reset lines held from sources with the reset open, no light, tune held, broken at the follower's feedback input, on the cells of the signoff run at 9bc930d). With the old follower's netlist it gives 9.6 and 15.0 degrees at typical with tune at 0.30 V and the sense input high and low, 32.7 and 20.5 degrees at 0.15 V, and 17.3 degrees at fast_hot, 0.30 V, sense high. With the kept follower, tune at 0.15, 0.30, 0.45, 0.55 and 0.80 V and the sense input high and low, it gives at least 70.5, 75.3 and 64.6 degrees at typical, slow_cold and fast_hot, within 0.3 degrees of the dump_follower bench.
- Waveforms read (signoff run at 9bc930d): in fast_hot sample 10 from ground, the worst of dump_follow (87.9 mV), dump sits 88 mV above tune from 4 to 7 ns while tune still rests at ground before the pump moves it, then follows the ramp within about 50 mV. In slow_cold sample 4 from vdd (82.0 mV) dump lags the falling tune, and the largest error is a step at a pump switch at 9.4 ns near the lock tune. In slow_cold sample 1 from ground (80.0 mV) dump lags the ramp most at 14 ns with tune at 0.44 V, where both pairs conduct. In lock dump ripples about 40 mV either side of tune at every corner.
- Seen on the way: the 1.25 GHz stretch row now slips 2 cycles at slow_cold from ground in the nominal run. There the locked phase sits 0.81 UI after the light edge, 0.19 UI from the next window, with a loop delay of 415 ps (0.52 T), and the phase rings by 0.1 to 0.2 UI while tune settles. With the ten samples (signoff sim, receiver bench, slow_cold, 1.25 GHz, from ground) the follower of bcf6c05 slipped in 3 samples and drifted 0.11 UI in a fourth, this one slips in 5, and attempt 6 also in 5 while its nominal run held. The row was therefore met on the nominal sample alone before, and it stays a stretch row that gates nothing.
- Seen at the crossings (`make crossings` on the circuit of 9bc930d): dump_follow at ss, 1.08 V, 0 C with bcs passives is now 77 and 81 mV, inside 100 mV, where it was 107 and 127 mV. tune_overshoot there from vdd reads 25.1 % against 22.3 %, with lock at 17.9 ns against 11.8 ns (signoff sim of the crossing, both followers). The waveforms part after 12 ns, when tune turns back up from its lowest point and the output first switches every cycle, and the new follower's tune rings once more before it settles.

## Servo margin with the gain stages on the input (F8)
- Seen: with the gain stages and buffer on in and inb as the assembly loads them, the input balanced and the loop broken at cm_sense by Tian's method, the servo kept 57.1, 59.0 and 58.2 degrees with the reset closed (32 uA) and 55.8, 56.5 and 58.2 degrees at the averaged lock (both steering switches on, 16 uA) at typical, slow_cold and fast_hot (signoff sim, cm_servo bench at 2f6d023). The bench had read 63.4 to 65.1 degrees without the stages. At the crossings the same bench gave 52.7 degrees at ff, 1.32 V, 0 C with bcs passives (scratch copies of the crossing decks with the old servo).
- Cause: the first stage's input network (the 100 fF level-shift capacitors into the pair's gates, the shift sources and the return sinks) loads in and inb and moves the loop's second pole down, which costs about 5 degrees near the 10 to 12 MHz crossover. The compensation had been set on a lock point without the stages.
- Attempts, each on the cm_servo deck at the three corners and on the receiver run at ff, 1.32 V, 85 C with wcs passives from vdd, where input_common_mode read 14.2 mV (a listed miss), in scratch copies of the signoff run folders with the servo's netlist swapped. A change that worsens that figure by over a tenth is not kept.
  1. A 0.5 by 13 um rppd (6.7 kOhm) in series with the 0.6 pF: 69.5 to 74.4 degrees, but 17.9 mV at that crossing. The common-mode lobe after acquisition peaked lower (96 against 117 mV) but its tail decayed more slowly, where the less damped loop had undershot.
  2. 0.6 pF behind 3.3 and 5.7 kOhm: 63.4 and 66.9 degrees at least, 16.4 and 17.4 mV.
  3. 0.49 pF behind 5.7 and 6.7 kOhm: 63.7 and 66.9 degrees, 9.7 and 10.8 mV.
  4. 0.39 pF behind 6.7, 8.3 and 10.3 kOhm: 60.8, 63.5 and 66.9 degrees, 3.3, 4.5 and 5.9 mV. 0.44 pF behind 8.3 and 10.3 kOhm: 66.9 and 70.5 degrees, 8.1 and 9.3 mV.
- Fix, kept at 8ad03d8: C1 is 16 by 16 um (about 0.39 pF) behind Rz, 0.5 by 20 um rppd (about 10.3 kOhm), a zero near 40 MHz. The crossover rises to 15 to 19 MHz, so the trim built during acquisition unwinds sooner.
- Figures of the kept design (signoff run of signoff/clock_receiver.toml at 8ad03d8 in the work tree, extracted core): cm_servo_stability 66.8, 67.3 and 69.8 degrees, the averaged lock being the lesser state, and 68.3, 69.8 and 70.0 degrees with the reset closed. Every row of the run is met. duty_settle is at most 33 against 35, the common mode with mismatch -9.8 to 14.6 mV against -11.1 to 22.5 mV, duty 47.73 to 52.53 % against 47.84 to 52.61 %, model_duty 0.35, 0.53 and 0.87 pp against 0.34, 0.51 and 0.82 pp, and jitter 1.94, 2.76 and 2.28 ps against 1.92, 2.67 and 2.27 ps (reset part 0.57 against 0.55 ps at typical, and the slope at slow_cold 1.23 against 1.25 V/ns). make crossings on this circuit: 63.9 to 73.7 degrees at the five crossings, input_common_mode at ff, 1.32 V, 85 C with wcs passives 5.9 mV from vdd, so it left pending; jitter at ss, 1.08 V, 0 C with bcs passives 3.73 against 3.67 ps, tune_overshoot there 24.8 against 25.1 %, and the first tail 0.152 against 0.153 V.
- Not covered: the enabled receiver without light, the reset open and tune at 0.03 V, gave 44.8, 44.6 and 49.0 degrees with the old servo and 59.0, 60.4 and 58.1 degrees with this one (scratch copy of the cm_servo deck). No row holds that state.
- Waveforms read: Rz adds a device, so each mismatch sample draws different values after it, and samples are not alike before and after. slow_cold sample 1 from ground, whose largest dump to tune difference over cycles 41 to 80 rose from 53 to 66 mV, gives 66.6 mV with the old servo and a dummy resistor in Rz's place, so that rise comes from the draws. slow_cold sample 6 from vdd locks in 13.9 ns, against 10.9 ns with the old servo and the same draws: the faster servo recovers from the 220 mV dip after enable sooner and overshoots to 76 mV above vcm_ref at 12 to 14 ns, tune falls to 0.54 V before it settles at 0.61 V. At typical from vdd the lobe now peaks at cycle 14 (182 mV in sample 9, pump ripple included) and the duty settles by cycle 31.
- Seen on the way: the 1.25 GHz stretch row now holds in the nominal run at slow_cold (0 slips, 0.090 UI), but with the ten samples 5 of 10 slip (signoff sim, receiver bench, slow_cold, 1.25 GHz, from ground).

## Loop names in the loop gain include
- Seen: with the loops named in a list, the known test loop read -33 dB at 1 kHz, and the least margin was never printed (tests/cases/loop_gain/known_loop.sp, run by ngspice while the include was written).
- Cause: ngspice reads `$loop[acmag]` as an element of a list variable, so the current run was never switched on, and a `<` in a `let` line is taken as a redirection of input.
- Fix: the include writes the name as `{$loop}` where a bracket or a name follows, and compares margins in an `if`, where `<` is a comparison.

## Duty spread over the corners, again
- Seen: with the up-bias copy at 3.75 um, the ten samples at each corner spread the duty over 47.37 to 52.88 %, 0.12 points inside the limit at slow_cold sample 3 (signoff run of 3ad21b8, clean clone).
- Cause: the up source and its diode, 9/1 um, see different source-drain voltages (vdd minus tune against their own gate voltage), so their ratio moves with the supply and the process, and the nominal duty ran from 48.3 % at fast_hot to 51.7 % at slow_cold.
- Tried: 18/2 um for both. The nominal duty then spanned 48.2 to 49.9 %, but the bias node of the up source, which starts from vdd at enable, took about 10 ns to settle, and the lock time from ground rose to 23.6 to 23.8 ns at every corner (signoff sim, receiver bench, schematic, three corners, both rails).
- Fix: 13.5/1.5 um for both, which gave 48.3 to 50.5 % with lock from ground in 18.6 to 19.8 ns (same bench), and the up-bias copy Mcpn at 3.69 um to centre the span. The drawn core takes the new up source without other changes (DRC and LVS clean, signoff run of signoff/receiver_core.toml).

## Two layout builds at once
- Seen: the planted half-width pump fault for the model failed to build, with the kit's PCell library reporting a missing /tmp/via_stack_code_pre.py (signoff run of 7019845, faults).
- Cause: signoff builds the two pump fault entries at the same time, each with `make layout`, and the PCell library writes its preprocessed modules under one fixed name in the temporary folder and deletes them after use, so one build removed the other's file.
- Fix: `make layout` runs KLayout with TMPDIR set to build/tmp of its own tree.

## Jitter with the servo in the front end
- Seen: the jitter bench's front end had no common-mode servo, so src_bias came from the replica diode alone. With the servo connected as in the assembly, the estimate read 2.53, 3.12 and 2.64 ps at typical, slow_cold and fast_hot, open part 2.34, 2.11 and 2.45 ps (signoff sim, jitter bench, each corner, at 72326d2). slow_cold missed 3 ps.
- Cause, open part: the servo's output current noise reaches inb 1:1 through the reset source. A .noise run with its per-device summary, on a scratch copy of the slow_cold deck of that signoff sim, puts about 36 % of the output noise power in the servo's devices, about 21 % in the reset source and its replica, and about 11 % in the first stage.
- Cause, tune part: it read 2.08 ps at slow_cold against 0.28 ps at typical. The same summary over 5 to 50 MHz, where the weighted density peaks, puts 99.6 % of the free-tune noise at slow_cold (42 % at typical) in the pump's inverter, the 1/0.13 and 0.5/0.13 um devices from out to the tune-side switches. The lock point holds out at mid-rail, which at ss, 1.08 V leaves that inverter at its threshold, so its own noise moves the half-on switches. In operation out sits at a rail for half of each period and passes mid-rail only on its edges.
- Fix, a bench fix with no change to the circuit: the tune part is run with out held at vdd and at ground and the two powers are averaged. Scratch copies of the typical and slow_cold decks of that signoff sim, with a 300 ps hold, gave 0.32 and 0.21 ps at slow_cold (2.08 ps at mid-rail) and 0.40 and 0.25 ps at typical (0.31 ps). The edges are left out. Counting 60 ps of every period at mid-rail would give about 0.58 ps at slow_cold, and 2.40 ps in total.
- Figures (signoff run of signoff/clock_receiver.toml at 7f99cc4, extracted core): 2.54, 2.35 and 2.65 ps, parts 2.34 / 0.74 / 0.57 / 0.29, 2.11 / 0.80 / 0.58 / 0.27 and 2.45 / 0.74 / 0.62 / 0.28 ps. Every other row of that run reads as in the CI run at 9c85d44, on the same circuit. With the ten samples (signoff sim, jitter bench, --samples 10, on the bench of 7f99cc4) the estimate reads 2.48 to 2.55 ps at typical, 2.27 to 2.37 ps at slow_cold and 2.60 to 2.69 ps at fast_hot, and the worst sample's density (fast_hot sample 8) follows the nominal one within 8 % up to 10 GHz.
- Crossings (`make crossings` at 7f99cc4): 2.11 to 2.84 ps, the most at ff, 1.32 V, 85 C with wcs passives. At ss, 1.08 V, 0 C with bcs passives it reads 2.11 ps (open part 1.83, tune part 0.35 ps), against 3.73 ps (2.44 and 2.64 ps) before, so it left pending. There the front end without the servo had sat at a common mode of 0.33 V against the 0.60 V of vcm_ref, with 22 mV on the first tail, so the old open part came from a wrong operating point; with the servo it sits at 0.598 V with 0.18 V on the tail (operating point of scratch copies of the crossing's deck).
- Left: the servo is the largest contributor of the open part. A servo with less output current noise was not tried, since the row holds at every corner and in every sample run with at least 0.31 ps to spare.

## Jitter at ss, 1.32 V, 0 C (crossing)
- Seen: with ss, 1.32 V, 0 C and wcs passives added to the crossings, the jitter estimate read 3.04 ps there against 3 ps, open part 2.87 ps, shot 0.75, reset 0.57 and tune 0.30 ps, input-referred noise 3.27 mV (make crossings at 4da4f17). Every other figure of that run read as at 7f99cc4. The input-referred noise of the front end is highest with slow transistors at the high supply and low temperature, and none of the earlier corners or crossings had that combination.
- Cause: a .noise run with its per-device summary, on a scratch copy of that crossing's jitter deck, puts 57 % of the open part's power in the servo: 16.8 % in Rz, 13.1 % in the first stage's mirror M3 and M4, 2.1 % in R1 and R2, and 24.7 % in the second stage and its output mirrors. The core's source and diode take 16.9 %. Above the zero near 40 MHz, Rz's noise lies between out1 and mirror1, the inputs of M9 and M10, and the mirror's noise current works into Rz. The first stage's degenerated transconductance, about 14 uS at typical, is small beside both, so they are large referred to cm_sense. 84 % of Rz's part lies between 10 and 100 MHz, where the servo no longer holds src_bias and the input has not yet rolled off. With the compensation of before 8ad03d8 (0.6 pF, no Rz) the open part reads 2.66 ps there, at 49 to 51 degrees of margin (same scratch decks).
- Method of the attempts: scratch copies of the signoff sim run folders with the servo's netlist swapped, for the cm_servo bench at the three corners and six crossings, the open part of the jitter bench at the same nine, and the receiver bench at ff, 1.32 V, 85 C with wcs passives from vdd (input_common_mode, 5.9 mV before), at ss, 1.08 V, 0 C with bcs passives from both rails (the listed misses tune_overshoot, 24.8 %, and the first tail, 0.152 and 0.155 V) and at slow_cold, 1.25 GHz, from ground (the stretch row, 0.090 UI in the nominal run).
- Attempt 1: the first stage at twice its width and current (M1 to M4 and M21 twice as wide, the tail twice the current, R1, R2 and Rz halved, C1 0.9 pF). The jitter bench gave 2.85 ps at the crossing and the cm_servo bench 65.6 to 78.0 degrees (signoff sim of crossings/clock_receiver_crossings.toml at the nine corners). But vcm_ref dipped 20 mV after enable at ss, 1.08 V, 0 C, against 10 mV before, and the first tail there kept 0.146 and 0.150 V (receiver bench, signoff sim). Cause: M2's wider gate draws more channel charge from vcm_ref when the tail switches on, and vcm_ref's 0.73 MOhm divider restores it over about 100 ns, into the lock window. M1 and M2 at 4/0.7 um, the same charge by a hand estimate, still dipped 17 mV (same bench and corner). Left.
- Attempt 2: as attempt 1 with M1 and M2 at 2/1 um as before. The dip was 12 mV, the first tail 0.152 and 0.155 V and tune_overshoot 24.8 % at ss, 1.08 V, 0 C (receiver bench, signoff sim), and the scratch decks gave 70.6 to 80.5 degrees and the open part 2.63 ps at the crossing. But input_common_mode from vdd at ff, 1.32 V, 85 C with wcs passives read 11.2 mV against 10 mV (make crossings on this circuit, not committed). The lobe of common mode after acquisition from vdd decayed with about 14 ns instead of 10 ns, and the servo's crossover there was 13.0 against 13.8 MHz: M1 and M2 at twice the current density gained less than twice their transconductance, so C1 had to grow 2.3 times to keep the crossover at the other corners, and at this crossing it fell. C1 at 0.68 to 0.78 pF on the same stage gave 3.3 to 6.8 mV there, but 58.9 to 64.5 degrees at ss, 1.32 V, 0 C. Left.
- Fix, kept at 0e71366 (attempt 3): the first stage at three times its current (M5 and M6 3 um wide), M3, M4 and M21 three times as wide, R1 and R2 at 15 kOhm, Rz at 4.5 kOhm and C1 at 1.06 pF (26.5 by 26.5 um), M1 and M2 at 2/1 um. The scratch decks gave 63.0 to 76.6 degrees, the open part 2.59 ps at the crossing, 5.6 mV at ff, 1.32 V, 85 C from vdd, the first tail at ss, 1.08 V, 0 C 0.150 and 0.154 V and tune_overshoot there 25.1 %, 1.1 % over its figure before.
- Figures of the kept design (signoff run of signoff/clock_receiver.toml at 0e71366 in the work tree, extracted core, SIGNOFF PASS with 33 of 33 items and 4 of 4 faults): jitter 2.41, 2.22 and 2.58 ps at typical, slow_cold and fast_hot (2.54, 2.35 and 2.65 ps before), cm_servo_stability 69.5, 70.0 and 73.4 degrees (66.8, 67.3 and 69.8), power 1391 uW at typical (1379), the common mode with mismatch -9.0 to 6.9 mV (-9.8 to 14.6 mV), duty_settle at most 34 (33), lock within 18.9 ns with the samples. `make crossings` on the same circuit: jitter 2.05 to 2.77 ps, the most at ss, 1.32 V, 0 C, where it left pending; the servo 63.0 to 76.6 degrees; input_common_mode at most 5.6 mV in the nominal runs; tune_overshoot at ss, 1.08 V, 0 C with bcs passives 25.1 % and the first tail there 0.150 and 0.154 V, within a tenth of their figures before.
- With the ten samples (signoff sim of crossings/clock_receiver_crossings.toml, jitter bench, --samples 10, on the same circuit) the estimate reads 2.35 to 2.44 ps at typical, 2.14 to 2.26 ps at slow_cold, 2.52 to 2.62 ps at fast_hot and 2.70 to 2.79 ps at ss, 1.32 V, 0 C with wcs passives.
- Waveforms read: vcm_ref still dips after enable, 13.7 mV at ss, 1.08 V, 0 C with bcs passives against 10.4 mV before, because M1 and M2 carry about three times the current in the same gate area, and it sits 2 mV lower over the lock window, which is what the first tail lost there. At ff, 1.32 V, 85 C with wcs passives from vdd the common mode peaks about 130 mV above vcm_ref at 20 ns and is back near zero by 50 ns. In slow_cold sample 6, the worst of the first tail, both rails lock, the common mode settles within the lock window and out swings rail to rail; the first tail dips to about 0.07 V during acquisition from vdd, as before, and keeps 0.21 V in the window.
- Seen on the way: the 1.25 GHz stretch row's nominal run at slow_cold from ground sits on an edge. The servo variants above gave anywhere from 0.04 UI to 6 slips there (scratch copies of that deck), with no order in the servo's speed, while the ten samples of the kept design slip in 3 of 10 runs, 23 cycles in all, against 5 of 10 and 41 cycles before (signoff sim, receiver bench, slow_cold, 1.25 GHz, from ground, before and after).
