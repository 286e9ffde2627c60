Design review
=============

The plan (architecture, blocks, ports, budgets, sequences, benches) was reviewed before design
work by reviewers who had no part in it and got only the requirements and the plan. Each finding
below is a failing case worked through the plan; the plan was then fixed. A second review of the
plan and the specification (cases S1 to S5) came later; its cases are entered in the same way.
"Pending" means the run that covers the case is not built yet; it stands in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Feeders see different edges: the far leaf's slow edge against a lightly loaded
       receiver output puts ~35 ps of static skew into the feeders (tt, 800 MHz).
     - breaks static_skew
     - rx's last stage is the spine's leaf buffer (kit clkbuf_16) and rx_out carries the
       leaf's load through a replica MIM cap; one feeder subcircuit used on both sides.
     - row static_skew at every corner (loop bench); the detector bench that prints the slew
       difference is pending.
   * - R2
     - NAND2 pin asymmetry makes the coarse step depend on the number of A-pin hops: step
       spread of 8 to 16 fine steps, some boundary steps negative after calibration.
     - breaks carry_step_min/max
     - every merge gate is two half-width NAND2 with swapped stacks, equal wires to both
       inputs.
     - the line bench prints the spread of the 63 coarse steps at each corner
       (coarse_spread_fine); rows carry_step_min/max pending (calibration).
   * - R3
     - A carry is not applied in one step: the falling edge after a carry sees the new coarse
       and the old fine code, a runt of 471 ps at ss, 800 MHz.
     - breaks carry_glitches
     - one-hot selects with make-before-break, each select retimed from its own tap inside
       the window where the taps it moves between are both high; fine banks switched after
       the edge has passed their node.
     - row carry_glitches pending (carry bench).
   * - R4
     - One lumped fine node cannot settle at 800 MHz at ss: usable span falls to 1.2-1.5
       coarse steps and the tables differ between 600 and 800 MHz.
     - breaks fine_span
     - four cascaded fine nodes, none adding more than T/8 at ss and 800 MHz; the line bench
       runs a continuous clock at 600 and 800 MHz.
     - row fine_span at every corner at both frequencies (line bench).
   * - R5
     - Power under-estimated (10.4-11.7 mW): a binary mux tree toggles all its gates.
     - breaks power
     - taps gated one-hot at the leaves of the tree; code_reg clock-gated by the update.
     - row power pending (power bench).
   * - R6
     - Calibration read inside the bang-bang limit cycle: F_cal off by up to 5 steps.
     - breaks carry_step rows
     - both crossings found open loop by successive approximation with majorities of 16.
     - pending (calibration, logic bench).
   * - R7
     - The supply step at ss trips loss of lock: the slew needed exceeds K = 4 and same-sign
       runs exceed the loss-of-lock count.
     - breaks supply_step rows
     - one same-sign window drops K to 1, a 2-code step after 8 same-sign decisions, loss of
       lock only at a range end or after 40 same-sign decisions; ss tables at 1.80 and 1.71 V.
     - pending (model, gear).
   * - R8
     - A fine line shorter than a coarse step never reaches calibration, so trim_fail never
       rises.
     - breaks logic_bench
     - calibration runs right after the coarse search, before fine acquisition.
     - pending (logic bench case where calibration cannot succeed).
   * - R9
     - D_min of 1.0 ns is not reachable (1.56 ns from Liberty): N doubles at 600 MHz and the
       ripple jitter grows.
     - breaks ripple_jitter
     - D_min budget 1.3 ns at tt with a table of N per corner and frequency.
     - the line bench prints d_min_ns, n_800 and n_600 at each corner; row ripple_jitter
       pending (ripple bench).
   * - R10
     - CI time 270-360 CPU-minutes; the loop run near 30 minutes.
     - degrades margin
     - one loop run covers preset, lock and hold; the loop bench prints its CPU seconds.
     - loop bench (cpu_s); the CI wall time is recorded at each landing.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A code override or a restart jumps between taps that are never high together
       (typical, 800 MHz: coarse 16 to 7 is 630 ps apart, half a period), so code_reg either
       waits for a window that never comes or chops a pulse.
     - breaks carry_glitches
     - every coarse change (preset, override, restart, calibration) goes through one path in
       dll_carry that moves one tap per update, make-before-break.
     - logic test of a far override (tb/test_dll_ctrl.sv); a multi-tap move in the carry bench
       is pending (carry bench).
   * - S2
     - A carry whose coarse and fine parts reach different clock edges: one edge sees the old
       tap with the new fine code and lands a coarse step early; the runt count misses it
       (555 ps is 44 % of the period).
     - breaks carry_glitches in intent
     - the carry bench must also fail any far-leaf rising edge more than one fine step outside
       the range between the old and new settled delays; the fine update must follow the same
       edge as the coarse one.
     - pending (carry bench); code_reg's header states the timing of both paths.
   * - S3
     - Calibration rounding uses the whole 0..2 step allowance, and one calibration at one
       phase can hide a failing chip; carries and borrows use different codes.
     - breaks carry_step_min/max
     - half- and quarter-unit calibration banks, F_cal rounded to nearest, spread plus
       curvature within 0.25 step; bench several phases within one fine step, carries and
       borrows, and report the worst.
     - pending (calibration bench).
   * - S4
     - The gear drops to K = 1 in quiet lock, so averaging never takes effect and the leaf
       wanders over 9 fine steps.
     - degrades lock wander
     - at K = 4, ignore decisions for L updates after each step, and drop K only if the next
       full window repeats that step's sign; add a check of wander in lock.
     - pending (gear, model).
   * - S5
     - A reference phase step cancels itself in this loop (the same clock feeds the detector
       and the line), so the agreement row compares nothing.
     - makes model_agreement vacuous
     - shift the reference against the leaf by changing the source period by 30 ps / N and
       keeping it; fail the comparison if the skew does not first move by about 30 ps.
     - pending (model agreement in the loop bench).
