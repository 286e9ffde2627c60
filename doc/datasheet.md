# Deskew DLL, SKY130: datasheet

Figures come from two sources, each named: schematic runs (transistors with junction areas and
estimated wire loads, `spice/wires.spice`, in ngspice 45 with the kit's combined models, one
thread, trap integration, largest step T/200) and the model (the sampled z-domain loop with tables
that its bench measures on transistors at the same corner, the logic's RTL in the loop). None
comes from an extracted layout: the fine line is not drawn yet.

Runs: "sign-off run" is `.ci/run` on a clean clone of commit 7371af9 (`signoff run -j 6
signoff/deskew.toml`, 8 cores, CI=true, empty HOME); "the earlier sign-off run" is the same on
commit 298bd74. Other runs are named as `signoff sim CONFIG BENCH --corner C` with the tree they
ran on.

Corners (the specification's): tt 1.80 V 27 °C; ss 1.71 V 125 °C, resistors and MIM high;
ff 1.89 V -40 °C, resistors and MIM low.

## Sign-off time

The sign-off run took 111.3 minutes wall (6,678 s; 405 CPU-minutes: the tests, then the benches
side by side for 64.4 minutes, led by the loop bench at ff, then the three faults one after the
other for 46.2 minutes: the line bench at three corners with the fine line's banks lacking their
multipliers, the model bench at ss with the unit plates at the least MIM width, the logic bench
with dll_lock's flags out of reset): within CI's 120 minutes, over the plan's 75 (the earlier
sign-off run, two faults: 89.7 minutes). It ended SIGNOFF OPEN: every row that failed is on the
pending list, and all three faults were caught (fine_span 0.51 to 0.77 coarse steps against
1.25; supply_step_lock 14 drops against 0, with the skew through the step at −1,162 / 68.0 ps;
reset_unknowns 3 against 0).

CPU seconds of each bench a corner (sign-off run; one ngspice thread each, several benches side
by side on 8 cores), against architecture section 8's budgets:

| bench | budget (CPU min) | tt | ss | ff |
|---|---|---|---|---|
| line (one ngspice process) | 15 | 1,475 | 1,443 | 1,607 |
| loop (table deck + transistor run) | 35 | 3,682 (829 + 2,853) | 3,602 (800 + 2,801) | 3,794 (815 + 2,979) |
| model (table decks + model) | 8 | 839 | 1,615 (two table decks) | 869 |
| logic (Icarus bench and cocotb bench, no corner) | 15 with flow | 39 | – | – |
| fault fine_banks_without_multiplier (line bench) | 5 | 1,254 | 1,254 | 1,509 |
| fault fine_units_at_least_plate (model bench, ss only) | 5 | – | 1,165 | – |

Over budget: line (about 25 minutes a corner), loop and model (their table decks), and the two
circuit faults (listed in `signoff/pending`). ngspice's set-up is no longer the cost: the kit defines each transistor as a
subcircuit holding every model bin (48 for nfet_01v8), ngspice copies all of them into every
instance and searches the copies by name when it bins a device, so set-up grew with the square of
the device count; in its hsa mode (set in every run folder's `.spiceinit` by
`benches/spicerun.py`) it keeps only the bin each instance uses. The loop bench's table deck of the
sign-off run on commit 7b8029d, rerun at tt both ways: set-up 211 s without, 86 s with; the
rising and falling crossing times of all 67 probed nodes (38 edges each) agree to better than
0.0001 ps. What remains is the clocked run: about 79 ms a time point on the line deck with
code_reg's input stage (about 2,700 MOSFETs), 170 points a nanosecond at T/200.

## Delay line (bench `line`, 800 and 600 MHz through 50 Ω, 60 ps edges)

Sign-off run, all three corners. One ngspice process: a first 600 MHz edge (not used), then
(63, 63) and (63, 0) at 600 MHz, then at 800 MHz (63, 31) and the diagonal (c, c) for c = 63
down to 0, one period a code, every tap probed on every edge. The line carries code_reg's input
stage on its taps and fine-node clocks and code_reg's own bank-gate drivers (code_reg_load); the
codes follow the line's own edges (a select moves only while its tap is low, a bank only after
the edge has passed its node).

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| line range at 800 / 600 MHz (ns) | ≥ 2.1 | 4.420 / 4.420 | 5.855 / 5.855 | 3.421 / 3.421 |
| fine span over the largest coarse step, 800 / 600 MHz | ≥ 1.25 | 2.76 / 2.76 | 3.17 / 3.17 | 2.06 / 2.06 |
| D_min, rx_out to far leaf at code (0, 0), 800 MHz (ns) | plan ≤ 1.3 at tt | 1.322 | 1.836 | 0.993 |
| coarse step mean, min–max (ps) | plan 60–80 tt, ≤ 100 ss, ≥ 38 ff | 67.2, 67.1–67.4 | 88.5, 88.4–88.6 | 52.6, 52.1–53.0 |
| spread of the 63 coarse steps (ps / fine steps) | plan ≤ 1 fine step | 0.29 / 0.10 | 0.19 / 0.04 | 0.87 / 0.50 |
| fine step (span / 63), span at 800 MHz (ps) | plan 2.5–4 at tt | 2.95, 186.1 | 4.46, 280.8 | 1.73, 109.2 |
| fine DNL, largest over all 63 steps (LSB) | plan ≤ 1 (D7) | 1.68 (31→32) | 1.48 (31→32) | 1.74 (31→32) |
| DNL at bit 4 (15→16, 47→48) / bits 0–3, largest (LSB) | plan ≤ 1 | 1.24 / 0.16 | 1.41 / 0.23 | 0.51 / 0.24 |
| calibration banks at fine 0: half / quarter, in fb0's weight (fb0 at fine 0, ps) | 0.5 ± 0.1 / 0.25 ± 0.07 | 0.54 / 0.25 (2.44) | 0.57 / 0.24 (3.42) | 0.53 / 0.27 (1.46) |
| the same at fine 15 (node 4's other banks on) | – | 0.54 / 0.27 | 0.62 / 0.28 | 0.52 / 0.25 |
| whole periods N the line reaches with 0.3 ns margin, 800 / 600 MHz | – | 2 / 1 | 2 / 2 | 2 / 1 |

- Range is D(63, 63) − D(0, 0) from rx_out to the far leaf; the fine span is D2(63) − D2(0)
  over the largest of the 63 coarse steps (row fine_span). The fine span at ff, 2.06 coarse
  steps, is below the plan's 2.2 at cap low (architecture section 4: every lock phase has both
  calibration crossings only above 2).
- The calibration banks (half and quarter unit, on node 4, switched only by the calibration)
  are weighed on seven edges at coarse 63 before the diagonal: fine 0 alone, with each bank,
  fine 1, then fine 15 alone and with each bank. Against the earlier sign-off run the line's
  other figures moved by the banks' off loads and the wider ck4 inverter (1.5/3 µm for six
  code_reg cells): the largest DNL from 1.59 / 1.39 / 1.61 to 1.68 / 1.48 / 1.74 LSB (step
  31→32), the fine span by −0.01 coarse step.
- With code_reg's loads (since commit 298bd74) the coarse step grew from 61.9 to 67.2 ps at tt and the MSB's step
  31→32 fell from 3.45 to 1.59 LSB (code_reg's drivers are weaker than the kit buffers the
  earlier line bench used). The DNL is still above one LSB at bits 5 and 4 (design review D7,
  pending with the fine line's resizing).
- The form's accuracy: against the earlier sweep form on the same loads (a development deck of 7 codes held 3 periods each, tt, on the tree that became commit
  298bd74), the coarse path agrees within 0.17 ps and the tap delays within
  0.22 ps; the fine delay differs by up to 5 ps only on the sweep form's segments right after a
  large fine-code change, where the sweep form's edges reached the banks before code_reg's small
  drivers had settled them (fine 63 read 853.6 ps there and 857.4 ps elsewhere; the one-process
  form reads 857.5 ps). The loop and model benches' tables, which keep the sweep form, count an
  edge for a fine code only 0.8 ns or more after the code changed.

## Closed loop on transistors (bench `loop`, 800 MHz, K = 1, preset two fine steps short of lock)

Sign-off run, all three corners. The whole core on transistors (every analog block, code_reg
included) with the RTL (rtl/*.sv through tb/dll_cosim.sv) in Icarus under ngspice's d_cosim,
800 MHz through 50 Ω with 60 ps edges; the logic holds the preset under override until its
decisions reflect it, then tracks from it (TRACK_ONLY, K = 1). First the bench's table: tap
delays and the tree from one sweep with code_reg's input stage on the line and its gate drivers
on the banks, the fine delay at 14 codes fitted to all 64 (`benches/loop.py`).

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| whole periods N, lock code (coarse, fine) from the table | – | 2, (16, 34.25) | 2, (6, 30.60) | 1, (4, 27.34) |
| fine table: largest miss at the check codes 24 and 40 (ps) | – | 0.01 | 0.35 | 0.40 |
| table: calibration banks, half / quarter at fine 0 (ps) | – | 1.33 / 0.60 | 1.98 / 0.84 | 0.79 / 0.40 |
| preset fine code; skew read under it / by the table (ps) | table ± 0.7 step | 32; −5.9 / −5.8 | 29; −6.6 / −6.8 | 25; −4.2 / −3.8 |
| fine codes visited after the preset | – | 33..37 | 30..33 | 26..30 |
| lock_cycles (rows lock_tt and lock) | ≤ 64 | 51 | 52 | 51 |
| band about the lock point, ±(L + 1) fine steps (ps) | – | ±10.8 (L = 2) | ±20.3 (L = 3) | ±4.8 (L = 2) |
| skew_ps, rx_out to far leaf over the locked cycles (row static_skew) | ±40 | 4.42 | 14.49 | 2.25 |
| settled dither, peak to peak (ps), over cycles | – | 5.9, 36 | 3.5, 35 | 3.3, 37 |
| code_reg: end of its update pulse to the next code change, less half a period (ps) | > 0 | 454 | 312 | 537 |

- Lock figures (architecture section 7): counted from the preset's arrival, the second update
  pulse (code_reg's fine cells take a code only once the first update has cleared its selects
  and the line toggles; 8 cycles after the first update at every corner), until the skew has
  crossed zero and stays within ±(L + 1) fine steps of the lock point (the mean of the run's
  second half) to the end of the 112-cycle run. The bench fails unless the skew first reads the
  preset's offset from its own table within 0.7 step and the fine code then moves both up and
  down; without lock it prints no skew. Known-answer tests: `tests/test_measure.py`.
- The preset now reads within 0.1 ps of the table at every corner (the run on commit 7b8029d:
  −6.0 against −4.7 ps at tt): the table counts an edge for a fine code only 0.8 ns after the
  code changed (behind code_reg's drivers an edge 0.54 ns after 31 → 32 read 2.6 ps long), and
  the fit adds the pairwise weight of node 4's bits.
- Latency: after the crossing the fine code goes on by two codes at tt and ff and by three at ss
  (`doc/failures/loop-latency-ss.md`); the band uses L = 3 at ss.
- Against the earlier sign-off run (commit 298bd74: skew 4.70 / 15.11 / 2.34 ps, lock 51 / 52 /
  51 cycles) the calibration banks' off loads and the wider ck4 inverter moved the table by
  about a fine step, the lock codes with it, and the skew by less than 0.7 ps; the preset reads
  within 0.4 ps of the table at every corner. The banks stay off in this run (no calibration).
- The lock transient at tt is `doc/lock_transient.png`.

## Model (bench `model`, 600 MHz)

Sign-off run. The bench measures its own table on transistors (the loop bench's sweep form at
600 MHz, code_reg's loads on the line: tap delays from every period, the tree at coarse 20, fine
codes 0, 1, 2, 4, 8, 15, 16, 31, 32, 47, 48, 63 fitted to all 64), and at ss a second table at
1.80 V; then the model (model/loop.py: e[k] = D(c[k], f[k], V[k]) − N·T + δ, d[k] = [e[k − L] <
0], the codes from the RTL, dll_ctrl in Icarus under cocotb). δ, the detector's offset, is 0: its
mismatch bench is not built (pending). Lock from reset runs the logic's own path (search from
C_LO = 3, calibration, fine acquisition at K = 1, lock), no register write.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| table: tap step (ps), D(0, 0) (ns), fine span (ps) | – | 67.3, 1.323, 186.1 | 88.6, 1.837, 280.7 (1.80 V: 82.0, 1.695, 259.2) | 52.7, 0.996, 108.1 |
| table: calibration banks, half / quarter at fine 0 (ps) | – | 1.19 / 0.55 | 1.99 / 0.84 (1.80 V: 1.83 / 0.73) | 0.86 / 0.43 |
| lock from reset (µs), row lock_time | ≤ 30 | 7.11 | 9.37 | 8.66 |
| codes at lock (coarse, fine), N, F_cal | – | (4, 25), 1, 22 | (16, 20), 2, 20 | (12, 22), 1, 30 |
| supply step 1.80 → 1.71 V in 1 µs: skew min / max (ps), rows supply_step_skew_* | ±60 | – | −34.3 / 49.5 | – |
| lock drops in the step, row supply_step_lock | 0 | – | 0 | – |

- The model runs with the loop latency that the transistor loop shows: two updates at tt and
  ff, three at ss (`doc/failures/loop-latency-ss.md`), and starts the supply step at 16 phases of
  the dither, one update apart (each followed by a step back to 1.80 V and relock); the worst
  phase gave −34.3 / 49.5 ps (−28.8 / 50.2 ps on commit ace59cb, before the calibration banks
  and the 2-code step's change from 8 to 9 same-sign decisions).
- Lock from reset is 1.1 to 1.2 µs longer than on commit ace59cb (5.97 / 8.22 / 7.47 µs): the
  calibration takes four more trials (the two sub-step trials at each coarse code).
- F_cal is the calibration's own measure of the code distance of one coarse step where it
  calibrated, rounded from crossings found to a quarter step.

## Logic (bench `logic`, Icarus 13 and cocotb 2.1)

Sign-off run (no corner).
- Reset: no output bit unknown during or after reset (row logic_reset: 0 outputs).
- The Icarus bench (`tb/test_dll_ctrl.sv`, against a stand-in line with fractional coarse steps,
  the calibration banks at a half and a quarter step, and a periodic detector): 221 checks pass,
  no known miss. F_cal is exact for the stand-in at F = 22, 22.25, 22.5, 22.75, 23, 15.5 and 28
  at four phases within a fine step each (within ±0.5, and the stated bound 3/4); the lock
  dither at a loop latency of 4 stays within ±5 steps (±4.6) now that the 2-code step starts
  after 9 same-sign decisions (design review B2; with 8 it widened the dither to ±9.6).
- The cocotb bench around the model (line tables typed in from the line bench of the earlier
  run on commit 7b8029d, with the calibration banks' weights from the line bench's development runs on this tree, in
  `tests/cases/line_tables/`): 10 cases, 9 pass. cal_every_phase misses at 750 MHz: F_cal 23
  against the table's 22.47 at every phase of the limit cycle, within dll_cal's bound of 3/4
  but not ±0.5 (the table's fine steps at the two crossings, 3.31 and 2.19 ps, against a half
  bank of 1.38 ps; design review B1, D7). Passing: lock from reset at 600 MHz (F_cal 18 against
  17.8) and 800 MHz, trim_fail with a fine line shorter than a coarse step (398 updates), the
  supply ramp at ss (−20.9 / 41.6 ps, latency 3), slews from 30 steps off at K = 1 and 4 with
  lock low until the crossing, override walks with the kind of every update checked (the
  calibration banks change only in updates of their own), loss of lock and restart, freeze.
- Row logic_bench counts the failed cocotb cases and the Icarus bench's failures and known
  misses: 1. Unmet, pending (`doc/failures/calibration-half-step.md`).
- The case cal_every_phase crashed from commit 1f75d8e to ace59cb on a renamed helper and was
  printed as its listed miss (`doc/failures/logic-bench-case-crash.md`); it runs again, and a
  listed case that crashes is no longer printed as its miss.
- A planted slip (`tests/faults/lock_flags_without_reset.patch`: dll_lock's lock and lol flops
  left out of the reset branch) gives reset_unknowns = 3 and fails row logic_reset.
- Synthesis, generic cells, no kit flow (`yosys -p "read_slang -D SYNTHESIS rtl/*.sv --top
  dll_ctrl; synth -top dll_ctrl; stat"` without dll_kind_chk, tree of commit 7371af9): 2,035
  cells, 306 flops, no latch (2,051 cells on the next commit, which holds tracking for the
  update that clears the calibration banks). The kit's OpenROAD flow is not built (pending).

### Register map (dll_regs; reset values in brackets)

| addr | name | bits |
|---|---|---|
| 0x0 | CTRL (RW) | [0] EN run the sequencer [1]; [1] FREEZE [0]; [2] OVR codes walk to OVR_CODE, sequencer held [0]; [5:4] KSEL, K after lock = 1 << KSEL [2]; [6] CAL write 1 to start a calibration while tracking, reads 0; [7] TRACK_ONLY a start goes straight to fine tracking from the present codes [0]. Priority OVR > FREEZE > EN |
| 0x1 | OVR_CODE (RW) | [5:0] fine [32]; [13:8] coarse [8] |
| 0x2 | CODE (RO) | [5:0] live fine; [7:6] live calibration banks ([7] half unit, [6] quarter unit; 0 outside a calibration); [13:8] live coarse (the tap the rising edge follows); [15] MOVE (two-hot select) |
| 0x3 | FCAL (RW) | [5:0] F_cal, fine steps per coarse step; a write overrides, a calibration writes its result [23] |
| 0x4 | STATUS (R, W1C) | [0] LOCK; [1] LOL; [2] LOL_SEEN (write 1 to clear); [3] AT_END; [4] TRIM_FAIL; [5] SEARCH_FAIL; [10:8] STATE (0 idle, 1 search, 2 calibrate, 3 acquire, 4 track, 5 override) |
| 0x5 | SEARCH (RW) | [5:0] C_LO, first coarse code of the search [3]; [13:8] C_HI, taps the found code must leave above [4] |
| 0x6 | CALRES (RO) | [7:0] q0, [15:8] q1: the two crossings of the last calibration in quarter fine steps (fine code = q / 4); F_cal = \|q0 − q1\| / 4 rounded to nearest [0] |

Port: addr[3:0], wdata[15:0], we, re, rdata[15:0] on clk_log (f_ref / 8); a write acts at the
edge where we is high, a read latches rdata at the edge where re is high.

## Blocks (first cut)

| block | what | MOSFETs |
|---|---|---|
| rx | inverter input stage, taper, kit clkbuf_16 (the leaf buffer, R1), 95 fF MIM replica load | 44 |
| coarse_line | 64 inverter-pair cells, dummy end load | 260 |
| tap_tree | one-hot NAND2 gating, 6-level symmetric NAND2 merge tree (R2, R5) | 886 |
| fine_line | four MIM nodes with restorers, 63 units of 1.5 × 1.5 µm on nfet_01v8_lvt switches, half- and quarter-unit calibration banks | 33 |
| code_reg | per-bit latch written inside its taps' window, update pulse from tap0 (R3) | 1,456 |
| spine | kit clkbuf_8 root and branches, clkbuf_16 leaves, met4 trunk, branches and stubs | 280 |
| feed | clkbuf_8, 875 µm return-wire replica, clkbuf_2 (one subcircuit on both sides) | 26 |
| pd | six-NAND balanced D flip-flop with dummies | 36 |
| div8 | three TSPC divide-by-2 stages | 37 |
| retimer | two kit dfxtp_1, the first clocked through a kit delay cell | 60 |

Transistor counts include the kit cells' transistors and come from the netlists.
