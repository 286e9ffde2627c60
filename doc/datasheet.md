# Deskew DLL, SKY130: datasheet

Figures come from two sources, each named: schematic runs (transistors with junction areas and
estimated wire loads, `spice/wires.spice`, in ngspice 45 with the kit's combined models, one
thread, trap integration, largest step T/200) and the model (the sampled z-domain loop with tables
that its bench measures on transistors at the same corner, the logic's RTL in the loop). The
loop's settling run has a behavioural line (its Verilog delays fitted to the bench's own
transistor table) and says so. None comes from an extracted layout: the fine line is not drawn
yet.

Runs: "sign-off run" is `.ci/run` on a clean clone of commit 0d9acb4 (`signoff run -j 6
signoff/deskew.toml`, 8 cores, CI=true, empty HOME). Other runs are named as `signoff sim CONFIG
BENCH --corner C` with the tree they ran on.

Corners (the specification's): tt 1.80 V 27 °C; ss 1.71 V 125 °C, resistors and MIM high;
ff 1.89 V -40 °C, resistors and MIM low.

## Sign-off time

The sign-off run took 52.1 minutes wall (224.8 CPU-minutes: 222.3 user, 2.5 system): the tests,
then the benches side by side for 36.7 minutes (led by the loop bench at ff), then the three
faults one after the other for 14.4 minutes (the line bench at three corners with the fine
line's banks lacking their multipliers, the model bench at ss with the unit plates at the least
MIM width, the logic bench with dll_lock's flags out of reset). Within architecture section 8's
330 CPU-minutes and 75 minutes wall; the goal is 220 CPU-minutes. It ended SIGNOFF OPEN: every
row that failed is on the pending list, and all three faults were caught (fine_span 0.50 to 0.76
coarse steps against 1.25; supply_step_lock 14 drops against 0, with the skew through the step
at −1,162.5 / 69.1 ps; reset_unknowns 3 against 0).

CPU seconds of each bench a corner (sign-off run; each ngspice process one thread, several
benches and their processes side by side on 8 cores, which raises each one's CPU seconds by
about 20 to 40 % over a lone run), against architecture section 8's budgets:

| bench | budget (CPU min a corner) | tt | ss | ff |
|---|---|---|---|---|
| line (one ngspice process, then the model's calibration) | 8 (480 s) | 448 | 487 | 463 |
| loop (table and delta, settling run, transistor run, agreement; power at tt) | 32 (1,920 s) | 2,634 | 2,544 | 2,695 |
| of which: table / delta / settling run (with its short run) / transistor run | 7 / – / 4 / 20 | 412 / 87 / 573 / 1,552 | 408 / 85 / 568 / 1,479 | 410 / 88 / 584 / 1,611 |
| model (table and delta at 600 MHz, at ss also a table at 1.80 V; model) | 7, ss 12 | 495 | 891 | 542 |
| logic (Icarus bench and cocotb bench, no corner) | 15 with the flow | 24 | – | – |
| fault fine_banks_without_multiplier (line bench) | 3 a corner | 420 | 437 | 434 |
| fault fine_units_at_least_plate (model bench, ss only) | 12 | – | 831 | – |
| fault lock_flags_without_reset (logic bench) | 1 | 29 | – | – |

Over budget: the loop bench by 10 to 13 minutes a corner (its settling run's two dither periods
take 2 (2 L + 1) = 10 updates each, not 6 to 8, `doc/failures/settling-run-dither-period.md`;
its transistor run needs 69 to 70 cycles, of which the logic's first slot takes 20 to 21: the
divider's start and the logic's two-flop reset synchroniser); the model bench by 1 to 2.5
minutes (its table at 600 MHz: 17 edges of 1.67 ns); the line bench at ss by 7 s; the line
fault at 3 corners (7 minutes a corner against 3: it waits for bench `fine` on the drawn line).
Listed in `signoff/pending` (bench_cpu_budget). Earlier sign-off runs: commit 7371af9, 111.3
minutes and 405 CPU-minutes; commit 298bd74, 89.7 minutes.

What took the time down (design review D8, E7, F4): one period a code at the fine line's
bit-boundary codes in every table (the line bench 1,475 → 448 s at tt, the loop's table 829 →
412 s, the model's 839 → 495 s), the loop in two runs (the transistor run 2,853 s for 112 cycles →
1,552 s for 70), and the faults on short benches. ngspice's set-up is cut by its hsa mode
(benches/spicerun.py writes it into every run folder's `.spiceinit`): the kit defines each
transistor as a subcircuit holding every model bin, and without it set-up grows with the square
of the device count.

## Delay line (bench `line`, 800 and 600 MHz through 50 Ω, 60 ps edges)

Sign-off run on commit fba28ec (code_reg rebuilt: it no longer loads the taps; the fine line
before its resize), all three corners, schematic; the table further below is the run on commit
0d9acb4. The resized fine line (merged after that run; its header) read, in development runs of
this bench on commit fd050c8: fine_dnl_b4 / b5 +0.15 / +0.03, +0.15 / +0.02, −0.07 / +0.08 LSB,
fine span 3.05 / 3.49 / 2.26 coarse steps, carry steps 0.38..0.83 / 0.92..1.29 / 0.67..1.01 fine
steps and D_min 1.375 / 1.911 / 1.033 ns at tt / ss / ff.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| line range at 800 / 600 MHz (ns) | ≥ 2.1 | 4.085 / 4.086 | 5.460 / 5.461 | 3.130 / 3.131 |
| fine span over the largest coarse step, 800 / 600 MHz | ≥ 1.25 (plan ≥ 2.2 at ff) | 3.00 / 3.01 | 3.40 / 3.41 | 2.25 / 2.25 |
| after calibration, smallest / largest step at a coarse boundary (fine steps) | ≥ 0 / ≤ 2 | 0.70 / 2.42 | 0.13 / 1.61 | 2.22 / 2.46 |
| coarse step mean / largest (ps) | plan 60–80 tt, ≤ 100 ss, ≥ 38 ff | 61.9 / 62.0 | 82.2 / 82.4 | 48.0 / 48.1 |
| D_min (ns) | plan ≤ 1.3 at tt | 1.329 | 1.849 | 0.998 |
| fine step (ps); DNL at 31 → 32 and at bit 4 (LSB) | – | 2.96; 1.74, 1.26 | 4.45; 1.51, 1.44 | 1.72; 1.63, 0.65 |
| boundary steps (fine_boundary_dnl) / every other step (LSB) | ±0.25 / ±1 (own row) | 1.74 / 0.19 | 1.51 / 0.30 | 1.63 / 0.22 |
| calibration banks: half / quarter (fb0's weight at fine 0) | 0.5 ± 0.1 / 0.25 ± 0.07 | 0.54 / 0.25 | 0.57 / 0.22 | 0.46 / 0.22 |
| N at 800 / 600 MHz | – | 2 / 1 | 2 / 2 | 2 / 1 |
| CPU s | 480 | 483 | 493 | 498 |

Sign-off run, all three corners, schematic. One ngspice process, one period a code, every tap
probed on every edge (20 edges, 34 ns at tt): at coarse 0 a warm edge, (0, 0) at 600 MHz, then at
800 MHz (0, 63), (0, 0), (0, 0) with each calibration bank and (0, 1); then the fine line's
bit-boundary codes 2, 4, 7, 8, 15 (alone and with each bank), 16, 31, 32, 47, 48 with the
coarse code walking up 6, 11, 17, 23, 29, 34, 40, 46, 52, 57; last (63, 63) at 600 MHz. The
line carries code_reg's input stage on its taps and fine-node clocks and code_reg's own
bank-gate drivers; each visited tap times its own select from its own edges, a bank changes only
after the edge has passed its node. Tap delays from every edge; the tree path measured at the 12
coarse codes visited (spread 0.19 / 0.25 / 0.42 ps) and interpolated between them (the 64 tree
paths are one structure); the fine line at the 13 codes measured, the other codes from the fit
(benches/linebench.py fine_fit; check code 7 missed by 0.43 / 0.72 / 0.21 ps).

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| line range at 800 / 600 MHz (ns), row line_range | ≥ 2.1 | 4.420 / 4.420 | 5.855 / 5.855 | 3.420 / 3.420 |
| fine span over the largest coarse step, 800 / 600 MHz, row fine_span | ≥ 1.25 | 2.77 / 2.77 | 3.16 / 3.17 | 2.06 / 2.06 |
| after calibration, smallest / largest step at a coarse boundary (fine steps), rows carry_step_min / max | ≥ 0 / ≤ 2 | 2.66 / 3.14 | 2.61 / 2.99 | 1.97 / 2.25 |
| F_cal at all eight phases (true F) | – | 21 (21.25–21.27) | 18 (18.10–18.23) | 30 (29.47–29.56) |
| D_min, rx_out to far leaf at code (0, 0), 800 MHz (ns) | plan ≤ 1.3 at tt | 1.322 | 1.837 | 0.993 |
| coarse step mean, min–max (ps) | plan 60–80 tt, ≤ 100 ss, ≥ 38 ff | 67.2, 67.07–67.27 | 88.5, 88.40–88.60 | 52.6, 52.47–52.79 |
| spread of the 63 coarse steps (ps / fine steps) | plan ≤ 1 fine step | 0.20 / 0.07 | 0.20 / 0.04 | 0.32 / 0.19 |
| fine step (span / 63), span at 800 MHz (ps) | plan 2.5–4 at tt | 2.96, 186.2 | 4.45, 280.4 | 1.73, 108.8 |
| fine DNL, largest (LSB) | plan ≤ 1 (D7) | 1.78 (31→32) | 1.58 (31→32) | 1.52 (31→32) |
| DNL at bit 4 (15→16, 47→48) / bits 0–3, largest (LSB) | plan ±0.25 at bit boundaries (E2) | 1.21 / 0.20 | 1.45 / 0.27 | 0.68 / 0.19 |
| calibration banks at fine 0: half / quarter, in fb0's weight (fb0 at fine 0, ps) | 0.5 ± 0.1 / 0.25 ± 0.07 | 0.53 / 0.24 (2.54) | 0.58 / 0.23 (3.40) | 0.40 / 0.19 (1.82) |
| whole periods N the line reaches with 0.3 ns margin, 800 / 600 MHz | – | 2 / 1 | 2 / 2 | 2 / 1 |

- Carry steps (rows carry_step_min / max, "line bench, codes picked by the logic on the
  model"): on the bench's own 800 MHz table the model with the RTL (dll_cal in dll_ctrl, Icarus
  under cocotb, model case cal_phases) runs from reset at eight phases within one fine step (the
  lock point moved by p/8 of a step), reads F_cal, and every carry (c, 63) → (c + 1, 64 − F_cal)
  and borrow (c + 1, 0) → (c, F_cal − 1) of rtl/dll_carry.sv over the 63 boundaries is weighed in
  the line's mean step (benches/carry_steps.py). Every one lands 2 to 3 steps: the calibration
  measures F across the heavy 31 → 32 step, the carry's window never holds it (design review
  E2). carry_step_max is unmet at every corner (pending); the fix is the fine line's resize.
- Against the line bench before this form (tt, commit e4d6766, the 64-code diagonal, 1,223 CPU s
  lone), with the same measurement code on both runs: tree path within −0.01..+0.12 ps, D2 at the
  13 shared codes within ±0.11 ps except code 8 (+0.23 ps, read after code 7), the banks'
  weights within 0.03 ps, every free coarse step within 0.04 ps; the tap delays drift to +0.25 ps
  and D1 to +0.35 ps at the high codes (the 63 steps sum 0.25 ps longer, 0.006 %). Two
  definitions changed: a tap is taken in its own selected state (its leaf gate lengthens the
  step into it by about 0.08 ps and the step after it by 0.5 ps), and D2 includes fine bit 5's
  pick-up at the tree output (0.14 ps at tt), so that D1 + D2 is the delay from rx_out to the far
  leaf.
- The fault fine_banks_without_multiplier (the three 16-unit banks written without their m = 16)
  gives fine_span 0.66 / 0.76 / 0.50 coarse steps against 1.25 (sign-off run).
- The tuning curves at tt: `doc/tuning_curve.png`.

## Closed loop (bench `loop`, 800 MHz, K = 1, from the preset two fine steps short)

The figures of this section are from the sign-off run on commit 0d9acb4, before code_reg's
rebuild and the logic's one-update coarse moves. The loop bench has not completed on the tree
since: in the sign-off run on commit fba28ec it stopped at every corner (tt: the transistor run
killed for memory; ss: the far leaf dead, code_reg's reset devices too weak at ss, since widened;
ff: the settling run's latency check), and in a development run at tt (commit 2aaf2a4) its
latency checks could not decide L at a lock point next to the detector's flip (doc/failures/loop-latency-near-flip.md; signoff/pending). That
development run's transistor run from code_reg's reset read no far-leaf phase under 0.40 T
(136 phases, the shortest 0.485 T) and 8.02 mW on the core's supply (10.71 mW below).

Sign-off run, all three corners. The loop in two runs (architecture section 7, design review E4,
F1 to F3), each figure naming its run, after the bench's own table (the line bench's one-process
form at 800 MHz: 17 edges) and the detector's nominal offset delta (benches/delta.py: pd and both
feeders, the reference feeder from the real rx through 50 Ω, the feedback feeder from the real
spine's far leaf with its four 100 fF leaves, the spine driven by a bench source with the fine
line's output edge (a second rx through 50 Ω in its place moved the flip by 0.01 ps at tt), the
leaf's edge moved 1 ps a cycle over ±15 ps in one transient). The lock
code: the smallest N the line reaches at N·T − delta with the fine code nearest mid-range; the
preset is two fine steps below it.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| delta, the detector's offset (ps; the decision flips at a skew of −delta) | – | −0.49 | −0.52 | −0.49 |
| N, lock code (coarse, fine) from the table; preset fine code, its skew by the table (ps) | – | 2, (16, 34.53); 33, −3.54 | 2, (6, 30.69); 29, −6.90 | 1, (4, 27.78); 26, −2.50 |
| settling run: lock_cycles (rows lock_tt and lock) | ≤ 64 | 33 | 33 | 33 |
| settling run: dither codes, peak to peak (ps), period (updates), mean skew in lock (ps) | – | 32–37, 13.2, 10, 1.16 | 28–33, 27.3, 10, 3.14 | 25–30, 8.0, 10, 0.46 |
| transistor run: L (updates), N, cycles | – | 2, 2, 70 | 2, 2, 70 | 2, 1, 69 |
| transistor run: skew_ps where the decision flips (row static_skew), between codes | ±40 | 0.53 (34/35) | −0.52 (30/31) | −0.07 (27/28) |
| transistor run: preset read / by the table (ps) | table ± 0.7 step | −3.48 / −3.54 | −6.84 / −6.90 | −2.62 / −2.50 |
| model_error_pct (row model_agreement) | ≤ 20 | 3.9 | 4.8 | 11.8 |
| power_mw at tt (row power): core + logic | ≤ 10 | 12.54 = 10.71 + 1.83 | – | – |

- The settling run ("settling run, behavioural line, divider on transistors"; benches/settle.py,
  tb/dll_settle.sv): the line with code_reg in Verilog under d_cosim, each reference edge n
  delayed to r(n) + D(c, f) − OUT of the code that code_reg holds when the edge passes the fine
  line's last node (code_reg's capture timing measured on the whole core, `make settle-timing`),
  driving the real spine's input through a dac_bridge with the fine line's edge; rx, the spine
  with its four 100 fF leaves, both feeders, pd, div8 and the retimer on transistors; the RTL
  (dll_ctrl) in the same Icarus. Reference edges are taken as r(n) = R0 + nT from a short run
  with the preset held (an adc_bridge on rx_out reported every crossing 6 ps late, a fine step).
  Each run checks itself: the far leaf lies within 0.05 / 0.09 / 0.05 ps of the table at every
  edge. 236 cycles: the crossing at cycle 33 and two whole dither periods after it (crossings at
  33, 113, 193). Lock figures of section 7: from the preset's first far-leaf edge until the skew
  has crossed zero and stays within ±(L + 1) fine steps (±8.0 / ±15.7 / ±4.9 ps) of the lock
  point for the rest of the run, with two whole dither periods after it; the skew first read the
  preset within 0.05 ps of the table and the fine code moved both ways; the decisions fit L = 2
  at every slot. Against the first closed loop's figure (51 / 52 / 51 cycles, sign-off run on
  commit 7371af9), lock is counted now from the preset's first edge rather than from the second
  update, and ends at the first crossing that stays inside the band.
- The transistor run (benches/trun.py): the whole core (every analog block, code_reg and the
  code-line buffers, about 5,000 MOSFETs) with the RTL from reset at the preset: the logic's
  reset codes are the preset and CTRL's reset value starts fine tracking at K = 1 from them
  (tb/dll_cosim.sv); code_reg's latches start at the preset by .ic, standing in for the reset
  code that code_reg does not take yet (design review D9, E5; pending). The logic's first slot
  comes 20 to 21 cycles after the first reference edge; the run lasts until the first decision 0
  and the code it writes reach the far leaf. Every slot's decision and correction (tt): 1, 1, 1,
  1, 0, 0; codes 34, 35, 36, 37, 36, 35, each correction of the decision's sign; every decision
  answers the code written three slots before it (L = 2). At ss one far-leaf edge came 132.6 ps
  early at the 31 → 32 change (code_reg's fine nodes took the change on two edges, design review
  E1), and the decision at slot 5 answered that edge (1 where the settled code said 0): printed
  as disturbed, and the reason the earlier bench read L = 3 at ss
  (`doc/failures/loop-latency-ss.md`). The model and the lock band use L = 2 at every corner.
- Static skew is the mean of the skews of the two adjacent codes about the decision's flip, read
  on transistors: −0.77 / +1.83 ps at tt, −2.56 / +1.53 at ss, −0.96 / +0.81 at ff. The first
  closed loop printed 4.42 / 14.49 / 2.25 ps as the mean of less than half a dither period
  (design review E4).
- Agreement (row model_agreement): the model from the same reset state (the logic walked to the
  preset, the pipeline full of the preset's answer, then tracking at K = 1; model case
  agreement) with this table, delta and L: the largest gap per update up to the first era at
  zero or past it, as a share of the preset's offset: 0.14 / 0.33 / 0.29 ps at tt / ss / ff. The
  model wrote the same codes as the transistor run to there.
- Power (row power, tt): the core's supply over the transistor run from its eighth reference
  period, spine and leaves included (10.71 mW), plus the logic (1.83 mW: OpenSTA on the logic
  synthesised to sky130_fd_sc_hd at tt, 1,895 cells and 307 flops, replayed in Icarus on the
  transistor run's own logic activity so that every pin has one, plus the clk_log net's
  capacitance: OpenSTA's 1.63 mW, of it 1.38 mW in the sequential cells, mostly their clock pins
  by the Liberty tables, and 0.20 mW for the net). 12.54 mW
  against 10: unmet, pending (design review E3, F5: code_reg's cell clocks toggle every
  reference period). A routed netlist's power comes with the flow.
- Known-answer tests: a run that ends inside its first dither period is not lock
  (tests/test_measure.py, dither_lock); a run whose decisions never change sign gives no static
  skew and fixes no latency (tests/test_trun.py).
- The lock transient at tt, both runs: `doc/lock_transient.png`.

## Code register (cell bench, `make cellbench`; not in the sign-off)

The whole core on transistors with bench sources on code_reg's code, update and reset inputs,
800 MHz (benches/cellbench.py, schematic): from code_reg's reset at (21, 31), sixteen updates,
four moves at four phases each (fine 31 to 32 with both calibration banks on, so all nine bank
cells change, and back; coarse 21 to 22 and back, across a pair boundary). Development runs:

| figure | tt | ss | ff |
|---|---|---|---|
| shortest far-leaf phase (share of T; rows' limit 0.40, budget 0.42) | 0.463 | 0.443 | 0.453 |
| far-leaf phases under 0.40 T | 0 | 0 | 0 |
| rising edges a change took / edges more than a fine step outside old..new | 1 / 0 | 1 / 0 | 1 / 0 |
| new select's rise after the both-high window opens (ps) | 313 | 433 | 241 |
| old select's fall before the window closes (ps) | 104 | −127 | 264 |
| old select's fall after the new one's rise (ps) | 92 | 135 | 66 |
| token's rise before node 1's clock (ps) | 108 | 146 | 113 |
| banks changed after their node fell / done before it rose (ps) | 236 / 206 | 319 / 53 | 257 / 225 |

tt and ss: the cells as they stand (commit aee0afe), one round of the four moves (~630 CPU s
each); ff: commit 54d0d9e, all sixteen updates (1,743 CPU s), before the fine-node cells' two
changes (their write clock two stages shorter, the token from the line at every node), which move
only the token and bank columns; ff has not been run on the cells as they stand. At ss the old
select falls after the lower tap: see code_reg's header (the phase stays above 0.42 T), and a
move across a pair boundary writes the new pair's cells once more on the next edge (the same
codes). Power-up: the transistor run starts from code_reg's reset (loop bench).

## Model (bench `model`, 600 MHz)

Sign-off run. The bench measures its own table on transistors (the one-process form at 600 MHz,
the same 17 edges) and delta at 600 MHz, and at ss a second table at 1.80 V; then the model
(model/loop.py: e[k] = D(c[k], f[k], V[k]) − N·T + δ, d[k] = [e[k − L] < 0], the codes from the
RTL, dll_ctrl in Icarus under cocotb) with L = 2, the latency the loop bench's transistor run
measures at every corner. Lock from reset runs the logic's own path (search from C_LO = 3,
calibration, fine acquisition at K = 1, lock), no register write.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| table: D(0, 0) (ns), coarse step (ps), fine span (ps) | – | 1.323, 67.3, 186.1 | 1.838, 88.6, 280.7 (1.80 V: 1.695, 82.0, 259.1) | 0.995, 52.7, 108.2 |
| table: calibration banks, half / quarter at fine 0 (ps); delta (ps) | – | 1.65 / 0.72; −0.51 | 2.03 / 0.84; −0.52 | 0.82 / 0.41; −0.49 |
| lock from reset (µs), row lock_time | ≤ 30 | 7.13 | 9.37 | 8.63 |
| codes at lock (coarse, fine), N, F_cal | – | (4, 26), 1, 22 | (16, 17), 2, 20 | (12, 24), 1, 30 |
| supply step 1.80 → 1.71 V in 1 µs: skew min / max (ps), rows supply_step_skew_* | ±60 | – | −26.0 / 51.1 | – |
| lock drops in the step, row supply_step_lock | 0 | – | 0 | – |

- The supply step starts at 16 phases of the dither, one update apart (each followed by a step
  back to 1.80 V and relock); the worst phase (5) gave −26.0 / 51.1 ps. The sign-off run on commit
  7371af9 ran it with L = 3 (−34.3 / 49.5 ps); the logic bench's ramp case at L = 3 stays within
  −20.9 / 41.6 ps.
- The fault fine_units_at_least_plate (every binary-bank unit plate at 1.0 µm in place of 1.5 µm)
  loses lock 14 times through the step at ss, skew −1,162.5 / 69.1 ps (sign-off run).

## Logic (bench `logic`, Icarus 13 and cocotb 2.1)

Sign-off run (no corner).
- Reset: no output bit unknown during or after reset (row logic_reset: 0 outputs).
- The Icarus bench (`tb/test_dll_ctrl.sv`, against a stand-in line with fractional coarse steps,
  the calibration banks at a half and a quarter step, and a periodic detector): 228 checks pass,
  no known miss. F_cal is exact for the stand-in at F = 22, 22.25, 22.5, 22.75, 23, 15.5 and 28
  at four phases within a fine step each (within ±0.5, and the stated bound 3/4); the lock
  dither at a loop latency of 4 stays within ±5 steps (±4.6) with the 2-code step after 9
  same-sign decisions (design review B2). Its freeze section: FREEZE holds the state, codes and
  flags whatever EN is (in acquire, in a calibration's sub-unit trial, locked in track); clearing
  FREEZE with EN set goes on from the held state, with EN clear goes idle (design review E6). Its
  cosim section: dll_cosim holds the reset codes until the first slot (the third clk_log edge
  after the reset's release) and tracks from there.
- The cocotb bench around the model (line tables typed in from the line bench of the run on
  commit 7b8029d, with the calibration banks' weights from the line bench's development runs, in
  `tests/cases/line_tables/`): 11 cases, 10 pass. cal_every_phase misses at 750 MHz: F_cal 23
  against the table's 22.47 at every phase of the limit cycle, within dll_cal's bound of 3/4
  but not ±0.5 (the table's fine steps at the two crossings, 3.31 and 2.19 ps, against a half
  bank of 1.38 ps; design review B1, D7). Passing: lock from reset at 600 MHz (547 updates,
  F_cal 18) and 800 MHz (729 updates, F_cal 20), trim_fail with a fine line shorter than a
  coarse step (398 updates), the supply ramp at ss (−20.9 / 41.6 ps, latency 3), slews from 30
  steps off at K = 1 and 4 with lock low until the crossing, override walks with the kind of
  every update checked, loss of lock and restart, freeze, and freeze_en_low (locked in track,
  FREEZE with EN clear, then EN | FREEZE, for 99 updates with every decision 1: state, codes and
  flags hold; EN alone then resumes tracking, the first move 4 updates later).
- Row logic_bench counts the failed cocotb cases and the Icarus bench's failures and known
  misses: 1. Unmet, pending (`doc/failures/calibration-half-step.md`).
- A planted slip (`tests/faults/lock_flags_without_reset.patch`: dll_lock's lock and lol flops
  left out of the reset branch) gives reset_unknowns = 3 and fails row logic_reset (sign-off
  run).
- Synthesis to sky130_fd_sc_hd (benches/logic_power.py: `read_slang`, `synth -noabc`, the
  kit's flops and cells at tt, without dll_kind_chk): 1,895 cells, 307 flops, no latch. The
  kit's OpenROAD flow is not built (pending).

### Register map (dll_regs; reset values in brackets)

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

## Blocks (first cut)

| block | what | MOSFETs |
|---|---|---|
| rx | inverter input stage, taper, kit clkbuf_16 (the leaf buffer, R1), 95 fF MIM replica load | 44 |
| coarse_line | 64 inverter-pair cells, dummy end load | 260 |
| tap_tree | one-hot NAND2 gating, 6-level symmetric NAND2 merge tree (R2, R5) | 886 |
| fine_line | input stage, four MIM nodes in identical surroundings (one driver, restorer and clock-inverter size, a follower after node 4), 63 units of 1.5 × 1.5 µm on nfet_01v8_lvt switches, half- and quarter-unit calibration banks | 39 |
| code_reg | one capture, one edge (architecture section 5): 32 pair captures on the tap tree's level-1 nodes, 64 select cells written make-before-break on one write, a wired-OR token line to four identical fine-node cells, nine bank cells; a reset from the logic; one write edge per update per cell | 1,915 |
| spine | kit clkbuf_8 root and branches, clkbuf_16 leaves, met4 trunk, branches and stubs | 280 |
| feed | clkbuf_8, 875 µm return-wire replica, clkbuf_2 (one subcircuit on both sides) | 26 |
| pd | six-NAND balanced D flip-flop with dummies | 36 |
| div8 | three TSPC divide-by-2 stages | 37 |
| retimer | two kit dfxtp_1, the first clocked through a kit delay cell | 60 |

Transistor counts include the kit cells' transistors and come from the netlists.
