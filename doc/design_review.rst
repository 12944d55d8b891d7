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
       ``source_vsd_min_v`` at every corner in ``signoff run``. The crossings
       outside CI are not run yet.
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
       ss 1.08 V 85 C crossing (not run yet). The free-running frequency
       comes with the model, which is not built yet.
   * - R6
     - Input settling after enable was missing from the lock-time budget, and
       the reset pair ran while disabled.
     - serious
     - vcm is kept alive by a 2 uA replica leg while disabled, and en switches
       off the reset pair, the charge pump and both amplifiers.
     - The ``lock_time`` row from each rail at every corner. The recorded
       disabled-state run for the datasheet is not made yet.
   * - R7
     - The model had no clamps.
     - minor
     - The model is not built yet. Its description carries the clamps at the
       photodiode knee, the trough and the charge pump's range.
     - Model acquisition from each rail against the transistors' lock time,
       with the model (pending).
   * - R8
     - The lock detector bench could not catch an off-by-one compare.
     - minor
     - The lock detector is not built yet. Its bench must drive windows of
       62 to 66 edges.
     - The planted off-by-one fault, with the logic (pending).
   * - R9
     - Full-rate logic at the slow corner has about 0.3 ns after the flops.
     - minor
     - The lock detector is not built yet. Its full-rate paths must be one or
       two gates deep.
     - ``flow_setup_slack`` and ``flow_hold_slack`` (pending).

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
       missed (-56 mV at slow_cold from ground, +20 mV at typical from vdd,
       signoff run, receiver bench)
       for causes other than the lag of the source: the gate-switched
       source's charge and headroom at slow_cold, and the dip at enable while
       src_bias and the source gate settle. It stands in the pending list.
