# lubspinedeskew: deskew DLL for a many-core accelerator's core clock (SKY130)

A digital deskew delay-locked loop in SKY130 at 1.8 V ±5 % and -40 to 125 °C. It takes the
600 to 800 MHz core clock and delays it so that the far leaf of the core's clock spine lands on
the reference edge. A CMOS receiver, driven through 50 Ω, feeds a 64-cell coarse line of
inverter pairs with a balanced, one-hot NAND2 tap tree, then a fine line that interpolates one
coarse step with binary-weighted switched MIM capacitors (four cascaded nodes, 63 units on
nfet_01v8_lvt switches, and half- and quarter-unit banks that only the calibration switches),
then a T-shaped spine to four leaves of 100 fF. A balanced D-flip-flop
bang-bang detector compares the received reference with the far leaf through identical feeders;
a TSPC divide-by-8 and a two-flop retimer clock the SystemVerilog logic: the start-up sequencer
with its coarse search, the calibration of the carry point (with trim failure), fine tracking
with one code update per logic cycle and a gear after lock, the carry between fine and coarse
codes, lock and loss-of-lock detection, and the register block.
Every analog block is a first-cut transistor circuit; the fine line is also drawn (a gdstk
script, `layout/fine_line.py`, clean in the kit's DRC and in LVS), and every bench simulates its
extracted netlist. The closed loop is judged in the
specification's two runs, with the logic's RTL acting in both through ngspice's d_cosim: a
settling run with the line behavioural (fitted to the bench's own transistor table) and every
other block on transistors, through lock and two dither periods, and a run of the whole core on
transistors from reset at the preset until its own decisions have turned. A sampled z-domain
model of the loop, with tables and the detector's offset that its bench measures on transistors,
runs the same RTL under cocotb for lock from reset and the supply step, and is compared with the
transistor run.

```
 clk_src -50R-> rx --rx_out--+--> coarse_line (64 pairs) --tap[63:0]--> tap_tree --> fine_line (4 nodes) --> spine --> leaf[3:0]
                             |                                ^ sel[63:0]              ^ fb[6:0]                  (leaf3 = far leaf)
                             |                          code_reg (each select retimed by its own taps) <-- csel, fcode, upd
                             +--> feed --ref_pd--> pd <--fb_pd-- feed <--------------------------------------------+
                             +--> div8 (TSPC) --clk_log--> retimer (2 flops) <-- pd_out ; dec --> logic (rtl/, SystemVerilog)
```

## Results

Figures below name the run that made them and their source: schematic (transistors with junction
areas and estimated wire loads), extracted (the fine line from its drawn layout, capacitance only,
in the otherwise schematic line: every run from this README's last sign-off on), settling run
(behavioural line fitted to the bench's own transistor table, the rest on transistors) or model
(the sampled loop with tables its bench measures on transistors at the same corner, the RTL in the
loop). Rows not yet met or not yet built are listed in `signoff/pending`.

Last sign-off: `.ci/run` on a clean clone of commit f0f3e65 (the tests, then `signoff run
signoff/fine_line.toml` and `signoff run -j 6 signoff/deskew.toml` side by side; the commits after
it change documents, comments and one error message only): fine_line SIGNOFF PASS; deskew SIGNOFF
OPEN (exit 0). The spec check was OPEN: every row met but two of `signoff/pending` (ripple_jitter,
93.6 ps against 60; logic_bench, the listed miss); the faults OPEN, three of four caught (the
fine-unit fault a listed miss). 72.3 minutes wall, 410.7 CPU-minutes by the benches' own counts:
over the budget of 330 (pending bench_cpu_budget). Details, every corner, each bench's CPU seconds,
the skew budget, the pins and the register map: `doc/datasheet.md`; how the design works:
`doc/design.md`. Rows marked "edceaed" come from the `.ci/run` on that commit, whose rows read the
same, "(8b6d4d3)" from an earlier one, "(32dec8b)" from the one before the layout (schematic fine
line), "(8be4daa)" from the one before the flow.

| row (specification) | limit | tt | ss | ff | source | status |
|---|---|---|---|---|---|---|
| line range, coarse and fine (ns), 800 MHz | ≥ 2.1 | 4.11 | 5.52 | 3.15 | extracted fine line, line bench (CI on edceaed) | met |
| fine span over the largest coarse step, 800 MHz | ≥ 1.25 | 3.47 | 4.21 | 2.73 | extracted, line bench (CI on 8be4daa); bench fine on the drawn line alone: 3.47 / 4.19 / 2.73 | met |
| after calibration, smallest step at a coarse boundary (fine steps) | ≥ 0 | 1.03 | 1.03 | 1.13 | extracted, line bench; F_cal by the RTL on the model (CI on 8be4daa) | met |
| after calibration, largest step at a coarse boundary (fine steps) | ≤ 2 | 1.28 | 1.38 | 1.32 | as above | met |
| fine steps at 15 → 16, 31 → 32, 47 → 48 (LSB from the mean; the project's own row) | ±0.25 | 0.21 | 0.25 | 0.23 | extracted, line bench (CI on 8be4daa) | unmet at ss by 0.001 (pending fine_boundary_steps; schematic 0.15 / 0.14 / 0.09) |
| lock from the preset (reference cycles) | ≤ 64 | 42 | 36 | 47 | settling run: behavioural line fitted to the extracted line's table, the rest on transistors, the routed logic's delay on its outputs (CI on edceaed) | met |
| static skew where the decision flips (ps) | ±40 | 1.10 | −2.46 | −0.19 | extracted fine line, the rest schematic: the loop bench's transistor run, at ss and ff with the core's idle part tied off (CI on edceaed) | met |
| model against the transistor run (% of the preset's offset) | ≤ 20 | 7.24 | 11.18 | 3.34 | model and transistor run, extracted fine line (CI on edceaed) | met |
| power at 800 MHz, core + logic (mW) | ≤ 10 | 9.848 = 8.428 + 1.420 | – | – | transistor run with the extracted fine line; logic by OpenSTA on the logic routed by the flow (clock-gated, its clock tree 0.372 mW) at that run's activity (CI on edceaed) | met (by 0.15 mW) |
| far-leaf phases under 0.40 T from the first edge (the project's own row) | 0 | 0 | 0 | 0 | schematic, transistor run from code_reg's reset (8b6d4d3) | met |
| lock from reset at 600 MHz (µs) | ≤ 30 | 11.34 | 8.93 | 8.25 | model on tables with the extracted fine line, L = 2 (CI on edceaed) | met |
| supply step 1.80 → 1.71 V in 1 µs at ss: skew (ps), lock drops | ±60, 0 | – | −32.9 / 46.8, 0 | – | model, extracted fine line's tables, the lock point at eight places within a fine step, 16 phases each (CI on edceaed; 47.1 on f0f3e65) | met |
| logic bench around the model (failures) | 0 | 1 | – | – | model + RTL (CI on 8be4daa) | unmet (F_cal within 3/4, not ±0.5, at one case on the old line's typed-in table; the same case on the resized line's table passes) |
| outputs unknown after reset (logic) | 0 | 0 | – | – | RTL (CI on 8be4daa) | met |
| far-leaf runt phases while carries and borrows land at eight phases | 0 | 0 | 0 | 0 | extracted fine line, the rest schematic, the core's idle part tied off, bench carry (CI on edceaed; shortest phase 0.462 / 0.440 / 0.455 T) | met |
| logic routed: worst setup / hold slack at slow and fast, 5 % derate (ns) | ≥ 0 | 0.290 / 0.076 | – | – | OpenROAD flow on sky130hd, routed with extracted parasitics, bench flow (CI on edceaed) | met |
| logic routed: DRC and antenna violations | 0 | 0 | – | – | bench flow (CI on edceaed) | met |
| detector offset, mean ± 3σ of 30 mismatch samples (ps) | ±15 | −5.90 / +5.52 | −8.69 / +8.26 | −4.24 / +3.96 | schematic, bench detector (CI on 32dec8b; the CI on 8be4daa read the same worst figure, −8.69) | met (sized feeders) |
| fine line drawn: DRC, LVS, extraction; fine span alone (bench fine) | clean, match, ≥ 1.25 | 3.47 | 4.19 | 2.73 | extracted, signoff/fine_line.toml (CI on 8be4daa: SIGNOFF PASS) | met |
| deterministic jitter at the far leaf, 30 mV p-p of 20 MHz on the supply, codes frozen at the 600 MHz lock (ps) | ≤ 60 at tt (ss: stretch) | 93.6 | 102.6 | – | bench ripple: line, spine and code_reg on transistors, extracted fine line (CI on f0f3e65) | unmet (the path is two periods long at 600 MHz; pending ripple_jitter) |
| added random jitter at the far leaf, rms (ps), an estimate (stretch) | ≤ 2 | 0.374 | 0.428 | 0.294 | bench noise: impulse sensitivity from charge kicks and .noise at their bias points, extracted fine line (CI on f0f3e65) | met |
| dither with the gear engaged, K = 4 (fine steps peak to peak; the project's own row) | ≤ 2 | 5 | 5 | 5 | model on the CI tables of edceaed, 600 and 800 MHz | unmet (pending gear_dither) |

code_reg (design document, Code changes): each update is captured once, by the selected tap pair's
level-1 tree node, and its write pulse reaches the four fine nodes on a token line, which also
drops the request; the select cells make and break a one-tap move on one write; under the
logic's reset code_reg follows its code lines. Each fine-node cell also pulses the fine line's
plate refresh devices inside its node's low half, so that an off bank's plate sits where the
line's tables measure it whatever its history (design review B3). Its cell bench (`make
cellbench`, development runs on the tree of commit 8b6d4d3, schematic) shows every change on one
rising edge, one token a write, and a shortest far-leaf phase of 0.465 / 0.443 / 0.448 T at
tt / ss / ff; at ss the old select clears 142 ps after the both-high window (pending). The detector turns about 0.5 ps
later going late than going early (pd's input load follows its state): the delta deck sweeps
both ways and the model's detector keeps its last answer between the two turns
(doc/failures/loop-latency-near-flip.md).

![fine line layout](doc/fine_line_layout.png)

The logic placed and routed by bench `flow` (met1 to met5; 2,711 cells on a 208 µm square core,
development run of `benches/flow.py`; datasheet):

![logic layout](doc/logic_layout.png)

## Set-up and use

Two commands do all of it on a fresh machine of this project's kind:

    make loop-tt     # the main job: the closed loop in its two runs at the typical corner
    make test        # the tests (measurement code, block structure, sizing tables, logic)

`bash .ci/run` installs what the project uses, runs `make test`, prints `signoff/pending`, builds the
fine line's layout and runs both sign-off configurations, whole.

The project needs the sign-off command `signoff` (installed on the machine; `signoff help`). It
judges every row of the specification at the typical, slow and fast corners; its last line is the
verdict, and only **SIGNOFF PASS** is signed off (SIGNOFF OPEN means every failure is on the
pending list). Other tools used as installed: ngspice 45 (with d_cosim and Icarus), Icarus
Verilog, Yosys, OpenSTA, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` (bench
`flow`: the logic placed and routed on sky130hd, `make flow`), KLayout, and the SKY130 kit under
`$PDK_ROOT`.

## Layout of the tree

| folder | what |
|---|---|
| `layout/` | the fine line's layout, a gdstk script (`make layout`: build/gds/fine_line.gds; `make layout-png`: doc/fine_line_layout.png) |
| `spice/` | one hand-written subcircuit a block: rx, coarse_line, tap_tree, fine_line, code_reg, spine, feed, pd, div8, retimer; `wires.spice` (estimated wire loads); `dll_core.spice` (the top) |
| `rtl/` | the logic: dll_ctrl (top), dll_seq, dll_cal, dll_track, dll_carry, dll_lock, dll_regs, dll_cg (clock gate); dll_kind_chk (simulation only) |
| `flow/` | the logic's OpenROAD flow: design configuration (`config.mk`), the repair after the clock tree (`post_cts.tcl`) and the constraints (`dll_ctrl.sdc`) |
| `model/` | the sampled z-domain loop (line.py: tables; loop.py: the loop's equations and the dither reader; run.py: runs it around the RTL); skew_budget.py, the static skew budget from a sign-off run |
| `tb/` | the Icarus bench of the logic, the co-simulation wrapper of the transistor run, the settling run's behavioural line (`dll_settle.sv`), and `tb/cocotb/` (the model's harness, the model cases and the logic bench) |
| `benches/` | command benches (`line`; `loop` and `model` in one script with the settling run `settle.py`, the transistor run `trun.py`, the detector's offset `delta.py` and the logic's power `logic_power.py`; `logic`; `flow`, the logic's place and route; `carry`; `detector`; `fine`; `ripple`, supply ripple; `noise`, random jitter) and the code they share (`tieoff.py`: a core's idle part tied off) |
| `sizing/` | gm/ID and inverter-delay tables from ngspice sweeps of the kit's devices (generated, with their generator) |
| `signoff/` | the sign-off configurations (`deskew.toml`, the DLL; `fine_line.toml`, the drawn fine line alone), the locked limits (unchanged copies) and `pending` |
| `tests/` | tests, their cases (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | the design document (`design.md`), the datasheet (its rows and CPU tables written by `rows.py` from a sign-off run), the blocks' measurement history, the design review table, failure notes, plots and their generator |

The technique's background: *Design and Characterization of CMOS High-Resolution Time-to-Digital
Converters* (M. Mota, doctoral thesis, Technical University of Lisbon, 2000): chapter 6.3 (static
phase error), chapter 7.1.1 (the balanced D-flip-flop phase detector), chapter 11 (the variable
lumped-capacitor delay line and its calibration).
