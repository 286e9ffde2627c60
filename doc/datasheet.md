# Deskew DLL, SKY130: datasheet

A delay-locked loop that removes the insertion delay of a clock spine: it delays the received
reference through a 64-tap coarse line and a 6-bit switched-MIM fine line so that the far leaf of
a four-leaf spine rises N whole reference periods after the reference at the receiver (N = 1 or
2). A bang-bang detector compares the two ends through identical feeders; the logic (dll_ctrl,
SystemVerilog, on f_ref / 8) searches, calibrates the fine line against a coarse step and tracks.

Supply 1.8 V ±5 %, −40 to 125 °C, reference 600 to 800 MHz. Corners: tt (1.80 V, 27 °C); ss
(1.71 V, 125 °C, ss devices, resistors and MIM high); ff (1.89 V, −40 °C, ff devices, resistors
and MIM low).

Every figure names its run and its source: schematic (transistors with junction areas and the
estimated wire loads of `spice/wires.spice`, ngspice 45 with the kit's combined models, one
thread, trap integration, largest step T/200); extracted (the drawn fine line's extracted netlist,
capacitance only, inside the otherwise schematic circuit: every bench since the fine line was
drawn); settling run (the line behavioural, its delays fitted to the bench's own transistor
table, the rest on transistors); model (the sampled z-domain loop on tables its bench measures on
transistors at the same corner, the logic's RTL in the loop). The rows and CPU tables and the
skew budget come from the `.ci/run` on commit f0f3e65 (CI=true, empty HOME, 8 cores); its rows
read as the run on edceaed's did but supply_step_skew_max (47.14 against 46.84 ps) and the rows
of the benches new since (ripple, noise); the detail by bench names its own runs. "The `.ci/run` on edceaed" is
`.ci/run` on a clean clone of commit edceaed (CI=true, empty HOME, 8 cores, nothing else
running): the tests and `signoff run` of both configurations, whole.

## Pins

### Core (`spice/dll_core.spice`, subcircuit dll_core)

`.subckt dll_core pad csel0_in … csel63_in fc0_in … fc5_in fch_in fcq_in upd_in rstn_in dec
clk_log rx_out leaf0 leaf1 leaf2 leaf3 vpwr vss`. Inputs are CMOS levels, 0 to vpwr; every code
input drives one kit buf_2 (sky130_fd_sc_hd__buf_2) into code_reg.

| pin | dir | what | level, timing |
|---|---|---|---|
| pad | in | the reference clock, from its source through 50 Ω (the source and the 50 Ω are in the top) | 600–800 MHz, full swing, 60 ps edges in every bench; rx's first inverter puts about 5 fF on the pad (RC 0.25 ps) |
| csel0_in … csel63_in | in | coarse select from dll_ctrl's csel[63:0], one-hot: the tap of the coarse line that the tap tree passes | clk_log domain: may change at an update slot (clk_log rise), still while upd is high |
| fc0_in … fc5_in | in | fine code from dll_ctrl's fcode[5:0] | as csel |
| fch_in, fcq_in | in | the fine line's calibration banks, half unit (fsub[1]) and quarter unit (fsub[0]); 0 outside a calibration | as csel |
| upd_in | in | code update strobe from dll_ctrl's upd: code_reg applies the codes, its update pulse starting on the first tap0 fall after upd rises and lasting two reference periods | high in the second half of each clk_log cycle |
| rstn_in | in | reset, low active, from the logic's reset (dll_ctrl's rst_n): under it code_reg follows its code lines, which the logic holds at its reset code, so the far leaf passes whole edges from the first reference edge | in the transistor run released 3.5 reference periods after the reference starts, so that code_reg has refreshed the fine line's plates (design review B3) |
| dec | out | retimed detector decision to dll_ctrl's dec: 1 = far leaf early (add delay), 0 = late | from the retimer's second dfxtp_1, clocked at clk_log's root: changes after clk_log's rise by that flop's clock-to-Q (flow/retimer_dec.sdc gives the logic's timing that arrival) |
| clk_log | out | the logic's clock, f_ref / 8 from div8, 50 % duty | 75–100 MHz |
| rx_out | out | the received reference; skew is measured from rx_out to leaf3, 50 % to 50 %, rising edges | carries a replica of the far leaf's load (121 fF at tt, rx's load arithmetic) so that both feeders see the same edge: add no load |
| leaf0 … leaf3 | out | the four clock leaves of the spine, each with its 100 fF core clock-pin load (kit MIM, inside dll_core); leaf3 is the far leaf and feeds the detector | rising edge N·T after rx_out's in lock |
| vpwr, vss | supply | core supply and ground | 1.8 V ±5 % |

### Logic (`rtl/dll_ctrl.sv`, module dll_ctrl)

| port | dir | what | timing |
|---|---|---|---|
| clk_log | in | logic clock, from dll_core's clk_log | f_ref / 8 |
| rst_n | in | reset: asynchronous assert, release through a two-flop synchroniser | the first working edge is the third clk_log rise after the release |
| dec | in | retimed detector decision, from dll_core's dec | one decision taken at each update slot |
| addr[3:0], wdata[15:0], we, re | in | register port (map below) | a write acts at the clk_log edge where we is high; a read latches rdata at the edge where re is high |
| rdata[15:0] | out | register read data | |
| csel[63:0] | out | coarse select, one-hot at every update, to csel*_in | changes only at a slot (clk_log rise) |
| fcode[5:0] | out | fine code, to fc*_in | as csel |
| fsub[1:0] | out | calibration banks ([1] half unit, [0] quarter unit), to fch_in, fcq_in; set only during a calibration's sub-step trials | as csel; changed in an update of their own |
| upd | out | update strobe, to upd_in: falls at each slot, rises at the falling edge half a cycle later; glitch-free (the XOR of a rising- and a falling-edge toggle flop) | routed clk_log to upd rise 1.726 / 3.157 / 1.156 ns at tt / slow / fast (bench flow, development run, extracted parasitics) |
| lock, lol | out | lock and loss-of-lock flags (also in STATUS) | |

Parameters (reset values): C_RST 8 and F_RST 32 (codes out of reset), FCAL_RST 23, CTRL_RST
0x0021 (EN = 1, KSEL = 2: K = 4 after lock), CLO_RST 3, CHI_RST 4, L_LOCK 2, L_WAIT 4, L_GEAR 2,
F_MAX 8. One code update a clk_log cycle; every update is of one kind (a fine move of at most
F_MAX codes, one coarse tap with the fine code still, or a carry or borrow of net 1 to 2 fine
steps), csel one-hot before and after it. The loop's latency is L = 2 updates at every corner
(design document, The loop).

## Rows

Every row of the specification at every corner it holds at, with its bench, source and status.
The status is the sign-off's in that run: ripple_jitter (pending, failure note "Ripple at 600
MHz: the path locks two periods long, and the jitter goes with its delay") and logic_bench (the
listed miss, failure note "Calibration: F_cal to a whole fine step only") fail and are pending;
the stretch rows gate nothing.

<!-- rows: generated by doc/rows.py; do not edit -->

Rows of the specification, .ci/run on commit f0f3e65, 72.3 minutes wall (generated by doc/rows.py
from the run's spec/values.csv and report.json; do not edit).

| Row | Limit | tt | ss | ff | Bench | Source | Status |
|---|---|---|---|---|---|---|---|
| line_range | ≥ 2.1 ns | 4.114 | 5.524 | 3.154 | line | transistors, fine line extracted | pass |
| fine_span | ≥ 1.25 coarse steps | 3.467 | 4.178 | 2.719 | line | transistors, fine line extracted | pass |
| carry_step_min | ≥ 0 fine steps | 1.034 | 1.033 | 1.131 | line | transistors, fine line extracted | pass |
| carry_step_max | ≤ 2 fine steps | 1.277 | 1.384 | 1.321 | line | transistors, fine line extracted | pass |
| carry_glitches | ≤ 0 pulses | 0 | 0 | 0 | carry | transistors, fine line extracted | pass |
| detector_offset | ≥ -15 and ≤ 15 ps | -5.898 | -8.695 | -4.235 | detector | schematic (rx, spine, feeders, pd) | pass |
| lock_tt | ≤ 64 cycles | 42 | – | – | loop | settling run: line behavioural (fitted to the bench's transistor table), the rest transistors | pass |
| lock | ≤ 64 cycles | 42 | 36 | 47 | loop | settling run: line behavioural (fitted to the bench's transistor table), the rest transistors | pass |
| static_skew | ≥ -40 and ≤ 40 ps | 1.1 | -2.46 | -0.19 | loop | transistor run: the core (its idle part tied off at ss and ff), fine line extracted, the routed logic's delays | pass |
| model_agreement | ≤ 20 % | 7.24 | 11.18 | 3.34 | loop | model against the transistor run | pass |
| ripple_jitter | ≤ 60 ps | 93.56 | – | – | ripple | transistors, fine line extracted | fail |
| ripple_jitter_slow (stretch) | ≤ 60 ps | – | 102.6 | – | ripple | transistors, fine line extracted | stretch, missed |
| random_jitter (stretch) | ≤ 2 ps | 0.3743 | 0.4277 | 0.2937 | noise | estimate: .noise and impulse sensitivity on transistors, fine line extracted | stretch, met |
| power | ≤ 10 mW | 9.848 | – | – | loop | transistor run (core supply) plus the routed logic (OpenSTA with its parasitics) | pass |
| lock_time | ≤ 30 us | 11.34 | 8.927 | 8.247 | model | model (tables from transistors, fine line extracted; RTL in the loop) | pass |
| supply_step_skew_min | ≥ -60 ps | – | -32.87 | – | model | model (tables from transistors, fine line extracted; RTL in the loop) | pass |
| supply_step_skew_max | ≤ 60 ps | – | 47.14 | – | model | model (tables from transistors, fine line extracted; RTL in the loop) | pass |
| supply_step_lock | ≤ 0 drops | – | 0 | – | model | model (tables from transistors, fine line extracted; RTL in the loop) | pass |
| logic_bench | ≤ 0 failures | 1 (no corner) | – | – | logic | RTL (Icarus, cocotb with the model) | fail |
| logic_reset | ≤ 0 outputs | 0 (no corner) | – | – | logic | RTL (Icarus, cocotb with the model) | pass |
| logic_setup_slack | ≥ 0 ns | 0.2895 (no corner) | – | – | flow | routed logic, extracted parasitics | pass |
| logic_hold_slack | ≥ 0 ns | 0.076 (no corner) | – | – | flow | routed logic, extracted parasitics | pass |
| logic_route | ≤ 0 violations | 0 (no corner) | – | – | flow | routed logic, extracted parasitics | pass |

<!-- end rows -->

## Sign-off time

The run's CPU seconds, from its own folder (`python3 doc/rows.py --datasheet LABEL
build/signoff/deskew` refills this table and the one above).

<!-- cpu: generated by doc/rows.py; do not edit -->

CPU seconds of each bench a corner, .ci/run on commit f0f3e65, 72.3 minutes wall (generated by
doc/rows.py from the run's command.log files, each bench's own count of its children's CPU; do not
edit). Budget: CPU-minutes a corner (design document, Benches and the loop in two runs); a figure in
bold is over it.

| Bench | Budget (CPU-min a corner) | tt | ss | ff | CPU-min |
|---|---|---|---|---|---|
| loop | 32 | **4,249** | 1,817 | 1,870 | 132.3 |
| model | 7 (ss 12) | **469** | **807** | **441** | 28.6 |
| line | 8 | 430 | 427 | 431 | 21.5 |
| carry | 27 | **1,767** | **1,743** | **1,834** | 89.1 |
| detector | 3 | **335** (30 samples) | **357** (30 samples) | **316** (30 samples) | 16.8 |
| ripple | 10 | **642** | **617** | – | 21.0 |
| noise | 8 | **713** | **675** | **664** | 34.2 |
| logic | 15 in all (logic, flow) | 22 (no corner) | – | – | 0.4 |
| flow | 15 in all (logic, flow) | 1,241 (no corner) | – | – | 20.7 |
| fault fine_units_at_least_plate (bench model) | – | – | 678 | – | 11.3 |
| fault lock_flags_without_reset (bench logic) | – | 18 (no corner) | – | – | 0.3 |
| fault sdc_dec_without_input_delay (bench flow) | – | 1,070 (no corner) | – | – | 17.8 |
| fault coarse_taps_16_17_swapped (bench model) | – | – | 668 | – | 11.1 |
| logic, flow, in all | 15 in all | | | | **21.1** |
| faults, in all | about 25 in all | | | | **40.6** |
| **in all** | the whole run at most 330 (goal 220), 75 minutes wall | | | | **405.0** |

Total 405.0 CPU-minutes (24,301 CPU s: benches 21,867, faults 2,434) by the benches' own counts,
this configuration's folder only; the tests, pip and the sign-off's own work are not counted.

<!-- end cpu -->

The `.ci/run` on commit f0f3e65 (CI=true, empty HOME, 8 cores, nothing else running; 13:00:30
to 14:12:47): 72.3 minutes wall; the tests (558 and 235 passed); fine_line SIGNOFF PASS; deskew
SIGNOFF OPEN (exit 0): spec OPEN, 19 of 21 rows (ripple_jitter and logic_bench pending), faults
OPEN, 3 of 4 caught (the listed miss fine_units_at_least_plate). The fine line's own configuration
(signoff/fine_line.toml, not in the table above): bench fine 55 / 52 / 52 CPU s at tt / ss / ff,
its fine-bank fault 65 / 58 / 61: 343 CPU s; 410.7 CPU-minutes for the whole run, over the 330
of the budget (pending bench_cpu_budget). Every bench took 5 to 20 % more CPU seconds here than in
its development run beside fewer neighbours (the loop at tt: 4,249 against 3,223). The loop at tt
keeps its transistor run whole (row power) and runs the logic's flow with that run's parameters
beside its two runs; at ss and ff the transistor run, and the carry, ripple and noise benches at
every corner, tie off the core's idle part (benches/tieoff.py). The CPU seconds a bench prints
follow the machine it runs on (the earlier runs, at the end).

## Jitter in lock

An integrator adds two parts: the deterministic jitter of the path under supply ripple, and the
loop's own dither in lock.

| part | tt | ss | ff | run, source |
|---|---|---|---|---|
| ripple: far-leaf jitter peak to peak under 30 mV p-p of 20 MHz on the supply (ps), row ripple_jitter ≤ 60 at tt (ripple_jitter_slow at ss, stretch) | **93.6** (unmet) | **102.6** | – | bench ripple, `.ci/run` on f0f3e65 (the development runs read the same): the path and code_reg (idle part tied off) at the 600 MHz lock codes, frozen; transistors, fine line extracted |
| ripple: residual with the ripple at 0 (ps) | 0.07 | 0.12 | – | the same runs |
| random jitter added at the far leaf, rms (ps), an estimate; row random_jitter ≤ 2 (stretch) | 0.374 | 0.428 | 0.294 | bench noise, `.ci/run` on f0f3e65 (the development runs read the same): impulse sensitivity from 34 charge kicks in one transient, device noise from .noise at the kicks' bias points, white 0.373 / 0.425 / 0.292 and flicker (10 to 400 MHz) 0.036 / 0.045 / 0.033; the 800 MHz lock codes; transistors, fine line extracted |
| loop dither at K = 1, 800 MHz: codes, peak to peak (ps) | 38–43, 16.6 | 45–50, 27.7 | 46–51, 10.5 | bench loop, settling run (line behavioural), `.ci/run` on edceaed |
| loop dither in lock with the gear engaged (K = 4 after lock), 600 MHz: codes, peak to peak (ps) | 27–32, 17.6 | 17–22, 27.6 | 14–19, 10.2 | model (RTL in Icarus, L = 2) on bench model's tables of the `.ci/run` on edceaed, 240 updates past the lock flag |
| the same at 800 MHz | 20–25, 16.7 | 16–21, 27.1 | 24–29, 10.3 | model on bench loop's tables of that run |

The ripple row is unmet: at 600 MHz the loop locks two periods long (N = 2: at tt the one-period
crossing lies near coarse 2, below the search's first code C_LO = 3, which keeps three coarse
steps below the lock for supply and temperature drift; one period would need D_min at most about
1.3 ns, and it is 1.434), and the jitter goes with the path's delay, 3.55 ns: its supply
sensitivity (dD/D)/(dV/V) −1.59 at tt times the ripple's 1.67 % times 3.55 ns; the receiver's
share 5.3 ps. With one period the same sensitivity would give about 48 ps (an estimate, not a
run). Pending ripple_jitter.

The gear does not narrow the dither yet: with K = 4 after the flag the model dithers over 5 fine
steps at every corner and both ends of the band, the K = 1 width, with a period of 20 updates
(10 at K = 1). A K = 4 step is followed by a window that repeats its sign, so the gear drops
to K = 1; the K = 1 slew overshoots by L codes, and the next K = 4 step cannot reach the
crossing (pending gear_dither, the project's own limit of 2 fine steps peak to peak). The
whole loop on transistors at ss with K = 4 after the flag (`make loop-long-ss`, 918 reference
cycles) was stopped at 586 ns of 1,152 ns after 2 CPU-hours, to keep the machine's memory for the
sign-off run; it has no figure.

## Skew budget

The static skew at the far leaf by source, each corner, in ps (positive: the leaf late), from the
`.ci/run` on commit f0f3e65 (`python3 model/skew_budget.py build/signoff/deskew`; schematic runs:
bench detector's 30 mismatch samples for the detector's and the input path's parts, bench line
for the end cells, the δ run of bench loop for the four leaves' spread; the fine line extracted
where the bench simulates it). The two random parts move together in the samples, so their
root-sum-square lies below the detector row's own 3σ; the all-linear worst case stands beside it.
Against row static_skew's ±40 ps.

| part | kind | tt | ss | ff |
|---|---|---|---|---|
| detector offset (pd's share), mean / 3σ | systematic (sign) / random | -0.16 / 3.32 | -0.14 / 5.05 | -0.04 / 2.28 |
| input-path mismatch (feeders' difference), mean / 3σ | systematic (sign) / random | -0.03 / 4.11 | -0.08 / 5.84 | -0.10 / 2.87 |
| end-cell imbalance (largest coarse step from the mean) | systematic (magnitude) | 0.11 | 0.23 | 0.16 |
| leaf-to-leaf spine skew (four leaves' spread) | systematic (magnitude) | 0.01 | 0.02 | 0.01 |
| signed parts added with their signs | sum | -0.19 | -0.22 | -0.14 |
| systematic: the signed sum's size + magnitudes | sum | 0.30 | 0.47 | 0.31 |
| random: 3σ in root-sum-square | sum | 5.29 | 7.72 | 3.67 |
| budget: systematic + random RSS | sum | 5.59 | 8.19 | 3.97 |
| worst case: every part linear | sum | 7.73 | 11.36 | 5.46 |
| row detector_offset's own mean / 3σ (pd + feeders per sample) | beside | -0.19 / 5.71 | -0.22 / 8.48 | -0.14 / 4.10 |
| loop bench's static skew (transistors, nominal) | beside | +1.10 | -2.46 | -0.19 |

## Register map (dll_regs; reset values in brackets)

| addr | name | bits |
|---|---|---|
| 0x0 | CTRL (RW) | [0] EN run the sequencer [1]; [1] FREEZE [0]; [2] OVR codes walk to OVR_CODE, sequencer held [0]; [5:4] KSEL, K after lock = 1 << KSEL [2]; [6] CAL write 1 to start a calibration while tracking, reads 0; [7] TRACK_ONLY a start goes straight to fine tracking from the present codes [0]. Priority OVR > FREEZE > EN |
| 0x1 | OVR_CODE (RW) | [5:0] fine [32]; [13:8] coarse [8] |
| 0x2 | CODE (RO) | [5:0] live fine; [7:6] live calibration banks ([7] half unit, [6] quarter unit; 0 outside a calibration); [13:8] live coarse (the selected tap); [15:14] read 0 |
| 0x3 | FCAL (RW) | [5:0] F_cal, fine steps per coarse step; a write overrides, a calibration writes its result [23] |
| 0x4 | STATUS (R, W1C) | [0] LOCK; [1] LOL; [2] LOL_SEEN (write 1 to clear); [3] AT_END; [4] TRIM_FAIL; [5] SEARCH_FAIL; [10:8] STATE (0 idle, 1 search, 2 calibrate, 3 acquire, 4 track, 5 override) |
| 0x5 | SEARCH (RW) | [5:0] C_LO, first coarse code of the search [3]; [13:8] C_HI, taps the found code must leave above [4] |
| 0x6 | CALRES (RO) | [7:0] q0, [15:8] q1: the two crossings of the last calibration in quarter fine steps (fine code = q / 4); F_cal = \|q0 − q1\| / 4 rounded to nearest [0] |

Port: addr[3:0], wdata[15:0], we, re, rdata[15:0] on clk_log (f_ref / 8); a write acts at the
edge where we is high, a read latches rdata at the edge where re is high.

## Plots

- Tuning curves at tt: ![tuning curves](tuning_curve.png) line bench, sign-off run on commit
  0d9acb4 (schematic, before code_reg's rebuild and the fine line's resize).
- Lock transient at tt, both loop runs: ![lock transient](lock_transient.png) loop bench,
  sign-off run on commit 0d9acb4 (settling run and transistor run, schematic, before code_reg's
  rebuild).
- The fine line's layout: ![fine line layout](fine_line_layout.png) `layout/fine_line.py`
  (`make layout-png`).
- The routed logic, met1 to met5: ![logic layout](logic_layout.png) drawn by bench flow.
- Random jitter by source at tt: ![jitter by source](noise_by_source.png) bench noise,
  development run at tt (an estimate: impulse sensitivity and .noise; `make noise-tt noise-png`).

## Blocks

| block | what | MOSFETs |
|---|---|---|
| rx | inverter input stage, inverter, kit clkbuf_16 (the leaf buffer, R1), 94.9 fF MIM replica load | 44 |
| coarse_line | 64 inverter-pair cells, dummy end load | 260 |
| tap_tree | one-hot NAND2 gating, 6-level symmetric NAND2 merge tree (R2, R5) | 886 |
| fine_line | input stage, four MIM nodes in identical surroundings (one driver, restorer and clock-inverter size, a follower after node 4), 63 units of 1.5 × 1.5 µm on nfet_01v8_lvt switches, half- and quarter-unit calibration banks, a plate refresh device on each bank of 8 units and more; drawn | 43 |
| code_reg | 32 pair captures on the tap tree's level-1 nodes, 64 select cells written make-before-break on one write, a wired-OR token line to four identical fine-node cells, nine bank cells; each fine-node cell's plate refresh pulse; one write edge per update per cell | 2,006 |
| spine | kit clkbuf_8 root and branches, clkbuf_16 leaves, met4 trunk, branches and stubs, the feeder's input copied on leaf0..leaf2 | 232 |
| feed | four inverters and the 875 µm return wire (its replica on the reference side); one subcircuit on both sides | 8 each |
| pd | six-NAND balanced D flip-flop with dummies | 36 |
| div8 | three TSPC divide-by-2 stages | 37 |
| retimer | two kit dfxtp_1, the first clocked on clk_log's falling edge through a kit delay cell | 59 |

Transistor counts include the kit cells' transistors and come from the netlists' headers (the
design document, Blocks, gives each block's sizes and their reasons).

## Measurement detail by bench

The figures of each bench beyond the rows, with their runs. Where a figure here is a row's, the
table of rows above has it from the same run.

### Fine line, drawn (`signoff/fine_line.toml`: layout, DRC, LVS, extraction, bench `fine`)

`layout/fine_line.py` (gdstk; `make layout`, `make layout-png`) draws the block in six slices at
a 13.6 µm pitch: the input stage, the four nodes and the gate dummy. Each node's driver, clock
inverter and restorer sit in one inverter row at the same places in every slice; its bank
switches (nfet_01v8_lvt fingers) in a switch row above; its array of 1.5 × 1.5 µm
cap_mim_m3_1 units over them, each column of units over its own switch fingers, so that every
unit carries the same plate wiring (island, one via2, one pitch of met2). Nodes 1 to 3 hold 4 × 4
units of one bank; node 4 its banks of 2, 1, the half-unit plate, the quarter-unit pair, 4 and 8
(two columns) side by side. Ports are labelled in the top cell (met1; ck1..ck4 on met2 at the
bottom edge). Area 1,907 µm² (signoff's figure; about 80 × 23 µm).

Checks (`signoff run signoff/fine_line.toml`: SIGNOFF PASS and the two faults caught in the
`.ci/run` on edceaed; the counts below from the `.ci/run` on commit 8be4daa and the development
runs): DRC clean in the sign-off's decks, the kit's KLayout manufacturing deck (sky130A_mr.drc)
and Magic's full rules (density and antenna rules not run); clean too in the kit's other KLayout
deck, sky130A.lydrc with its front-end rules on, which adds rule lvtn.4b (a development run on
commit 0341336, not part of CI); LVS (netgen) matches: 43 MOSFETs drawn as 130 fingers, 63 units
and three least plates; extraction 191 capacitors. Extracted at typical: each unit's island 0.43
fF to its node's comb (in parallel with the plate), each plate node x 0.61 fF a unit to the rest on
nodes 1 to 3 and 0.68 / 0.73 / 0.77 / 0.80 fF a unit on node 4's banks of 8 / 4 / 2 / 1; each node
7.6 fF to the rest (node 4: 8.6), against 3 fF estimated on the schematic.

Bench `fine` (the fine line alone as the line has it: the tap tree's last stages in, the spine and
its four 100 fF leaves out, code_reg's fine-node cells and bank-gate drivers; four coarse cells for
the coarse step; 800 MHz, one period a code). Extracted: the `.ci/run` on edceaed (56 / 53 / 60 CPU
s; the development runs of the same figures 34 / 83 / 92); schematic: development runs (`signoff sim
signoff/fine_line.toml fine --corner C`, estimated loads):

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| span over the largest of four coarse steps, extracted (row fine_span) | ≥ 1.25 | 3.47 | 4.19 | 2.73 |
| the same, schematic | – | 3.04 | 3.49 | 2.25 |
| fine step (span / 63, ps), extracted / schematic | – | 3.41 / 2.99 | 5.47 / 4.55 | 2.08 / 1.71 |
| steps 15 → 16, 31 → 32, 47 → 48 (LSB), extracted | 1 ± 0.25 (own row) | 1.10 / 1.14 / 1.22 | 1.09 / 1.12 / 1.24 | 1.13 / 1.18 / 1.19 |
| the same, schematic | – | 0.96 / 1.03 / 1.14 | 0.95 / 1.01 / 1.13 | 0.92 / 1.06 / 1.05 |
| D(0), the tree's last stages to the far leaf (ps), extracted / schematic | – | 856 / 799 | 1,186 / 1,111 | 652 / 586 |
| half / quarter bank at fine 0 (fb0's weight), extracted | – | 0.45 / 0.27 | 0.46 / 0.25 | 0.43 / 0.27 |

The boundary steps and the node stage at ss (181 ps against T/8 = 156 on the extracted line,
the sizing deck at ss) are pending (fine_boundary_steps, fine_node_stage_ss; failure note "Fine
line layout: a bank's plate wiring set the bit-boundary steps"). Faults on this configuration:
the three 16-unit banks drawn with one unit each (bench fine: span 0.70 coarse steps at ff in a
development run, row fine_span) and the top row of each array left without its via3 (LVS).

### Delay line (bench `line`, 800 and 600 MHz through 50 Ω, 60 ps edges)

The `.ci/run` on edceaed, transistors, fine line extracted (rows line_range, fine_span,
carry_step_min and carry_step_max: the table of rows):

| figure | budget | tt | ss | ff |
|---|---|---|---|---|
| coarse step mean, min–max (ps) | 60–80 tt, ≤ 100 ss, ≥ 38 ff | 61.89, 61.84–62.00 | 82.21, 82.11–82.44 | 47.98, 47.87–48.14 |
| spread of the 63 coarse steps (ps / fine steps) | ≤ 1 fine step | 0.16 / 0.05 | 0.33 / 0.06 | 0.27 / 0.13 |
| D_min, rx_out to far leaf at code (0, 0), 800 MHz (ns) | ≤ 1.3 at tt | **1.434** | 1.991 | 1.101 |
| fine step (span / 63, ps); span at 800 MHz (ps) | 2.5–4 at tt | 3.41; 215.0 | 5.47; 344.5 | 2.08; 130.9 |
| largest fine DNL (LSB); at the bit-4 and bit-5 boundaries / elsewhere | ≤ 1; ±0.25 at the boundaries (own row) | 0.209; 0.209 / 0.181 | 0.251; **0.251** / 0.245 | 0.228; 0.228 / 0.211 |
| calibration banks at fine 0: half / quarter, in fb0's weight | 0.5 ± 0.1 / 0.25 ± 0.07 | 0.45 / 0.27 | 0.46 / 0.25 | 0.45 / 0.29 |
| F_cal at all eight phases (true F) | – | 18 (18.11–18.15) | 15 (14.73–15.07) | 23 (22.84–22.92) |
| whole periods N the line reaches with 0.3 ns margin, 800 / 600 MHz | – | 2 / 2 | 2 / 2 | 2 / 1 |

Budgets: design document, Budgets. D_min misses its budget at tt (the fine line's input stage and
node 4's follower add 45 ps, the extracted line 56 to 75 ps more than the schematic's estimate;
pending line_d_min); the boundary steps sit at the edge of their own row (pending
fine_boundary_steps).

How the bench measures: one ngspice process, one period a code, every tap probed on every edge (20
edges, 34 ns at tt): at coarse 0 a warm edge, (0, 0) at 600 MHz, then at 800 MHz (0, 63), (0, 0),
(0, 0) with each calibration bank and (0, 1); then the fine line's bit-boundary codes 2, 4, 7, 8, 15
(alone and with each bank), 16, 31, 32, 47, 48 with the coarse code walking up 6, 11, 17, 23, 29,
34, 40, 46, 52, 57; last (63, 63) at 600 MHz. The line carries code_reg's input stage on its taps
and fine-node clocks and code_reg's own bank-gate drivers; each visited tap times its own select
from its own edges, a bank changes only after the edge has passed its node. Tap delays from every
edge; the tree path measured at the 12 coarse codes visited (spread 0.22 / 0.31 / 0.53 ps at tt / ss
/ ff in this run) and interpolated between them (the 64 tree paths are one structure); the fine line
at the 13 codes measured, the other codes from the fit (benches/linebench.py fine_fit; its check
code 7 missed by 0.27 / 0.84 / 0.47 ps at tt / ss / ff in this run).

- Carry steps (rows carry_step_min / max): on the bench's own 800 MHz table the model with the RTL
  (dll_cal in dll_ctrl, Icarus under cocotb, model case cal_phases) runs from reset at eight
  phases within one fine step (the lock point moved by p/8 of a step), reads F_cal, and every
  carry (c, 63) → (c + 1, 64 − F_cal) and borrow (c + 1, 0) → (c, F_cal − 1) of
  rtl/dll_carry.sv over the 63 boundaries is weighed in the line's mean step
  (benches/carry_steps.py).
- This one-process form against the line bench's earlier 64-code diagonal (tt, commit e4d6766, 1,223
  CPU s lone, the same measurement code on both runs): tree path within −0.01..+0.12 ps, the fine
  line at the 13 shared codes within ±0.11 ps except code 8 (+0.23 ps, read after code 7), the
  banks' weights within 0.03 ps, every free coarse step within 0.04 ps. Two definitions changed: a
  tap is taken in its own selected state (its leaf gate lengthens the step into it by about 0.08 ps
  and the step after it by 0.5 ps), and the fine delay includes fine bit 5's pick-up at the tree
  output, so that the two add up to the delay from rx_out to the far leaf.
- The fault fine_banks_without_multiplier (the three 16-unit banks written without their m = 16)
  gave fine_span 0.57 to 0.89 coarse steps against 1.25 (`.ci/run` on commit 8b6d4d3, schematic);
  it now stands on the fine line's own configuration.

### Closed loop (bench `loop`, 800 MHz, K = 1, from the preset two fine steps short)

The loop in two runs (design document, Benches and the loop in two runs; design review E4, F1 to
F3), each figure naming its run, after the bench's own table (the line bench's one-process form at
800 MHz: 17 edges) and the detector's nominal offset and hysteresis (benches/delta.py: pd and both
feeders, the reference feeder from the real rx through 50 Ω, the feedback feeder from the real
spine's far leaf with its four 100 fF leaves, the spine driven by a bench source with the fine
line's output edge; the leaf's edge moved 0.25 ps a cycle over ±4 ps, early to late and then late to
early, each sweep its own transient): delta is the centre of the detector's two turns, and the
model's detector keeps its last answer between them (pd's input load follows its state; failure note
"Loop bench: neither run could tell its latency at tt, a code next to the detector's flip"). The
lock code: the smallest N the line reaches at N·T − delta, with its two codes at least 0.8 ps from
either turn and the fine code nearest mid-range; the preset is two fine steps below it. The logic's
delay on its outputs is the routed flow's (benches/logic_timing.py, LOGIC_DELAY).

The `.ci/run` on edceaed, fine line extracted (rows lock_tt, lock, static_skew, model_agreement
and power: the table of rows):

| figure | tt | ss | ff |
|---|---|---|---|
| delta / hysteresis (ps; model sign: the loop settles where skew + delta = 0) | +0.122 / 0.500 | −0.126 / 0.512 | +0.130 / 0.504 |
| N, lock code (coarse, fine) from the table; preset fine code | 2, (15, 40); 38 | 2, (3, 48); 46 | 1, (1, 48); 46 |
| the logic's delay on its outputs (ps); L (updates); latency margin (ps) | 1,726; 2; 4,835 | 3,157; 2; 2,491 | 1,156; 2; 5,986 |
| settling run: preset skew (ps); dither codes, peak to peak (ps), period (updates); mean skew in lock (ps) | −7.67; 38–43, 16.57, 10; 1.52 | −9.89; 45–50, 27.74, 10; 0.05 | −5.70; 46–51, 10.49, 10; 0.14 |
| transistor run: cycles; preset read (ps); shortest far-leaf phase (T); phases under 0.40 T; disturbed decisions | 70; −7.12; 0.476; 0; 0 | 70; −10.85; 0.476; 0; 0 | 69; −5.68; 0.471; 0; 0 |
| power at tt (mW): core + logic (the logic's clock tree) | 8.428 + 1.420 (0.372) | – | – |
| CPU s: table and delta / settling run / transistor run | 460 / 485 / 1,463 (whole) | 461 / 479 / 770 (tied off) | 463 / 515 / 775 (tied off) |

- The settling run ("settling run, behavioural line, divider on transistors"; benches/settle.py,
  tb/dll_settle.sv): the line with code_reg in Verilog under d_cosim, each reference edge n
  delayed to r(n) + D(c, f) − OUT of the code that code_reg holds when the edge passes the fine
  line's last node (code_reg's capture timing measured on the whole core, `make settle-timing`),
  driving the real spine's input through a dac_bridge with the fine line's edge; rx, the spine
  with its four 100 fF leaves, both feeders, pd, div8 and the retimer on transistors; the RTL
  (dll_ctrl) in the same Icarus. Each run checks itself: the far leaf lies within 0.044 / 0.045 /
  0.041 ps of the table at every edge (this run). Lock: from the preset's first far-leaf edge
  until the skew has crossed zero and stays within ±(L + 1) fine steps of the lock point for the
  rest of the run, with two whole dither periods after it.
- The transistor run (benches/trun.py): the core (every analog block, code_reg and the code-line
  buffers) with the RTL from the logic's reset at the preset, from zero with no initial
  condition: code_reg takes the reset code under the logic's reset (design review D9, E5); the
  reference runs for 3.5 periods under the reset, so that code_reg refreshes the fine line's
  plates before the release (design review B3). The run lasts until the first decision 0 and the
  code it writes reach the far leaf; the static skew is the mean of the skews at the codes on
  both sides of the decision's flip.
- Tie-off (at ss and ff; benches/tieoff.py: code_reg's idle pair captures and select cells, the tap
  tree's nodes that only idle leaves feed, the idle select lines' buffers; 1,976 of 4,150 MOSFETs);
  at tt, where row power stands, the run is whole. The checked case (`make trun-check`, development
  runs at tt, fine line extracted, side by side with other runs): whole, 1,607 CPU s, L = 2, lock 42
  cycles, preset −7.12 ps, static skew 1.10 ps, model_error_pct 7.27, core power 8.427 mW; tied off,
  591 CPU s, L = 2, lock 42, preset −7.28 ps, static skew 0.95 ps, model_error_pct 5.12, core power
  8.354 mW (0.073 mW, 0.9 %, low: the reason tt stays whole). Their 68 far-leaf edges after the
  first agree to 0.169 ps (mean −0.155 ps, the tied-off line early); the first, the line's start
  from zero, by 12.9 ps.
- Agreement (row model_agreement): the model from the same reset state (model case agreement)
  with this table, delta, the hysteresis and L: the largest gap per update up to the first era
  at zero or past it, as a share of the preset's offset. Before the plate refresh (commit
  ddee22e) an off fine bank's bottom plate kept the level of its last opening and the row read
  22.20 % at ff (failure note "Fine line: an off bank's bottom plate keeps the charge it had when
  its switch opened").
- Power (row power, tt): the core's supply over the transistor run from its eighth reference
  period, spine and leaves included, plus the logic: the flow run again with the transistor run's
  parameters and OpenSTA at tt on the routed netlist with its extracted parasitics, at the
  transistor run's activity (its VCD).
- Known-answer tests: a run that ends inside its first dither period is not lock
  (tests/test_measure.py, dither_lock); a run whose decisions never change sign gives no static
  skew and fixes no latency, a loop whose code sits between the detector's turns fixes L only
  with both turns (tests/test_trun.py, tests/test_settle.py).

### The band's other end (bench loop600, `make loop-band`, 600 MHz, outside CI)

The loop bench's two runs at 600 MHz with its own table and delta at 600 MHz, the logic's delay
on the code lines as at 800 MHz (1.45 / 2.56 / 1.00 ns at tt / ss / ff). Development runs on the
tree of commit 85f1319 (schematic; the settling run with the behavioural line), all three corners
side by side with the loop bench's ss run and two carry runs, so their CPU seconds run high:

| figure | tt | ss | ff |
|---|---|---|---|
| N, lock code (coarse, fine) from the table; preset fine code | 1, (4, 13.28); 11 | 2, (16, 22.31); 20 | 1, (12, 30.89); 29 |
| transistor run: L (updates); static skew (ps); shortest far-leaf phase (T) | 2; 0.60; 0.477 | 2; 1.87; 0.458 | 2; 0.22; 0.468 |
| settling run: L from its decisions; latency margin (ps) | 2; 7,962 | 2; 6,449 | 2 or 3 (no single fit); 9,528 |
| settling run: lock_cycles; dither codes, peak to peak (ps) | 42; 11–16, 15.3 | 42; 20–25, 22.8 | no lock in 235 cycles; 28–34 |
| model_error_pct | 6.10 | 13.05 | 17.34 |
| power (mW): core + logic | 7.67 = 5.99 + 1.69 | – | – |
| CPU s (bench) | 3,256 | 3,125 | 3,732 |

At ff the code 31 lay between the detector's two turns (+0.02 ps, turns about 0.5 ps apart) and
the dither took seven codes, its ends 0.24 ps outside the settling run's band of ±(L + 1) steps
about the table's crossing (failure note "Loop at 600 MHz, ff: a code inside the detector's
hysteresis widened the dither past the lock band"; pending loop600_ff_dither). The logic's lock
window (a span of at most 2 (L + 1) = 6 steps) holds seven codes. The model bench's 600 MHz rows
use L = 2 at every corner from these runs. With the fine line extracted (bench loop600,
development runs, `make loop-band`) the ff settling run locked in 38 cycles, its dither 37..42
(six codes), L = 2 at every corner: not seen again there; the band's treatment of the hysteresis
is still open.

### Code register (cell bench, `make cellbench`; not in the sign-off)

The whole core on transistors with bench sources on code_reg's code, update and reset inputs,
800 MHz (benches/cellbench.py, schematic): from code_reg's reset at (21, 31), sixteen updates,
four moves at four phases each (fine 31 to 32 with both calibration banks on, so all nine bank
cells change, and back; coarse 21 to 22 and back, across a pair boundary). Development runs on
the tree of commit 8b6d4d3 (the fine line's plate refresh, the token dropping the request),
1,023 / 1,024 / 1,067 CPU s (the ss run with the request, done, the
token line and two pairs' latches probed as well):

| figure | tt | ss | ff |
|---|---|---|---|
| shortest far-leaf phase (share of T; rows' limit 0.40, budget 0.42) | 0.465 | 0.443 | 0.448 |
| far-leaf phases under 0.40 T | 0 | 0 | 0 |
| rising edges a change took / farthest edge outside old..new (ps) | 1 / 0.18 | 1 / 0.39 | 1 / 0.47 |
| new select's rise after the both-high window opens (ps) | 315 | 436 | 242 |
| old select's fall before the window closes (ps) | 93 | −142 | 256 |
| old select's fall after the new one's rise (ps) | 100 | 147 | 72 |
| token's rise before node 1's clock / its fall before the next (ps) | 99 / 328 | 181 / 205 | 120 / 393 |
| banks changed after their node fell / done before it rose (ps) | 274 / 211 | 376 / 51 | 206 / 332 |

One token a write at every corner: at ss each pair's latch lets go of the request at least 99 ps
before that pair's next edge. On the tree of commit eca7e1e the token was still high 956 ps
after node 1's next clock rise at ss and the fine cells were written twice (failure note
"code_reg: at ss a pair took the request again on its next edge"). At ss the old select falls
142 ps after the lower tap (the phase stays above 0.42 T; code_reg's header; pending
code_reg_ss_window). Power-up: the transistor run starts from code_reg's reset with the
reference running for 3.5 periods, so that the fine line's plates are refreshed before the
release (loop bench). A deck of code_reg alone at ss (development run) flips eight fine cells
set against their code lines under the reset with no clock.

### Code changes (bench `carry`, 800 MHz)

benches/carry.py: the clock path (dll_path, the fine line extracted) and code_reg on transistors,
bench sources in the logic's part on code_reg's real inputs through the logic's buf_2 drivers;
the core's idle part tied off (benches/tieoff.py: the 30 pair captures and 58 select cells that
hold no select here reduced to their loads on the shared lines, 654 of code_reg's 2,006 MOSFETs;
the tap tree's nodes that only idle leaves feed left out, every leaf gate kept whole on its tap,
464 of the tree's 886). Five moves at eight phases each (a cycle of five landings eight times:
fine 31 ↔ 32, a carry and a borrow at the fine 31/32 boundary with the corner's F_cal, a coarse
move down across a pair boundary and one up), strobe 4T + T/8 (2T + T/8 is too short: a landing
holds its code lines until node 4's write pulse ends, up to 3.06 T after the strobe at ss; at 3T +
T/8 the bench's own check failed there by 110 ps).

The `.ci/run` on edceaed, fine line extracted, idle part tied off (row carry_glitches: the table of
rows):

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| shortest far-leaf phase (T) | budget 0.42 | 0.462 | 0.440 | 0.455 |
| the same by kind: fine / carry / coarse down / borrow / coarse up (T) | – | 0.480 / 0.486 / 0.462 / 0.480 / 0.480 | 0.491 / 0.476 / 0.440 / 0.443 / 0.492 | 0.455 / 0.465 / 0.467 / 0.456 / 0.455 |
| the clock's start, before any landing (T; not counted) | – | 0.480 | 0.429 | 0.455 |
| rising edges more than a fine step outside old..new / farthest outside (ps) | 0 (own row) | 0 / 0.35 | 0 / 0.34 | 0 / 0.56 |
| rising edges a move | 1 | 1 | 1 | 1 |
| node 4's write ended before the next codes moved, least (ps) | > 0 | 1,042 | 553 | 1,352 |
| set margin on a move up / down (ps) | – | 212.5 / 150.7 | 42.96 / **−35.17** | 366.5 / 317.6 |
| landings | – | 40 | 40 | 40 |

At ss the new select is set 35 ps after the lower tap fell on a move down, with no runt and the
shortest phase 0.440 T (pending code_reg_move_down_window, below under Crossings).

The sweep (`make carry-sweep`, outside CI; strobe 4T + T/16, each landing of a cycle at sixteen
phases), development runs at ss before the bench's fix below: every fine bit boundary up and down
(0 ↔ 1 ↔ 2 ↔ 3 ↔ 4, 7 ↔ 8, 15 ↔ 16, 31 ↔ 32, 47 ↔ 48 with walks of 7 and 8 codes between), the
logic's own carry (21, 63) → (22, 46) and borrow (22, 0) → (21, 17) with the coarse move and the
fine walk back, and an override walk (21, 10) → (23, 26) and back, one tap an update and the fine
code in moves of 8: 704 landings, no runt phase, no edge outside old..new by more than a fine
step, every change on one edge; shortest phases 0.400 (low bits), 0.410 (bits 3, 4), 0.447 (bits
5, 6), 0.437 (carry), 0.400 (borrow), 0.416 (walk) T. Those shortest phases of 0.400 to 0.416 T
are below the 0.42 T budget (design document, Budgets) though above the row's 0.40 T: they fall
outside the kinds' own figures (every kind's shortest 0.439 T or more), on no landing's own
edges. CPU s: 3,660 / 2,991 / 3,750 / 2,247 / 2,250 / 3,828. Read from the waveforms, they
were the far leaf's first high phase after the clock's start, before any landing (an off bank's
plate at ground under its high node loads the node on its first fall: failure note "Bench carry:
the sweep's shortest phases lay on the clock's first edge, not on a landing"); the bench now
counts phases from the far-leaf edge before the first landing and prints the start apart
(start_phase_min_t). Development runs at tt after that fix (tree of commit ccbeee5, schematic,
beside other runs): low 0.4888 T (start 0.4536), mid 0.4863 (0.4613), carry 0.4684 (0.4765),
borrow 0.4796 (0.4541); no runt, no split edge, one edge a move; 7,792 / 6,197 / 4,757 / 4,713 CPU
s. Groups high and walk at tt were stopped unfinished, and ff and ss (again) not run: pending
carry_sweep_phase.

The checked case of the tie-off (`make carry-check`, development runs at tt on the tree of this
commit, fine line extracted): the bench's first ten landings on dll_core whole (1,390 CPU s) and
with the idle part of code_reg and the tap tree tied off (477 CPU s; the two runs not side by side,
so their CPU seconds are not a ratio). Their 49 far-leaf rising edges in common agree to 0.17 ps
from the third on (the second, the clock's start before any landing, 1.31 ps). The counts agree (no
runt, no split edge, one edge a move, node 4's write ended 1,191 ps before the next codes moved);
every phase figure within 0.0005 T (0.6 ps; shortest 0.4627 T whole, 0.4622 tied off); the set
margins 255.7 / 153.4 ps whole against 255.6 / 150.7 tied off; the farthest edge outside old..new
0.333 against 0.353 ps. With the idle leaves cut down to their taps' devices the edges came 1.4-1.5
ps early (failure note "Tie-off: an idle tap-tree leaf cut down to its tap's devices made the line
faster"); with code_reg's tie-off alone (tree of commit ccbeee5, schematic) they agreed to 0.840 ps.

### Detector (bench `detector`, 800 MHz, 30 fixed-seed mismatch samples a corner)

benches/detector.py, schematic: pd and both feeders (one sized feeder subcircuit on each side: four
inverters of kit devices, 8 MOSFETs), the reference feeder from the real rx through 50 Ω, the
feedback feeder from the spine's leaf buffer (kit clkbuf_16) with its stub and 100 fF, fed by a ramp
of the spine's branch edge; each sample's offset the centre of a 1 ps sweep up and back down in one
transient, the window ±5 ps about −0.25 ps. The `.ci/run` on edceaed (the same figures as the
`.ci/run` on commit 32dec8b: the detector's circuit has not changed since): mean −0.19 / −0.22 /
−0.14 ps, σ 1.90 / 2.83 / 1.37 ps over the 30 samples at tt / ss / ff: mean − 3σ / mean + 3σ −5.90 /
+5.52, −8.69 / +8.26, −4.24 / +3.96 ps (row detector_offset). On commit 32dec8b the feeders'
difference of one sample reached 5.2 ps at ss (sample 29), pd's own share 3.8 ps at the most. With
the kit cells clkbuf_8 and clkbuf_2 as feeders (the `.ci/run` on commit 2131f4b) the row read −47.6
/ +42.7, −77.2 / +69.4, −31.0 / +27.7 ps (failure note on the feeders' mismatch).

### Crossings (development runs, outside CI)

The sign-off's corners move process, supply, temperature and the passives together; the
crossings take them apart (benches/crossings.py): ss −40 °C (1.71 V, res and cap high), ff 125 °C
1.71 V (res and cap low), ss with res and cap low (1.71 V, 125 °C), ff with res and cap high
(1.89 V, −40 °C). Each block's shortest bench, `signoff sim build/crossings.toml BENCH`,
schematic:

| bench, figure | ss −40 °C | ff 125 °C 1.71 V | ss, res/cap low | ff, res/cap high |
|---|---|---|---|---|
| line: fine span (coarse steps; row ≥ 1.25) | 3.71 | 2.33 | 2.32 | 3.38 |
| line: carry steps after calibration (fine steps; rows 0..2) | 0.95..1.03 | 0.71..1.16 | 0.90..1.28 | 0.39..0.99 |
| line: coarse step (ps); D_min (ns) | 79.0; 1.906 | 60.4; 1.267 | 80.5; 1.782 | 49.2; 1.117 |
| line: F_cal; fine step (ps) | 17; 4.653 | – | – | 19; 2.647 |
| detector: mean − 3σ / mean + 3σ (ps; row ±15) | −8.70 / +8.39 | −5.59 / +5.53 | −7.77 / +7.82 | −4.61 / +4.05 |
| settle_timing: upd / req / h1 / edge (ps) | 77.5 / 480.2 / 1,690.7 / 39.1 | 54.9 / 321.9 / 1,103.1 / 36.7 | 82.0 / 460.6 / 1,526.2 / 40.5 | 44.9 / 278.4 / 994.3 / 29.1 |
| carry: runt phases under 0.40 T (row carry_glitches: 0) | **1** | 0 | 0 | 0 |
| carry: shortest far-leaf phase (T; budget 0.42) | **0.391** | 0.461 | 0.437 | 0.460 |
| carry: set margin on a move up / down (ps) | 87.4 / 7.9 | – | – | 341 / 306 |

Runs: the line bench's first three columns from earlier development runs (their tree was not
recorded), its fourth on the tree of commit 85f1319 (`line --corner ff_rchigh`, 1.7 CPU-minutes);
the detector on the tree of commit 6ef418e (30 samples each, the feeder of today); settle_timing on
the tree of commit 85f1319 (439 / 479 / 517 / 385 CPU s); carry at ff 125 °C 1.71 V and ss with res
and cap low from earlier development runs (tree not recorded; the bench then printed no margin
figures), at ss −40 °C on the tree of commit e7e64a4 (1,348 CPU s), at ff with res and cap high on
the tree of commit 85f1319 (`carry_at --corner ff_rchigh -D fcal=19 -D step=2.6469`, 2,482 CPU s
beside eight other runs; its clock's start 0.461 T).

At ss −40 °C a borrow's fine part landed on the carrying pulse's fall and its coarse part on the
next rise: one far-leaf phase of 0.391 T (failure note "code_reg: at ss -40 C a borrow's fall took
the fine part alone"; pending code_reg_move_down_window). The bench's earlier failure at that
crossing (no edge pairing) was its start from an operating point near mid-supply (failure note
"Bench carry at ss -40 C: node 1's clock and the far leaf did not pair edge for edge"); it now
starts from zero with the clock still.

### Whole closed loop at ss (`make loop-long-ss`, outside CI)

benches/longloop.py, development run at ss, 800 MHz: the whole core on transistors with the RTL
from the preset for 286 reference cycles (3,995 CPU s): lock at 42 cycles (settling run 41), the
same dither set, fine 37 to 42 over 10 updates, 23.3 ps peak to peak (settling run 23.3), static
skew 2.11 ps where the decision first flips (all six flips 2.03 to 2.11 ps; the loop bench's
transistor run 2.11 ps), no far-leaf phase under 0.40 T (shortest 0.480 T); the logic's lock
flag rises 266.9 cycles after the preset's arrival (32 updates in the band).

### Model (bench `model`, 600 MHz)

The bench measures its own table on transistors (the line bench's one-process form at 600 MHz, the
same 17 edges) and the detector's offset and hysteresis at 600 MHz (both sweeps, as the loop
bench), and at ss a second table at 1.80 V; then the model (model/loop.py: e[k] = D(c[k], f[k],
V[k]) − N·T + δ, the detector's answer [e < ±H/2] by its last answer, d[k] its answer L updates
back, the codes from the RTL, dll_ctrl in Icarus under cocotb) with L = 2, the latency the loop
bench's transistor run measures at every corner. Lock from reset runs the logic's own path
(search from C_LO = 3, calibration, fine acquisition at K = 1, lock), no register write.

The `.ci/run` on edceaed, tables from transistors with the fine line extracted (rows lock_time,
supply_step_skew_min / max and supply_step_lock: the table of rows):

| figure | tt | ss | ff |
|---|---|---|---|
| delta / hysteresis at 600 MHz (ps) | +0.094 / 0.505 | +0.111 / 0.503 | +0.154 / 0.527 |
| CPU s: tables / model | 484 / 2 | 853 / 23 | 460 / 2 |

- The supply step (1.80 → 1.71 V in 1 µs, at ss) runs at eight lock points a fine step apart by
  eighths, from reset each, and at 16 phases of the dither at each, one update apart (each followed
  by a step back to 1.80 V and relock): the worst step depends on where the lock point sits within a
  fine step (failure note "Supply step at ss: the skew depended on where the lock point sits within
  a fine step": 48.2 to 62.8 ps over the eight places at L_GEAR = 3 on the ss table of a development
  run). dll_track ignores L_GEAR = 2 decisions after a step at K > 1: −32.9 / +46.8 ps, no lock
  drop, in this run.
- The fault fine_units_at_least_plate (every binary-bank unit plate at 1.0 µm in place of 1.5 µm)
  halves the fine span (166.0 ps against 317.6 at 1.80 V, ss, 600 MHz: a development run with the
  patch) and reads −16.6 / +58.8 ps, no lock drop, lock from reset 9.14 µs in this run's fault check
  (its own tables): inside the rows, a listed miss (signoff/pending). The fault
  coarse_taps_16_17_swapped (taps 16 and 17 swapped in the coarse line's port list), planted after
  commit edceaed, reads supply_step_skew_max 225.7 ps at ss in the fault check's run (47.1 without
  it, development run): caught.

### Logic, placed and routed (bench `flow`, OpenROAD flow scripts on sky130hd)

benches/flow.py with flow/config.mk and flow/post_cts.tcl: rtl/ (without the simulation-only
checker) through the stock flow, SystemVerilog read by its slang front end; CORNERS = slow fast
(ss_100C_1v60, ff_n40C_1v95), the 5 % derate in flow/dll_ctrl.sdc, the repair after the clock
tree in POST_CTS_TCL (the constraints read again with the tree built), HOLD_SLACK_MARGIN 0.05 ns,
core utilisation 40 %, OR_SEED 7; the kit's adder cells left out of the mapping and ABC's area
script (with the adder cells the flow ended 2.99 ns short of setup at slow). Before the flow the
bench checks the constraints on the synthesised logic (check_setup silent, every slack finite).
The registers that stand still while the loop tracks run on gated clocks (rtl/dll_cg.sv, the
kit's sky130_fd_sc_hd__dlclkp_1, four gates): the coarse code and its one-hot select in dll_carry
(70 flops, clocked only at a coarse move), the calibration (82), the register block's registers
(37, at a write, a calibration's result or loss of lock) and its read data (16, at a read).

The clock tree is built of the kit's clkbuf_2 and clkbuf_4 alone (CTS_BUF_LIST; left to choose,
the tree builder took 42 clkbuf_16 and the power row read 10.116 mW: failure note
power-routed-logic).

Development run (`FLOW_CORES=3 python3 benches/flow.py --out build/dev/flow/cts3`, on the tree of
the commit that added the clock gates; routed layout, extracted parasitics); the `.ci/run` on
edceaed read the same figures (rows logic_setup_slack, logic_hold_slack and logic_route: the table
of rows) and the same cells, in 1,314 CPU s on two threads:

| figure | limit | slow | fast |
|---|---|---|---|
| worst setup slack (ns), row logic_setup_slack | ≥ 0 | 0.290 (fcode[5]) | 2.663 |
| worst hold slack (ns), row logic_hold_slack | ≥ 0 | 0.207 | 0.076 |
| dec: setup / hold slack (ns) | – | 1.423 / – | – / 0.229 |
| routing: DRC and antenna violations, row logic_route | 0 | 0 | |
| clk_log to upd (rise, from the falling edge) / latest code (ns), derate 1 | – | 3.157 / 3.534 | 1.156 / 1.274 (tt 1.726 / 1.916) |

Cells 2,743 (fill and tap cells left out: 299 flops, 4 clock gates, 46 clock buffers, 20 clock
inverters, 299 repair buffers, 58 of them inserted for hold, one on dec's path behind the port's
clkdlybuf4s15_1, 2 antenna diodes); standard-cell area 21,508 µm², core 43,266 µm² (208 µm a
side), die 47,430 µm². 1,545 CPU s on three threads (the same flow before the clock gates: 964
CPU s on two). doc/logic_layout.png: met1 to met5 of the routed block, drawn by the bench.

The loop benches give the logic's outputs upd's routed delay (benches/logic_timing.py,
LOGIC_DELAY: 1.726 / 3.157 / 1.156 ns at tt / ss / ff, against the estimate's 1.449 / 2.564 /
1.000 before the clock gates and the flow): more than 100 ps later, so the loop's latency was
measured again at ss, with 3.170 ns (the flow's run before the tree's buffers were set):
bench loop at 800 MHz, L = 2, latency margin 2,491 ps, lock 36 cycles, static skew −2.46 ps,
model_error_pct 11.14 (1,684 CPU s, the transistor run tied off: 694); bench loop600, L = 2,
margin 4,782 ps, lock 35, static skew −0.29 ps, model_error_pct 3.43 (development runs,
extracted fine line). loop600 at tt and ff, whose delays moved less, was not run again.

The power at tt (row power): the loop bench's power step runs the same flow with the transistor
run's parameters and OpenSTA at tt on its routed netlist with the extracted parasitics at that
run's activity (development run on the VCD of the loop bench's transistor run at tt, whole core):
logic 1.420 mW (clock tree 0.372), core 8.427 mW: 9.847 mW.

### Logic (bench `logic`, Icarus 13 and cocotb 2.1)

The `.ci/run` on edceaed (no corner): failures = 1, reset_unknowns = 0, 29 CPU s.
- Reset: no output bit unknown during or after reset (row logic_reset: 0 outputs).
- The Icarus bench (`tb/test_dll_ctrl.sv`, against a stand-in line with fractional coarse steps, the
  calibration banks at a half and a quarter step, and a periodic detector): 235 checks pass, no
  known miss. F_cal is exact for the stand-in at F = 22, 22.25, 22.5, 22.75, 23, 15.5 and 28 at four
  phases within a fine step each (within ±0.5, and the stated bound 3/4); the lock dither at a loop
  latency of 4 stays within ±5 steps (±4.6) with the 2-code step after 9 same-sign decisions (design
  review B2). Its freeze section: FREEZE holds the state, codes and flags whatever EN is (in
  acquire, in a calibration's sub-unit trial, locked in track); clearing FREEZE with EN set goes on
  from the held state, with EN clear goes idle (design review E6). Its cosim section: dll_cosim
  holds the reset codes until the first slot (the third clk_log edge after the reset's release) and
  tracks from there.
- The cocotb bench around the model (line tables typed in from the line bench of the run on commit
  7b8029d, with the calibration banks' weights from the line bench's development runs, in
  `tests/cases/line_tables/`; and `tt_resized.json`, the tt table of the resized fine line from the
  line bench's development run on the tree of commit f947ebe, schematic, 800 MHz): 13 cases, 12 pass
  (failures = 1, the listed miss). cal_every_phase misses at 750 MHz on the old tt table: F_cal 23
  against the table's 22.47 at every phase of the limit cycle, within dll_cal's bound of 3/4 but not
  ±0.5 (the table's fine steps at the two crossings, 3.31 and 2.19 ps, against a half bank of 1.38
  ps; design review B1, D7). cal_every_phase_resized, the same checks on the resized line's table,
  passes: F_cal 21 at every phase at 800 MHz (table 20.62, coarse 16 and 17) and at 750 MHz (table
  20.65, coarse 19 and 20), each from crossings |q0 - q1| / 4 = 20.5 rounded up, 0.35 to 0.38 from
  the table's value (0.12 to 0.15 inside ±0.5). Passing: lock from reset at 600 MHz (547 updates,
  F_cal 18) and 800 MHz (729 updates, F_cal 20), trim_fail with a fine line shorter than a coarse
  step (398 updates), the supply ramp at ss (−20.9 / 41.6 ps, latency 3), slews from 30 steps off at
  K = 1 and 4 with lock low until the crossing, override walks with the kind of every update
  checked, loss of lock and restart, freeze, and freeze_en_low (locked in track, FREEZE with EN
  clear, then EN | FREEZE, for 99 updates with every decision 1: state, codes and flags hold; EN
  alone then resumes tracking, the first move 4 updates later).
- Row logic_bench counts the failed cocotb cases and the Icarus bench's failures and known misses,
  here 1: unmet, pending (failure note "Calibration: F_cal to a whole fine step only"): the case on
  the old tt table stays in as the listed miss; on the resized line's table it passes.
- A planted slip (`tests/faults/lock_flags_without_reset.patch`: dll_lock's lock and lol flops left
  out of the reset branch) gives reset_unknowns = 3 and fails row logic_reset (the `.ci/run` on
  edceaed).
- Synthesis to sky130_fd_sc_hd (benches/logic_power.py: `read_slang`, `synth -noabc`, the kit's
  flops and cells at tt, without dll_kind_chk): 1,793 cells, 299 flops, no latch (before the flow;
  the routed block above).

## Earlier runs

Runs before commit edceaed whose figures the runs above replaced, kept for the record: each run's
wall time, CPU and figures as it gave them, then the bench tables they replaced. Sources: every
run before the commit that drew the fine line (903d909) is schematic throughout; the runs from
commit 8be4daa on simulate the extracted fine line. The whole run's budget (design document,
Benches): 330 CPU-minutes and 75 minutes wall, 220 the goal.

| run | commit | wall (min) | CPU-min (benches' own) | verdict | what it ran on |
|---|---|---|---|---|---|
| `.ci/run` | 8be4daa | 61.4 | 379 | deskew OPEN, fine_line PASS | the fine line drawn, its extracted netlist in every bench |
| `.ci/run` | 32dec8b | 60.3 | 327 | OPEN | the sized feeders, the falling-edge retimer, the logic's delay on its outputs |
| `.ci/run` | 2131f4b | about 35.5 | about 187 | OPEN | benches carry and detector added |
| `.ci/run` | b9cd894 | 30.9 | 122 | OPEN | as 8b6d4d3 (comments, documents, pending rows changed) |
| `.ci/run` | 8b6d4d3 | 27.4 | 116 | OPEN | the fine line resized with its plate refresh devices |
| `.ci/run` | dfea505 | – | 207 | – | nearly the circuits of 8b6d4d3, on this machine before its restart |
| sign-off run | ddee22e | – | – | – | before the fine line's plate refresh (loop bench 2,279 to 2,424 CPU s) |
| sign-off run | 0d9acb4 | 52.1 | 224.8 | OPEN | before code_reg's rebuild and the fine line's resize |
| sign-off run | 7371af9 | 111.3 | 405 | – | – |

### Their CPU seconds and figures

`.ci/run` on a clean clone of commit 8be4daa (CI=true, empty HOME, 8 cores, nothing else
running; the fine line drawn, its extracted netlist in every bench): deskew SIGNOFF OPEN and
fine_line SIGNOFF PASS (exit 0), 61.4 minutes wall (01:59:55 to 03:01:19): the tests (445 and 235
passed), then both configurations side by side. The benches' own CPU seconds add up to 379
CPU-minutes (deskew spec 21,871 s, its faults 552 s; fine_line spec 170 s, its faults 162 s):
within 75 minutes wall, over the 330 CPU-minutes (pending bench_cpu_budget). CPU s a
corner (tt / ss / ff): line 397 / 418 / 394, loop 3,180 / 3,120 / 3,271 (table 546 / 534 / 522,
transistor run 2,066 / 2,038 / 2,154), model 719 / 1,279 / 721, carry 2,463 / 2,461 / 2,592,
detector 275 / 253 / 292 (30 samples), logic 36, fine 55 / 58 / 57; faults: the model fault 538
(ss), the logic fault 14, the fine-bank fault 54 / 55 / 53 (bench fine), the layout fault (LVS,
seconds). The benches whose circuits changed only by the fine line's extraction (carry, loop)
took 1.25 to 1.3 times their CPU seconds of the run on commit 32dec8b. Figures: L = 2 at every
corner, lock 42 / 35 / 47 cycles, static skew 1.10 / −2.29 / −0.08 ps, model_error_pct 7.27 /
9.60 / 3.25, power 10.648 = 8.427 + 2.221 mW; model lock from reset 11.34 / 8.93 / 8.25 µs,
supply step −31.7 / +48.4 ps with no lock drop; carry no runt, shortest phase 0.463 / 0.440 /
0.455 T, set margin on a move up / down 212.7 / 150.8, 43.1 / −35.1, 366.7 / 317.8 ps; line range
4.114 / 5.527 / 3.154 ns, fine span 3.47 / 4.21 / 2.73 coarse steps, carry steps 1.03..1.28 /
1.03..1.38 / 1.13..1.32 fine steps, D_min 1.434 / 1.991 / 1.101 ns, boundary steps 0.209 / 0.251
/ 0.228 LSB from the mean (own row ±0.25: pending fine_boundary_steps).

`.ci/run` on a clean clone of commit 32dec8b (CI=true, empty HOME, 8 cores, nothing else
running; the sized feeders, the falling-edge retimer, the logic's delay on its outputs): SIGNOFF
OPEN (exit 0), 60.3 minutes wall (20:32:54 to 21:33:12): the tests (414 and 235 passed), the
benches side by side for 2,874 s, then the three faults one after the other (661 s, all three
caught). Its benches' own CPU seconds add up to 327 CPU-minutes (spec 17,808 s, faults 1,811 s):
within the 330 CPU-minutes and 75 minutes wall, over the goal of 220. CPU s
a corner (tt / ss / ff): line 368 / 400 / 405 (budget 480), loop 2,496 / 2,462 / 2,646 (1,920;
table 457 / 459 / 456, transistor run 1,556 / 1,551 / 1,721), model 556 / 1,060 / 548 (420 / 720 /
420), carry 1,914 / 1,890 / 2,081 (1,620), detector 309 / 286 / 357 (180), logic 30, the line
fault 369 / 384 / 288 (180), the model fault 750 (720), the logic fault 20 (60): pending
bench_cpu_budget. The line bench, whose circuit did not change, took 1.6 to 1.8 times the CPU
seconds of the run on commit 8b6d4d3 below. The rows that failed were all on the pending list:
power 10.307 mW, the logic bench's listed miss, and the rows not built yet. Its figures: loop L = 2
at every corner, lock 42 / 43 / 47 cycles, static skew 0.27 / 0.46 / 0.57 ps, model_error_pct
5.83 / 3.04 / 7.10, power 10.307 = 8.083 + 2.225 mW; model lock from reset 7.03 / 9.13 / 8.41 µs,
supply step −20.3 / +49.1 ps with no lock drop; carry no runt, shortest phase 0.462 / 0.437 /
0.448 T, set margin on a move up / down 212.4 / 150.8, 43.1 / −34.7, 366.6 / 317.8 ps; detector
as in its section.

`.ci/run` on a clean clone of commit 2131f4b (CI=true, empty HOME, 8 cores), with benches
carry and detector added: SIGNOFF OPEN (exit 0), about 35.5 minutes wall (10:09 to 10:44), the
three faults caught (449 s). CPU s a corner: line 213 / 213 / 209, loop 1,347 / 1,334 / 1,405,
model 253 / 428 / 249, carry 1,102 / 1,058 / 1,105, detector 202 / 215 / 208 (30 samples);
about 187 CPU-minutes with the earlier run's logic and fault figures, within the 330 and
the goal of 220. 

`.ci/run` on a clean clone of commit 8b6d4d3 (CI=true, empty HOME, 8 cores, nothing else
running) took 27.4 minutes wall (03:53:20 to 04:20:45): the tests, then the benches side by side
for 20.8 minutes (1,246 s, led by the loop bench), then the three faults one after the other for
6.3 minutes (376 s). Its benches' own CPU seconds add up to 116 CPU-minutes (6,938 s; the tests,
pip and signoff's own work not counted): within the 330 CPU-minutes and 75
minutes wall, and within the goal of 220 CPU-minutes. It ended SIGNOFF OPEN (exit 0): every row
that failed is on the pending list, and all three faults were caught (fine_span 0.57 to 0.89
coarse steps against 1.25; supply_step_lock 13 drops against 0; reset_unknowns 3 against 0).
A second `.ci/run`, on a clean clone of
commit b9cd894 (the same devices; comments, documents, pending rows and the fault patches'
context lines changed), took 30.9 minutes wall (spec 1,368 s, faults 459 s) and 122 CPU-minutes
by the benches' counts, ended SIGNOFF OPEN (exit 0) with the same figures on every row and the
three faults caught; its CPU seconds a corner: line 210 / 209 / 207, loop 1,450 / 1,425 /
1,535, model 273 / 469 / 295, logic 16, the line fault 245 / 248 / 211, the model fault 531,
the logic fault 11.

CPU seconds of each bench a corner (that `.ci/run`; each ngspice process one thread, several
benches and their processes side by side on 8 cores), against the budgets:

| bench | budget (CPU min a corner) | tt | ss | ff |
|---|---|---|---|---|
| line (one ngspice process, then the model's calibration) | 8 (480 s) | 228 | 241 | 227 |
| loop (table and delta, settling run, transistor run, agreement; power at tt) | 32 (1,920 s) | 1,369 | 1,364 | 1,442 |
| model (table and delta at 600 MHz, at ss also a table at 1.80 V; model) | 7, ss 12 | 292 | 544 | 332 |
| logic (Icarus bench and cocotb bench, no corner) | 15 with the flow | 15 | – | – |
| fault fine_banks_without_multiplier (line bench) | 3 a corner | 165 | 186 | 208 |
| fault fine_units_at_least_plate (model bench, ss only) | 12 | – | 317 | – |
| fault lock_flags_without_reset (logic bench) | 1 | 8 | – | – |

Over budget (pending bench_cpu_budget): the line fault at ss and ff by 6 and 28 s in this run, at
all three corners by 31 to 68 s in the second (it waits for bench `fine` on the drawn line). The
loop bench's parts at tt: table and delta 246 s, settling run 207 s, transistor run 912 s (70
cycles, the whole core with code_reg's 2,006 MOSFETs). The `.ci/run` on commit dfea505, on this
machine before its restart, counted 2,505 to 2,628 CPU s for the loop bench and 207 CPU-minutes in
all for the same benches on nearly the same circuits: the CPU seconds that a bench prints follow the
machine it runs on. Earlier sign-off runs: commit ddee22e, 2,279 to 2,424 s for the loop bench;
commit 0d9acb4, 52.1 minutes and 224.8 CPU-minutes; commit 7371af9, 111.3 minutes and 405
CPU-minutes.

What took the time down (design review D8, E7, F4): one period a code at the fine line's
bit-boundary codes in every table (the line bench 1,475 → 448 s at tt, the loop's table 829 →
412 s, the model's 839 → 495 s), the loop in two runs (the transistor run 2,853 s for 112 cycles →
1,552 s for 70), and the faults on short benches. ngspice's set-up is cut by its hsa mode
(benches/spicerun.py writes it into every run folder's `.spiceinit`): the kit defines each
transistor as a subcircuit holding every model bin, and without it set-up grows with the square
of the device count.

### Delay line, superseded

`.ci/run` on commit 8b6d4d3 (the fine line resized with its four nodes in identical
surroundings, with its plate refresh devices; the selects that the run sets driven through
code_reg's own select output inverter), all three corners, schematic:

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| line range at 800 / 600 MHz (ns), row line_range | ≥ 2.1 | 4.087 / 4.088 | 5.466 / 5.467 | 3.130 / 3.131 |
| fine span over the largest coarse step, 800 / 600 MHz, row fine_span | ≥ 1.25 (budget ≥ 2.2 at ff) | 3.04 / 3.04 | 3.48 / 3.48 | 2.245 / 2.25 |
| after calibration, smallest / largest step at a coarse boundary (fine steps), rows carry_step_min / max | ≥ 0 / ≤ 2 | 0.44 / 0.89 | 0.98 / 1.34 | 0.78 / 1.18 |
| F_cal at all eight phases (true F) | – | 21 (20.68) | 18 (18.09–18.13) | 28 (28.09–28.10) |
| coarse step mean / largest (ps) | budget 60–80 tt, ≤ 100 ss, ≥ 38 ff | 61.9 / 62.0 | 82.2 / 82.4 | 48.0 / 48.1 |
| D_min, rx_out to far leaf at code (0, 0), 800 MHz (ns) | budget ≤ 1.3 at tt | 1.376 | 1.912 | 1.033 |
| fine step (span / 63, ps); largest DNL (LSB) | budget 2.5–4 at tt; ≤ 1 (D7) | 2.99; 0.18 | 4.55; 0.25 | 1.72; 0.11 |
| boundary steps 15 → 16, 31 → 32, 47 → 48 (fine_boundary_dnl) / every other step (LSB) | ±0.25 / ±1 (own row) | 0.15 / 0.18 | 0.14 / 0.25 | 0.09 / 0.11 |
| calibration banks at fine 0: half / quarter, in fb0's weight | 0.5 ± 0.1 / 0.25 ± 0.07 | 0.47 / 0.25 | 0.48 / 0.24 | 0.44 / 0.23 |
| whole periods N the line reaches with 0.3 ns margin, 800 / 600 MHz | – | 2 / 2 | 2 / 2 | 2 / 1 |
| CPU s | 480 | 228 | 241 | 227 |

D_min misses its budget at tt (1.376 ns against 1.3: the resized fine line's input stage and node
4's follower add 45 ps; pending line_d_min). On commit ddee22e, before the plate refresh
devices, the same bench read the boundary steps 0.15 / 0.15 / 0.08 LSB and the span 3.05 / 3.49 /
2.26 coarse steps. Before the resize (sign-off run on commit fba28ec)
the boundary steps read 1.74 / 1.51 / 1.63 LSB and the largest carry step 2.42 / 1.61 / 2.46 fine
steps.

The sign-off run on commit 0d9acb4, before code_reg's rebuild and the fine line's resize, the bench
as it measures today (tree path spread over the 12 coarse codes visited 0.19 / 0.25 / 0.42 ps; the
fit's check code 7 missed by 0.43 / 0.72 / 0.21 ps):

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| line range at 800 / 600 MHz (ns), row line_range | ≥ 2.1 | 4.420 / 4.420 | 5.855 / 5.855 | 3.420 / 3.420 |
| fine span over the largest coarse step, 800 / 600 MHz, row fine_span | ≥ 1.25 | 2.77 / 2.77 | 3.16 / 3.17 | 2.06 / 2.06 |
| after calibration, smallest / largest step at a coarse boundary (fine steps), rows carry_step_min / max | ≥ 0 / ≤ 2 | 2.66 / 3.14 | 2.61 / 2.99 | 1.97 / 2.25 |
| F_cal at all eight phases (true F) | – | 21 (21.25–21.27) | 18 (18.10–18.23) | 30 (29.47–29.56) |
| D_min, rx_out to far leaf at code (0, 0), 800 MHz (ns) | budget ≤ 1.3 at tt | 1.322 | 1.837 | 0.993 |
| coarse step mean, min–max (ps) | budget 60–80 tt, ≤ 100 ss, ≥ 38 ff | 67.2, 67.07–67.27 | 88.5, 88.40–88.60 | 52.6, 52.47–52.79 |
| spread of the 63 coarse steps (ps / fine steps) | budget ≤ 1 fine step | 0.20 / 0.07 | 0.20 / 0.04 | 0.32 / 0.19 |
| fine step (span / 63), span at 800 MHz (ps) | budget 2.5–4 at tt | 2.96, 186.2 | 4.45, 280.4 | 1.73, 108.8 |
| fine DNL, largest (LSB) | budget ≤ 1 (D7) | 1.78 (31→32) | 1.58 (31→32) | 1.52 (31→32) |
| DNL at bit 4 (15→16, 47→48) / bits 0–3, largest (LSB) | own row ±0.25 at bit boundaries (E2) | 1.21 / 0.20 | 1.45 / 0.27 | 0.68 / 0.19 |
| calibration banks at fine 0: half / quarter, in fb0's weight (fb0 at fine 0, ps) | 0.5 ± 0.1 / 0.25 ± 0.07 | 0.53 / 0.24 (2.54) | 0.58 / 0.23 (3.40) | 0.40 / 0.19 (1.82) |
| whole periods N the line reaches with 0.3 ns margin, 800 / 600 MHz | – | 2 / 1 | 2 / 2 | 2 / 1 |

Carry steps on commit 0d9acb4: every one landed 2 to 3 steps: the calibration measured F across
the heavy 31 → 32 step, which the carry's window never holds (design review E2); on the resized
line every carry and borrow landed within 0.44..0.89 / 0.98..1.34 / 0.78..1.18 steps at tt / ss /
ff (commit 8b6d4d3; 0.37..1.96 / 0.92..1.29 / 0.63..1.05 on commit ddee22e). The same
comparison of forms, further: the tap delays drifted to +0.25 ps and D1 to +0.35 ps at the high
codes (the 63 steps summed 0.25 ps longer, 0.006 %).

### Closed loop, superseded

Development runs of the loop bench with the logic's delay on its outputs (1.45 / 2.56 / 1.00 ns
after clk_log at tt / ss / ff, benches/logic_timing.py), the sized feeders and the retimer's
first flop on clk_log's falling edge (tt and ff on the tree of commit ede49d7, ss on 85f1319,
schematic, beside other runs): L = 2 at every corner, latency margin 4,837 / 3,741 / 5,987 ps,
lock 42 / 43 / 47 cycles, dither 21–26 / 36–41 / 11–16 (14.9 / 22.7 / 8.6 ps peak to peak),
static skew 0.27 / 0.46 / 0.57 ps, model_error_pct 5.81 / 3.04 / 7.10, power at tt 10.319 mW
= 8.082 core + 2.236 logic (pending power); CPU s 2,388 / 3,126 / 2,448 (the transistor run 1,517 /
1,940 / 1,613 beside eight other ngspice runs). The table below is the `.ci/run` on commit
8b6d4d3, before those changes (schematic).

The `.ci/run` on commit 8b6d4d3, all three corners. The loop in two runs (design review E4, F1 to
F3), each figure naming its run, after the bench's own table (the line bench's one-process form at
800 MHz: 17 edges) and the detector's nominal offset and hysteresis (benches/delta.py: pd and both
feeders, the reference feeder from the real rx through 50 Ω, the feedback feeder from the real
spine's far leaf with its four 100 fF leaves, the spine driven by a bench source with the fine
line's output edge; the leaf's edge moved 0.25 ps a cycle over ±4 ps, early to late and then late to
early, each sweep its own transient). The detector turns at a skew of +0.11 / +0.15 / +0.12 ps going
late and −0.39 / −0.36 / −0.37 ps going early (sign-off run on commit ddee22e; the same delta and
hysteresis in the `.ci/run` on commit 8b6d4d3; pd's input load follows its state; failure note "Loop
bench: neither run could tell its latency at tt, a code next to the detector's flip"): delta is the
centre of the two turns, and the model's detector keeps its last answer between them. The lock code:
the smallest N the line reaches at N·T − delta, with its two codes at least 0.8 ps from either turn
and the fine code nearest mid-range; the preset is two fine steps below it.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| delta / hysteresis (ps; model sign: the loop settles where skew + delta = 0) | – | +0.142 / 0.504 | +0.104 / 0.512 | +0.124 / 0.490 |
| N, lock code (coarse, fine) from the table; preset fine code, its skew by the table (ps) | – | 2, (17, 24.31); 22, −7.27 | 2, (5, 39.10); 37, −9.41 | 1, (3, 42.37); 40, −4.17 |
| settling run: lock_cycles (rows lock_tt and lock) | ≤ 64 | 41 | 41 | 40 |
| settling run: dither codes, peak to peak (ps), period (updates), mean skew in lock (ps) | – | 22–27, 14.8, 10, 1.00 | 37–42, 23.3, 10, 3.37 | 40–45, 8.6, 10, 0.53 |
| transistor run: L (updates), N, cycles | – | 2, 2, 70 | 2, 2, 70 | 2, 1, 69 |
| transistor run: skew_ps where the decision flips (row static_skew), between codes | ±40 | 0.63 (24/25) | 2.11 (39/40) | 0.13 (42/43) |
| transistor run: preset read / by the table (ps) | table ± 0.7 step | −6.66 / −7.27 | −9.19 / −9.41 | −4.12 / −4.17 |
| transistor run: shortest far-leaf phase from the first edge (T); phases under 0.40 T | own row: 0 | 0.481; 0 | 0.480; 0 | 0.465; 0 |
| model_error_pct (row model_agreement) | ≤ 20 | 8.39 | 3.62 | 1.23 |
| power_mw at tt (row power): core + logic | ≤ 10 | 9.71 = 7.95 + 1.76 | – | – |
| CPU s: table and delta / settling run (with its short run) / transistor run; bench | 1,920 a corner | 246 / 207 / 912; 1,369 | 261 / 201 / 902; 1,364 | 262 / 220 / 960; 1,442 |

Then: the settling run's lock band was ±8.9 / ±13.7 / ±5.2 ps (±(L + 1) fine steps); it checked
itself within 0.16 / 0.07 / 0.04 ps of the table at every edge over 235 to 236 cycles (crossings at
cycles 41, 121, 201 at tt), its decisions fitting L = 2 alone at every corner (28 of 28, the next
best 23); the transistor run's first slot 20 to 21 cycles after the first reference edge; agreement
gaps 0.61 / 0.34 / 0.06 ps (8.39 / 3.62 / 1.23 %); on commit ddee22e, before the plate refresh, the
transistor run read each code later than the table (at ff −2.15 / −0.44 / +1.30 / +2.53 ps against
−2.77 / −1.04 / +0.74 / +2.37; 22.20 %); at tt the run read codes 22 and 23 0.56 to 0.61 ps later
than the table and the later codes 0.17 to 0.41 ps later (the table's fit missed its check code 7 by
0.26 ps; not separated). Power then: core 7.95 mW (7.91 on commit ddee22e, 10.71 before code_reg's
rebuild) plus the logic 1.76 mW (OpenSTA on the logic synthesised at tt, replayed in Icarus on the
transistor run's activity, plus the clk_log net's capacitance): 9.71 mW. Later the routed logic read
2.221 mW before its clock tree was limited to clkbuf_2 and clkbuf_4 (failure note "Power: the routed
logic's clock tree took the row over 10 mW").

### Model, superseded

The `.ci/run` on commit 8b6d4d3 (schematic; one lock point for the supply step, L_GEAR = 3):

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| table: D(0, 0) (ns), coarse step (ps), fine span (ps) | – | 1.377, 62.0, 187.9 | 1.914, 82.3, 286.6 (1.80 V: 1.766, 76.2, 264.3) | 1.034, 48.1, 108.1 |
| table: calibration banks, half / quarter at fine 0 (ps); delta / hysteresis (ps) | – | 1.28 / 0.68; +0.12 / 0.51 | 1.93 / 0.96; +0.12 / 0.48 | 0.57 / 0.31; +0.15 / 0.51 |
| lock from reset (µs), row lock_time | ≤ 30 | 7.06 | 9.10 | 8.63 |
| codes at lock (coarse, fine), N, F_cal | – | (4, 16), 1, 21 | (16, 23), 2, 18 | (13, 2), 1, 28 |
| supply step 1.80 → 1.71 V in 1 µs: skew min / max (ps), rows supply_step_skew_* | ±60 | – | −20.3 / 50.1 | – |
| lock drops in the step, row supply_step_lock | 0 | – | 0 | – |
| CPU s (budget 420, ss 720) | – | 292 | 544 | 332 |

- The supply step starts at 16 phases of the dither, one update apart (each followed by a step
  back to 1.80 V and relock); the worst phase (6) gave −20.3 / 50.1 ps.
- The fault fine_units_at_least_plate (every binary-bank unit plate at 1.0 µm in place of 1.5 µm)
  loses lock 13 times through the step at ss, skew −1,113.4 / 113.7 ps (the `.ci/run` on commit
  8b6d4d3; the schematic fine line, before the gear's change below).
- On the extracted line's ss table (development run) with the step at eight lock points and
  L_GEAR = 2: −32.9 / +47.1 ps, no lock drop.

### Code changes, superseded

The `.ci/run` on a clean clone of commit 2131f4b (schematic, all three corners at 4T + T/8; the
margin row from development runs):

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| far-leaf runt phases (< 0.40 T), row carry_glitches | 0 | 0 | 0 | 0 |
| shortest far-leaf phase (T; budget 0.42) | – | 0.461 | 0.439 | 0.449 |
| rising edges more than a fine step outside old..new (own row) / farthest outside (ps) | 0 | 0 / 0.31 | 0 / 0.56 | 0 / 0.73 |
| node 4's write ended before the next codes moved, least (ps; development runs, ff at 3T + T/8) | > 0 | 1,101 | 625 | 675 |
| CPU s | 1,620 | 1,102 | 1,058 | 1,105 |
