Design review
=============

The plan was reviewed before any design work by reviewers who saw only the
specification and the plan. A second set of cases was found later by reading the
plan and the specification, without simulation. Each finding below gives the
failing case, its severity, what was done, and the test or run that covers it.
Rows not built yet say so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Lock figures paired edges by count, so pulses before enable or skipped
       cycles shift every pair, and an output that stops at cycle 63 or a
       45 ns acquisition reads as locked or fast.
     - serious
     - Edges are paired by time over pulses 41 to 80, one unit-interval window
       a pulse around the median phase. A window with no edge or two is a slip,
       lock time is stamped at the output edge, and a run that never locks
       prints no lock time.
     - ``analysis/receiver_figures.py`` and its unit tests in
       ``tests/test_receiver_figures.py`` (missing edges before the window,
       output stopping at cycle 63, 45 ns acquisition, extra edge, wrap point,
       garbled, truncated and missing files).
   * - R2
     - The vcm window was empty at slow_cold, and 10 fF per input was out of
       reach for a pair with 0.1 V of overdrive.
     - serious
     - First pair of 6.5 um near 15 uA/um, vcm from a replica of that pair
       and a tail resistor, 25 fF per side allowed.
     - The receiver bench prints ``vcm_v``, ``tail1_min_v`` and
       ``source_vsd_min_v`` at every corner in ``signoff run``, and at the five
       crossings in ``make crossings``.
   * - R3
     - The gate-switched source's switch node shared charge with inb and moved
       the input common mode by 36 to 90 mV.
     - serious
     - The PMOS source is switched at its gate, the NMOS sink is steered
       between in and vdd, and the common-mode servo trims the source bias.
     - ``cm_error_mv`` of the receiver bench at every corner, and the
       ``cm_servo_stability`` row.
   * - R4
     - The charge pump's steering charge was missing from the duty budget.
     - serious
     - The dump follower holds both dumps at tune.
     - The ``duty_cycle`` row with mismatch at every corner, and the
       ``dump_follower_stability`` row.
   * - R5
     - A 200 ps loop delay at slow_cold was not reachable.
     - serious
     - Budgets of 170 ps typical and 240 ps slow_cold, and the reset driven by
       its own two inverters off the mirror node.
     - ``loop_delay_ps`` of the receiver bench, the lock rows, and the
       ss 1.08 V 85 C crossing in ``make crossings``. The model bench takes
       the free-running period on unmodulated light at every corner
       (``free_run_delay_ps``).
   * - R6
     - Input settling after enable was missing from the lock-time budget, and
       the reset pair ran while disabled.
     - serious
     - vcm is kept alive by a 2 uA replica leg while disabled, and en switches
       off the reset pair, the charge pump and both amplifiers.
     - The ``lock_time`` row from each rail at every corner, and the disabled
       bench (rows ``disabled_supply``, ``disabled_out``, ``disabled_reset``),
       whose figures the datasheet records.
   * - R7
     - The model had no clamps.
     - minor
     - The model clamps vin at the photodiode knee and at the trough, and
       tune at the charge pump's range, each taken from the block benches of
       the same corner (``knee_voltage_v``, ``trough_voltage_v``,
       ``tune_low_v``, ``tune_high_v``).
     - The model bench prints the model's own ``lock_time_ns`` and
       ``duty_pct`` from each rail beside the transistors' at every corner in
       ``signoff run``, next to the ``model_duty`` row.
   * - R8
     - The lock detector bench could not catch an off-by-one compare.
     - minor
     - The self-checking bench drives input clocks of N/64 GHz for N of 62
       to 66, so that every window after relock holds exactly N edges, and
       checks lock against the 63-to-65 rule in each.
     - The planted off-by-one compare (tests/faults/window_off_by_one.patch),
       caught by ``lock_detector_failures`` in ``signoff run`` through the 63
       and 66 edge windows and the 1.03 GHz check.
   * - R9
     - Full-rate logic at the slow corner has about 0.3 ns after the flops.
     - minor
     - Full-rate paths are one or two gates deep: a window counter of four
       2-bit Johnson stages with registered carries, a 7-bit LFSR edge count
       with its controls decoded a cycle early, and a compare in two
       registered halves.
     - ``flow_setup_slack`` (0.065 ns) and ``flow_hold_slack`` (0.119 ns) at
       the slow and fast corners with a 5 % derate, in ``signoff run``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - At slow_cold with tune starting at ground, only the servo drives the
       source bias, and a servo slow enough for 60 degrees of margin lags the
       sink by about 12 uA near lock, which drops the common mode by 0.3 V.
     - serious
     - The reset pair holds a replica of the sink (same size, gate at tune)
       that feeds the PMOS diode setting src_bias, so the source follows tune
       with no help from the servo. The servo only adds a bounded trim
       current into that node, and its compensation counts the diode and the
       gate load.
     - ``input_common_mode``, a row of the project's configuration on
       ``cm_error_mv`` of the receiver bench from each rail at every corner,
       and the ``cm_servo_stability`` row at the lock point. The row is still
       missed (-36 mV at slow_cold from ground and +36 mV at typical from
       vdd, signoff run, receiver bench, extracted core). The figure is the
       tail of a common-mode transient during acquisition that the servo,
       slew-limited, takes tens of nanoseconds to finish
       (doc/design_notes.md). It stands in the pending list.

Review of the first circuit
---------------------------

A third set of cases was found by reading the netlists and the typical, slow
and crossing waveforms of the first whole circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - With en low, nbias and cp_nbias were held at 0 V. At enable the
       reference recharged some 46 um2 of tail and pump gates through
       transmission gates, the supply current took 10 ns to rise, tune did not
       move for 8 to 9 ns, and vcm_ref fell 80 mV because the keeper hung on
       iref.
     - serious
     - nbias and cp_nbias stay alive while disabled, each behind a 5 kOhm
       filter from iref and on its own MIM capacitor (1.4 pF and 0.4 pF) that
       absorbs the tails' channel charge at enable. Every tail and the pump's
       down source are switched in series at their sources, and the up bias
       copy has a switch of the same size. The keepers hang on iref itself,
       which is never switched. The boost legs of vcm and vcm_ref are switched
       together with their current sources. src_bias is not parked, since
       parking it at vcm while disabled did not move the common-mode figures
       (doc/design_notes.md).
     - ``bias_start`` (project row, ``receiver.bias_settle_ns`` at most 2 ns
       from each rail at every corner) and ``lock_time`` at every corner and
       at the crossings (``make crossings``).
   * - C2
     - While disabled the output buffer's pair joined its PMOS mirror to the
       hold device on single, and the receiver drew about 150 uA.
     - serious
     - The mirror's supply is switched by en, the follower's tail is switched
       in series, and the input offset sink has its own enable switch, which
       had also loaded the vcm keeper. The keepers run at about 1.4 uA each.
     - ``disabled`` bench, a transient from a supply ramp read late, never an
       operating point: ``disabled_supply`` (at most 25 uA),
       ``disabled_out`` and ``disabled_reset`` (at most 0.12 V), project rows
       at every corner.
   * - C3
     - The vcm and vcm_ref replicas were 0.15/0.13 um devices with a 75 kOhm
       rhigh allowance. Mismatch spread vcm_ref over 0.66 to 0.76 V, and the
       allowance moved with the resistor corner and temperature while the
       tail needs a fixed saturation voltage.
     - serious
     - While enabled, vcm and vcm_ref come from boost legs that stack a first
       pair replica on a first tail replica (gate on nbias, in triode at about
       90 % of the tail's density), so the allowance follows the tail's
       overdrive over process and temperature. The keeper reference is
       0.3/2.5 um and the PMOS mirror 0.5/1 um per finger. The replica pair
       device stays short (0.35/0.13 um) to follow the first pair, so its
       area is still small.
     - ``tail1_headroom`` (project row, ``receiver.tail1_min_v`` with the ten
       samples at every corner, floor 0.16 V, the smallest PSP saturation
       voltage of the tail). Not met yet, see signoff/pending. The crossings
       are run by ``make crossings``.
   * - C4
     - The gate-switched PMOS source had no headroom at 1.08 V, its 1.3 ratio
       was set between minimum-length devices, and its gate charge into
       src_bias grew with layout and frequency.
     - serious
     - Three attempts (an 8/0.3 um source and diode at 1:1 with a
       half-size dummy, switched first in the wrong phase and then in the
       right one, and a 1/0.13 um source at 1:1 with a dummy) did not hold
       the common mode better and were taken back (doc/design_notes.md).
       The source stays 1.3/0.13 um. The budget for source_gate's extracted
       capacitance is 2 fF. The drawn core gave 2.3 fF, and 5.3 fF once its
       gate switches moved beside the sink's steering switches to shorten
       the reset lines, so the budget is exceeded.
     - ``source_headroom`` (project row, ``receiver.source_vsd_min_v`` at
       least 0.25 V) and ``input_common_mode`` at every corner, both met,
       and the 1.25 GHz stretch rows, missed at slow_cold and listed in
       signoff/pending.
   * - C5
     - The dump follower could give about 20 uA either way against a 24 uA
       pump.
     - moderate
     - The follower's output mirrors four times its load currents, about
       85 uA either way from a 22 uA tail.
     - The receiver bench prints ``dump_error_max_mv`` over the lock window,
       and ``dump_follower_stability``.
   * - C6
     - The jitter bench held the reset open, so the noise of the sink and
       source while the reset is closed was missing.
     - moderate
     - The jitter bench adds that part at the lock point with the reset
       closed: the noise current on the input, weighted over one loop delay
       taken from the transient, as charge over the peak photocurrent, in
       quadrature with the open part. It is still printed as an estimate.
     - The ``jitter`` row with ``jitter_open_ps`` and ``jitter_reset_ps``
       printed.
   * - C7
     - in and inb carried no estimated wire load for the route from the core
       to the first stage.
     - moderate
     - Equal loads of 6 fF on in and inb in the assembly, the lock point and
       the jitter front end.
     - The jitter slope and ``loop_delay_ps``.
   * - C8
     - At ss, 1.08 V, 85 C with wcs passives the receiver took 30.7 ns to
       lock from ground.
     - serious
     - C1, the faster auto-tune of C9, and short reset lines in the drawn
       core. That crossing now locks in 23.8 ns from ground and 21.9 ns from
       vdd with the extracted core.
     - ``make crossings``, recorded in doc/crossings.md.
   * - C9
     - Near lock the auto-tune settled slowly, so the duty was read while
       tune still moved.
     - moderate
     - The tune capacitor went from 0.39 to 0.3 pF, for about 30 % more loop
       gain, and later to 0.2 pF (F4).
     - ``receiver.duty_settle_cycle`` (last cycle whose ten-cycle duty is over
       1 pp from the window's) and ``duty_from_vdd`` (project row, 47 to 53 %)
       at every corner.

Review of the finished receiver
-------------------------------

The finished receiver was reviewed by reading its netlists and the waveforms
of a clean-clone CI run. The findings below changed the reset pair, the first
stage's input, the bias tree, the common-mode servo and the jitter bench.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - F1
     - At slow_cold three of ten mismatch samples from ground locked in 30.9
       to 39.8 ns against 30 ns, and no sample ran from vdd.
     - serious
     - The common-mode transient that held the loop back is removed (F2,
       F3). The worst sample now locks in under 20 ns at every corner from
       both rails.
     - ``lock_time_samples`` and ``lock_slips_samples`` (project rows, ten
       samples from both rails at every corner).
   * - F2
     - The common-mode window at 1.08 V was empty. The first tail needs vcm
       at 0.85 V or more, the gate-switched source needs it at 0.70 V or
       less.
     - serious
     - The first pair's gates sit some 0.27 V above in and inb. A 0.5 uA
       source on each gate and a 540 kOhm rhigh to the input, bypassed by
       100 fF, make the shift, and an equal sink takes the current back out
       of the input. The input common mode is now 0.55 vdd from a divider,
       which leaves room for the source above and the sink below, and the
       servo's input pair was made to work at that level.
     - ``tail1_headroom`` (0.16 V) and ``source_headroom`` (0.25 V), ten
       samples from both rails at every corner over cycles 41 to 80.
   * - F3
     - The source, switched at its gate, lost charge every cycle that the
       drain-steered sink did not, so the common mode fell 0.3 V when the
       loop started switching and the servo, wound up during acquisition,
       took 20 to 40 ns to recover.
     - serious
     - The source is always on and its gate is src_bias itself. The sink is
       steered between in and inb, so the total sink and source currents do
       not depend on the duty, and the servo trims only their mismatch. The
       capacitor on src_bias was removed so the source follows the replica
       while tune moves.
     - ``input_common_mode`` (10 mV, both rails) at every corner, and the
       F1 rows.
   * - F4
     - The duty was read while it still moved, and the duty spread over the
       corners reached 47.0 % with mismatch.
     - moderate
     - The pump's up source and its diode are 13.5/1.5 um, which halves
       the duty's spread over the corners, and the up-bias copy is 3.69 um
       against the 3.9 um down source, which centres it. The servo's
       integrator node out1 carries a gate load like one of the diode
       node's two, so the two nodes fall closer together at enable and the
       servo starts about 5 mV off balance instead of 12. The tune capacitor is
       0.2 pF, so the auto-tune loop closes its last few millivolts faster,
       and the dump follower's hold is smaller behind a series resistor so
       that dump keeps up with the faster tune.
     - ``duty_cycle`` with the samples, and ``duty_settle`` (project row,
       cycle 40 or earlier, samples from both rails).
   * - F5
     - The dump follower did not follow tune below about 0.45 V, and dump
       started at ground from vdd.
     - moderate
     - Dump is parked on tune while disabled. A weak-inversion PMOS pair
       beside the NMOS pair covers tune down to ground, and one tail on
       nbias is steered between the pairs by a device gated by nbias, so
       the pairs overlap below where tune locks and the standing current
       does not change with tune. The sinks on dump have no cascode, so
       they still work with dump near ground.
     - ``dump_follow`` (project row, 100 mV from 5 ns after enable, samples
       from both rails) and ``dump_follower_stability``.
   * - F7
     - Tune held at 0.15 to 0.45 V left the dump follower 9 to 17 deg, its
       PMOS pair one mirror deeper.
     - serious
     - The PMOS pair's tune side sinks dump directly, with shorter folds and
       a 0.25 pF hold.
     - ``dump_follower_acquisition``
   * - F8
     - With the gain stages loading in and inb the servo kept 55.8 to 59.0
       deg at the lock states.
     - moderate
     - C1 behind a zero resistor, Rz (1.06 pF and 4.5 kOhm since F10).
     - ``cm_servo_reset_closed`` and ``cm_servo_averaged``
   * - F6
     - The jitter estimate left out the photocurrent's shot noise, the
       buffer's noise and the charge pump's noise on tune.
     - moderate
     - The jitter bench counts the shot noise as a noise current on the
       input over the window from the light's edge to the crossing, takes
       the open part through the buffer's pair, and frees tune at the lock
       point so that the pump's noise moves the reset current, weighted by
       the auto-tune loop at 30 MHz, half its crossover by hand.
     - The ``jitter`` row with ``jitter_open_ps``, ``jitter_shot_ps``,
       ``jitter_reset_ps`` and ``jitter_tune_ps`` printed.
   * - F9
     - The jitter front end had no servo; with it slow_cold read 3.12 ps
       at 72326d2.
     - moderate
     - Servo added. The tune part averages out held at each rail, since at
       mid-rail the pump's inverter sat at its threshold.
     - The ``jitter`` row.
   * - F10
     - Jitter read 3.04 ps at ss, 1.32 V, 0 C, mostly Rz and the servo's
       first stage.
     - minor
     - The first stage runs at three times its current, resistors, mirror
       and C1 scaled to match.
     - ``jitter`` at ``ss_cold_high`` (``make crossings``).
