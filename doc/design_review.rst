Design review
=============

The design (blocks, ports, budgets, sequences, benches; as it stands now: the design document) was
reviewed before the circuits were drawn by reviewers who had no part in it and got only the
requirements and the design. Each finding below is a failing case worked through the design; the
design was then fixed. A second review of the design and the requirements (cases S1 to S5) came
later; its cases are entered in the same way, and so are those of the review of the first closed
loop (D1 to D9), of the revised design (P1 to P5), of the logic-and-model work (E1 to E7), of the
design revised after it (F1 to F5) and of the corner work (G1 to G5).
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
     - row static_skew at every corner (loop bench); bench detector (pd and both feeders from the
       real rx and the spine's leaf buffer, 30 fixed-seed mismatch samples a corner) prints the
       slew difference of rx_out and the far leaf: -0.07 / +0.37 / -0.43 ps mean at tt / ss / ff
       (development runs), within 15. Its row detector_offset is unmet (the feeders' mismatch;
       pending).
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
     - row carry_glitches at every corner (bench carry: fine 31 to 32, a carry, a borrow, a
       coarse move down and up, each at eight phases; runt phases 0 and the project's edge row
       split_edges 0 at tt, ss and ff).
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
     - rows supply_step_skew_min / max and supply_step_lock (model bench at ss: the step at 16
       phases of the dither and, since the worst case moved with the lock point's place within a
       fine step, at eight such places; L_GEAR = 2 decisions ignored after a step at K > 1;
       failure notes gear-supply-ramp and supply-step-lock-point); the logic bench's ramp case.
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
     - logic test of a far override (tb/test_dll_ctrl.sv); on transistors the carry sweep's
       override walk (`make carry-sweep`, group walk: two taps up one an update, the fine code
       walked in moves of 8, and back, at sixteen phases; recorded in the datasheet).
   * - S2
     - A carry whose coarse and fine parts reach different clock edges: one edge sees the old
       tap with the new fine code and lands a coarse step early; the runt count misses it
       (555 ps is 44 % of the period).
     - breaks carry_glitches in intent
     - the carry bench must also fail any far-leaf rising edge more than one fine step outside
       the range between the old and new settled delays; the fine update must follow the same
       edge as the coarse one.
     - bench carry: split_edges (rising edges more than one fine step outside the old and new
       settled delays) and edges_per_move (1: the whole change on one edge) at every corner;
       code_reg's header states the timing of both paths.
   * - S3
     - Calibration rounding uses the whole 0..2 step allowance, and one calibration at one
       phase can hide a failing chip; carries and borrows use different codes.
     - breaks carry_step_min/max
     - half- and quarter-unit calibration banks, F_cal rounded to nearest, spread plus
       curvature within 0.25 step; bench several phases within one fine step, carries and
       borrows, and report the worst.
     - the banks (fine_line fbh, fbq on node 4; code_reg; line bench weights) and dll_cal's
       quarter-step approximation; the Icarus bench's calibration cases and the logic bench's
       lock_reset and cal_every_phase check \|F_cal - F\| < 3/4 and +-0.5 (see B1); the
       calibration bench with carries and borrows is pending.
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
     - superseded by F2: the agreement is taken on the response to the preset's offset of two
       fine steps, which the reference does not cancel (row model_agreement, loop bench, every
       corner: 8.39 / 3.62 / 1.23 % at tt / ss / ff, the ``.ci/run`` on commit 8b6d4d3; the
       bench fails unless the transistor run first reads the preset's offset, table +-0.7 step).

Review of the first closed loop and of the revised design
---------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - One code change reaches two edges: each fine node's cells capture the update on their own
       clock, so a change of every bit (31 to 32) can reach one edge with two nodes old and two
       new (149 ps seen in the loop at ss, a low phase of 38 % of T).
     - silicon failure; breaks carry_glitches
     - one capture, one edge (design document, Code changes): the fine banks take their strobe from
       the edge that carried the coarse change. Built: code_reg's pair capture on the tap
       tree's level-1 node of the selected pair takes the update once; its write pulse reaches
       the fine line on a token line, and four identical fine-node cells pass it node to node on
       their own clocks, so every node switches after the same edge.
     - code_reg's cell bench (benches/cellbench.py, make cellbench: fine 31 to 32 with every bank
       and back, a coarse move up and down across a pair boundary, each at four phases, every
       corner: the edges each change took, far-leaf edges outside the old and new delays); the
       loop bench's transistor run (odd edges at code changes); bench carry (row carry_glitches,
       split_edges and edges_per_move at eight phases, every corner) and the carry sweep at
       every fine bit boundary at sixteen phases (`make carry-sweep`, recorded).
   * - D2
     - The loop bench could pass a loop that never moves: a frozen skew after one step counted
       as lock, and a run without lock printed the mean of its last quarter as static skew.
     - weakens lock and static_skew
     - lock figures (design document, Benches and the loop in two runs): counted from the
       preset's arrival until the skew has crossed
       zero and stays within +-(L + 1) fine steps (band from the run's second sweep) for the
       rest of the run; the bench fails unless the skew first reads the preset's offset (table,
       +-0.7 step) and the fine code then moves both up and down; no skew without lock.
     - loop bench (benches/loop.py); known-answer tests of a frozen run and a slow walk
       (tests/test_measure.py). A loop run with tracking disabled fails the bench by the same
       checks; that run has not been made.
   * - D3
     - One update every two logic cycles halves the slew: at ss, 600 MHz, 167 ps/us against the
       265 ps/us that the supply step needs.
     - breaks the supply-step rows
     - one code update per logic cycle: upd high in the second half of every clk_log cycle,
       codes moving at the rising edge.
     - logic: dll_ctrl, and the Icarus bench's protocol monitor (tb/test_dll_ctrl.sv); the
       transistor loop runs it (loop bench); the model bench's supply step at ss (rows
       supply_step_*, the loop latency of three measured there, the step at 16 phases of the
       dither) and the logic bench's ramp case (supply_ramp_ss, one fixed phase).
   * - D4
     - An override jumps the fine code (63 to 0 moves one edge by 281 ps at ss).
     - silicon failure
     - every fine change moves at most F_MAX = 8 codes an update; larger targets are walked.
     - logic: dll_carry walks every target in moves of at most F_MAX; dll_kind_chk flags any
       update of a wrong kind in simulation; the Icarus bench counts its flags and checks
       override walks update by update; the logic bench checks the kind of every update in
       every case (override_walks among them); on transistors the carry sweep's override walk
       (fine moves of 8 at sixteen phases, `make carry-sweep`, recorded in the datasheet).
   * - D5
     - The two-hot state of a coarse move lasts a whole update and shortens every low phase of
       it to about 503 ps at ss.
     - breaks carry_glitches
     - make and break within one both-high window; shortest phase budget 0.42 T. Built: the
       logic sends each coarse move as one update (one-hot selects); the selected pair's write
       sets the new select and clears the old one on one write, the clear later than the set
       (the select cell's slow keeper edge).
     - the cell bench (the new select's rise after the window opens, the old one's fall before
       it closes, the old one's fall after the new one's rise, the shortest far-leaf phase);
       the Icarus bench's one-hot check on every update; bench carry (coarse moves up and down
       at eight phases, the shortest far-leaf phase by kind, every corner).
   * - D6
     - Lock rises during a slew at K = 4 from far off.
     - false lock
     - lock needs decisions of both signs in the window and a code held within +-(L + 1) for 32
       updates.
     - dll_lock (both signs in the window, code within +-(L + 1)); the Icarus bench's slews at
       K = 1 and, on dll_lock alone, at K = 4 (the whole logic runs K = 1 until lock, whatever
       KSEL says), and the logic bench's slew_k1 and slew_k4 from 30 fine steps off, where lock
       stays low until the crossing (the two differ only after lock).
   * - D7
     - The fine MSB bank weighs 4.5 LSB in the line at tt.
     - degrades lock dither and calibration
     - size the nodes for the tree's real edge; DNL within one LSB at every corner. Built (as
       E2).
     - the line bench's fine_dnl_lsb and the boundary-step row (as E2); the crossing runs
       pending.
   * - D8
     - CI would need about 1,170 CPU-minutes with every bench built.
     - degrades everything after it
     - the CPU budgets and levers of the design document, Benches and the loop in two runs: fewer
       simulated nanoseconds, idle parts tied off, faults aimed at short benches.
     - ngspice's set-up cut by its hsa mode (benches/spicerun.py: the kit's per-instance model
       bins; the loop bench's table deck of the sign-off run on commit 7b8029d, rerun at tt:
       211 s to 86 s of set-up, every crossing time of its 67 probed nodes unchanged to
       0.0001 ps); the line bench in one ngspice process; every bench prints its CPU seconds and
       the datasheet keeps them with the CI wall time. The budget itself is not met yet
       (pending row).
   * - D9
     - At power-up the far leaf is dead for 24 cycles, then gives a 226 ps high pulse.
     - silicon failure at start
     - code_reg takes a defined code under the logic's reset. Built: a reset device beside
       every cell's write devices holds the write on while the logic's reset is low, so code_reg
       follows the code lines, which the logic holds at its reset code.
     - the loop bench's transistor run from the logic's reset (no start state set by the bench):
       far-leaf phases shorter than 0.40 T from the first launched edge (trun_short_phases, a
       row of the project's own, 0): 0 at tt, ss and ff, the shortest 0.484 / 0.489 / 0.473 T
       (sign-off run on commit ddee22e).
   * - P1
     - At one update per logic cycle the loop's latency is two updates, so it dithers over +-2.5
       fine steps and a +-1.5 band reads every corner as unlocked; a preset check of exactly two
       steps fails where one step weighs two.
     - breaks the lock rows as measured
     - band +-(L + 1), in ps from the run's own table, with the latency the loop bench measured
       (L = 2 at tt and ff, 3 at ss; dll_lock's band in the logic uses 3); the preset checked
       against the table's difference of the two codes.
     - loop bench; tests of the lock measurement (tests/test_measure.py).
   * - P2
     - F_MAX contradicted the carry, and a coarse step could share an update with a fine move.
     - breaks carry_glitches
     - three kinds of update, never mixed, asserted on every update.
     - the three kinds in dll_carry; dll_kind_chk and the logic bench's check on every update
       (as D4).
   * - P3
     - The loop bench could not hold lock, dither and a 30 ps step response within its budget.
     - degrades CI time
     - a step of eight fine steps, one run of about 110 cycles, the model started from the run's
       codes.
     - superseded by F2: the agreement is taken on the response to the preset's two-step offset
       (row model_agreement, loop bench).
   * - P4
     - The carry bench as planned needed 256 landings, over an hour a corner.
     - degrades CI time
     - strobe of period 2T + T/8, five moves at 8 phases in CI, the rest a recorded make target.
       Built with 4T + T/8: a landing holds its code lines until node 4's write pulse ends, up
       to 3.06 T after the strobe at ss (at 3T + T/8 the bench's own check failed there by
       110 ps), and the logic holds them for 4 periods.
     - bench carry's CPU seconds (code_reg's idle part tied off: 654 of its 2,006 MOSFETs, shown
       equal on a checked case; datasheet); the sweep is `make carry-sweep`.
   * - P5
     - The coarse-step budget still allowed 150 ps at ss, a 0.38 T phase on a move down.
     - breaks carry_glitches
     - coarse step at most 100 ps at ss.
     - line bench with code_reg's input stage on the line (coarse step 82.2 ps at ss, the
       ``.ci/run`` on commit 8b6d4d3; 79.0 to 80.5 ps at the slow crossings, development runs);
       bench carry's shortest phase on a coarse move down at ss (0.439 T, development run).

Findings of the logic and model benches
---------------------------------------

Cases that the benches of this project found in the design, worked the same way; each changes
the design figure named in it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - An integer F_cal cannot be held within +-0.5 of the true step ratio F by crossings found
       to a finite resolution: with each crossing to a quarter step, D / 4 lies within 1/4 of F,
       and rounding adds up to 1/2 (F = 22.47: D / 4 = 22.75 rounds to 23). The calibration
       aimed at "better than +-0.5".
     - degrades carry_step_min/max margin
     - quarter-step crossings and rounding give \|F_cal - F\| < 3/4, which is S3's own budget
       (1/2 rounding, 1/4 resolution, 1/4 spread and curvature within the 0..2 step
       allowance); the +-0.5 stays checked and printed.
     - Icarus bench (bound 3/4 at every phase; +-0.5 met on the stand-in line); logic bench
       (lock_reset_600/800, cal_every_phase: both bounds on the typed-in tables).
   * - B2
     - The 2-code step after 8 same-sign decisions (R7) enters the limit cycle of a loop with
       latency 4, whose same-sign runs are 2 L + 1 = 9 decisions: the dither widens to +-9.6
       steps against +-(L + 1) = +-5. The design's own latency budget is 4 (L_WAIT = 4).
     - degrades lock at L = 4
     - the 2-code step after N2 = 9 same-sign decisions: the supply step at ss (typed-in ss
       table at 1.80 and 1.71 V, latency 3, 16 phases) gave -28.1 / 55.0 ps with 8 and the same
       with 9; 10 gave 63.0 ps, past the 60 ps row.
     - Icarus bench: track L4 +2 and -2 within +-5 steps; the gear's exact sequences; the model
       bench's supply step at ss (rows supply_step_*).
   * - B3
     - An off fine bank's bottom plate floats and keeps the charge it had when its switch
       opened: a bank opened while its node is high (at power-up, or by a reset that meets a
       still clock) sits 0.4 V lower for microseconds and its code reads 0.8 ps late at tt,
       0.4 ps at ff (two 16-unit banks). The transistor run's start does exactly that; the
       line's tables, written with each node low, never see it (row model_agreement at ff).
     - degrades model_agreement; the delay of a code depends on its history
     - a plate refresh device on each bank of 8 units and more, pulsed for 105-200 ps inside its
       node's low half on every write (every update) and, under the logic's reset, every
       period (at ss node 4's pulse can reach its node's rise: pending
       plate_refresh_pulse_ss); the transistor run holds the reset for 3.5 periods of a
       running clock.
     - loop bench (model_agreement at every corner, its transistor run from a start at zero:
       8.39 / 3.62 / 1.23 % at tt / ss / ff, ``.ci/run`` on commit 8b6d4d3, against 13.74 /
       6.91 / 22.20 before); line bench (the refresh devices' load in the boundary steps, 0.15 /
       0.14 / 0.09 LSB, and the span, 2.25 coarse steps at ff); code_reg's cell bench (the write
       window with the refresh cells on wc: the banks done 51 ps before their node rises at ss).


Review of the logic-and-model work and of the revised design
------------------------------------------------------------

Cases E1 to E7 came from a reading of the landed tree, a held-out logic bench and benches re-run at
other steps and frequencies; cases F1 to F5 from a reading of the revised design. Each fix is in
the design (the design document).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - A plain 31 to 32 tracking step, not only a carry, can reach the line over two edges: at
       the lock phases where code_reg's update pulse rises between ck1 and ck4, one edge sees
       nodes 1-2 old and 3-4 new (fine code 0, about 135 ps early at ss, 0.39 T).
     - silicon failure; breaks carry_glitches
     - one capture carried along the path for the same reference edge; the coarse select made
       and broken in one window (design document, Code changes).
     - as D1: the cell bench (31 to 32 among its moves, at every corner); bench carry (31 to 32
       at eight phases among its moves, row carry_glitches and split_edges, every corner).
   * - E2
     - The fine line's bit-boundary steps (DNL 1.7 LSB at 31 to 32, 1.2-1.4 at bit 4) put the
       carry and borrow steps outside 0..2 fine steps even with an exact F_cal.
     - breaks carry_step_max
     - the four nodes in identical surroundings, sized in the line as it stands; the steps at
       15/16, 31/32 and 47/48 within +-0.25 LSB of the mean step. Built: an input stage and a
       restorer before node 1, a follower after node 4 loaded like a restorer, one driver,
       restorer and clock-inverter size on every node (spice/fine_line.spice; its sizing deck,
       benches/fine_sizing.py).
     - the line bench's fine_boundary_dnl (a row of the project's own) and fine_other_dnl, and
       rows carry_step_min / max from the line bench (sign-off run on commit ddee22e: boundary
       steps 0.15 / 0.15 / 0.08 LSB, every other step within 0.17 / 0.30 / 0.15 LSB, carry steps
       0.37..1.96 / 0.92..1.29 / 0.63..1.05 fine steps at tt / ss / ff: met; ``.ci/run`` on
       commit 8b6d4d3, with the plate refresh devices: 0.15 / 0.14 / 0.09 LSB, every other step
       within 0.18 / 0.25 / 0.11, carry steps 0.44..0.89 / 0.98..1.34 / 0.78..1.18: met).
   * - E3
     - code_reg's cell clocks toggle every reference period: 2.63 mW of its clock inputs, the
       clock path 10.8 mW before the logic.
     - breaks power
     - each cell's clock gated by the update window, at most one edge per update (F5). Built:
       only the selected pair's capture and the four fine-node cells see the reference clock;
       every select and bank cell sees one write pulse per update, and code_reg no longer loads
       the taps. At ss the request reached the pair captures too late and a pair took it again
       on its next edge (the fine cells written twice): the token now drops the request itself
       (failure note "code_reg: at ss a pair took the request again on its next edge").
     - row power from the loop bench's transistor run at tt: 9.67 mW = 7.91 core + 1.76 logic
       against 10 (sign-off run on commit ddee22e), 9.71 = 7.95 + 1.76 (``.ci/run`` on commit
       8b6d4d3); code_reg's cell bench (``make cellbench``,
       development runs): one token a write at every corner, the token clear of node 1's next
       clock edge by 205 ps at ss.
   * - E4
     - Lock and static skew came from less than half a dither period: one crossing counted as
       lock, static skew the mean of the first overshoot (tt: 4.42 ps where the decision flips
       about +1 ps), delta 0 in the model.
     - weakens lock and static_skew
     - the loop in two runs (design document, Benches and the loop in two runs): the settling
       run with the line and the
       divider behavioural, fitted to the bench's own table and delta, through lock and two dither
       periods; the transistor run from reset at the preset, static skew where the decision flips;
       delta measured by the loop and model benches. The detector turns at different skews going
       late and going early (about 0.5 ps apart at every corner: pd's input load follows its
       state), so the delta deck sweeps both ways, the model's detector keeps its last answer
       between the two turns, and the latency checks judge by both
       (doc/failures/loop-latency-near-flip.md).
     - loop bench (benches/loop.py, settle.py, trun.py, delta.py); known-answer tests: a run that
       ends inside its first dither period is not lock, a run whose decisions never change sign
       gives no static skew (tests/test_measure.py, tests/test_trun.py); a sweep each way with
       hysteresis, a loop whose code sits between the turns (tests/test_delta.py,
       tests/test_trun.py, tests/test_settle.py, tests/test_model.py). Outside CI, the whole
       loop on transistors at ss from the preset through lock and three dither periods (``make
       loop-long-ss``, benches/longloop.py, development run): lock at 42 cycles against the
       settling run's 41, the same dither set (fine 37 to 42, 10 updates, 23.3 ps peak to
       peak), static skew 2.11 ps where the decision first flips (all six flips 2.03 to
       2.11 ps).
   * - E5
     - code_reg still has no reset: at power-up the far leaf is dead, then gives a runt (D9).
     - silicon failure at start
     - as D9.
     - as D9: the transistor run from the logic's reset, trun_short_phases.
   * - E6
     - FREEZE with EN = 0 dropped the state: STATE idle, then search with LOCK 1, and clearing
       FREEZE restarted the search instead of resuming tracking.
     - breaks the register map's priority (OVR > FREEZE > EN)
     - dll_seq keeps its stored state while FREEZE is set, whatever EN is; dll_ctrl holds the
       calibration banks' clear while frozen.
     - logic bench case freeze_en_low; the Icarus bench's freeze section
       (doc/failures/freeze-over-en.md).
   * - E7
     - The sign-off cannot grow its time step (T/100 moved the banks' weights by 20-30 % and the
       lock code by three steps), and 405 CPU-minutes would not land on a two-core machine.
     - degrades everything after it
     - T/200 kept; fewer simulated nanoseconds: one period a code at the bit-boundary codes in
       every table, the loop in two runs, the transistor run from the first slot to the flip.
     - every bench's CPU seconds in the datasheet; CI's wall time in the closing record.
   * - F1
     - A 24-cycle transistor run could not show a correction that its own decisions chose, and
       no CI run would measure L any more.
     - weakens lock, static_skew and model_agreement
     - the transistor run from reset at the preset until the first decision 0 and the code it
       writes (at least (L + 2) 8 + N cycles after the first slot); it prints L, which the model
       and the band use.
     - loop bench: L, N, every decision and the sign of every correction, at every corner; it
       fails when L differs from the latency the model bench uses.
   * - F2
     - The agreement figure compared no step response: a model started from the run's own codes
       agrees by construction, and a share of one fine step is the table's fit error.
     - weakens model_agreement
     - one definition: the model from the transistor run's reset state; the largest gap per
       update up to the first zero crossing, as a share of the preset's two-step offset.
     - row model_agreement (loop bench, model case agreement).
   * - F3
     - Lock from the z-domain model would have eased rows lock_tt and lock, which say transistors.
     - weakens lock
     - the settling run is an ngspice run with only the line (with code_reg) and the divider
       behavioural; rx, spine, feeders, pd and retimer on transistors, with the RTL.
     - rows lock_tt and lock (loop bench's settling run).
   * - F4
     - The CPU budget did not add up (carry bench 27 minutes a corner, not 12; the loop with a run
       long enough for F1 about 32; faults rerun their rows at every corner).
     - degrades CI time
     - budgets from the measured rates, about 330 CPU-minutes and 75 minutes wall on 8 cores,
       220 the goal; the carry bench and the loop's transistor run at ss and ff tie off the core's
       idle part (benches/tieoff.py), each shown equal on a checked case at tt (make carry-check,
       make trun-check).
     - each bench's CPU seconds in the datasheet; pending bench_cpu_budget while over.
   * - F5
     - Gating code_reg's clocks to the update window still left the power row over 10 mW.
     - breaks power
     - each cell sees at most one clock edge per update (about 0.33 mW). Built (as E3).
     - row power (loop bench's transistor run at tt).

Review of the corner work
-------------------------

Cases G1 to G5 came from a reading of the corner work (the detector's feeders, the whole loop at
ss, the crossings). Each fix is in the design; the runs that cover them are named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The loop's latency at ss rested on an ideal logic: the runs put the RTL's outputs on
       code_reg's inputs 50 ps after clk_log, where the synthesised logic takes 2.56 ns at ss
       (clock tree 0.84, clock-to-Q 0.88, the XOR and its load 0.85 ns). With that delay the
       decision missed the retimer's sample and L became 3 at ss: dither over 7 codes.
     - degrades lock and the dither; moves the lock band
     - the settling and transistor runs give the logic's outputs the delay that OpenSTA finds on
       the synthesised logic at the corner with an estimated clock tree (benches/logic_timing.py:
       1.45 / 2.56 / 1.00 ns at tt / ss / ff); the retimer's first flop samples on clk_log's
       falling edge, four reference periods later (failure note "Closed loop: the logic's own
       delay made the latency three updates at ss");
       dll_lock's band from L = 2; settle-timing re-measured on today's code_reg. The transistor
       run's clock starts after the reset code stands on code_reg's inputs with that delay.
     - loop bench (L, latency_margin_ps at every corner, 800 MHz) and bench loop600 (`make
       loop-band`, 600 MHz); `make settle-timing`. Since the flow: the delay is upd's on the
       routed logic with its clock gates (bench flow: 1.726 / 3.157 / 1.156 ns), 277 / 593 /
       156 ps later than the estimate, and the latency measured again at ss (L = 2 at 800 and
       600 MHz; datasheet).
   * - G2
     - The retimer's second flop launched dec outside the logic's clock tree: at ff dec could
       change before the logic's flops took it (a hold failure: the codes a mix of old and new).
     - silicon failure
     - dec's input delay in flow/dll_ctrl.sdc from the retimer's second flop's measured
       clock-to-Q referred to clk_log's source: 0.291 ns (ss) as the maximum, 0.133 ns (ff) as the
       minimum (`make retimer-timing`), so that the flow's hold repair pads dec; the retimer's
       header says so.
     - row logic_hold_slack (bench flow, routed, both corners, 5 % derate: dec's hold slack
       0.229 ns at fast, one hold buffer on its path, development run); the fault
       sdc_dec_without_input_delay (the rule dropped): the benches time the logic against the
       retimer's arrival (flow/retimer_dec.sdc) whatever the rule says, so the unpadded dec
       misses its hold, -0.192 ns at slow (development run), and row logic_hold_slack fails.
   * - G3
     - The power row's logic share left out the wiring and the clock tree (0.25 to 0.4 mW).
     - breaks power
     - the logic's power from OpenSTA on the logic routed by the flow with the transistor run's
       parameters (its clock tree, clock gates, buffers and extracted wires) at that run's
       activity (benches/logic_power.py, routed_power); the registers that stand still while
       tracking clock-gated with the kit's dlclkp_1 (the coarse code and select, the
       calibration, the register block and its read data: 205 of the 299 flops); the clock
       tree of clkbuf_2 and clkbuf_4 (failure note power-routed-logic).
     - row power (loop bench at tt; development run: 9.847 mW = core 8.427 + logic 1.420, of
       which the clock tree 0.372).
   * - G4
     - The set's margin before the lower tap falls was not printed.
     - hides a failure
     - the cell and carry benches print set_margin_ps (a move up) and set_margin_down_ps (a move
       down: the window closes a coarse step sooner).
     - bench carry and the cell bench; at ss -40 °C set_margin_down_ps read 7.9 ps and a borrow's
       fine part landed a half period before its coarse part
       (failure note "code_reg: at ss -40 C a borrow's fall took the fine part alone"; pending
       code_reg_move_down_window).
   * - G5
     - The 600 MHz model used the latency measured at 800 MHz.
     - degrades model_agreement at 600 MHz
     - bench loop600 measures L at 600 MHz at every corner; the model bench takes it from
       benches/loop.py's LATENCY[600], which names its run.
     - bench loop600 (`make loop-band`); the model bench's latency note.
