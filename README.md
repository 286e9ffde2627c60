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
Every analog block is a first-cut transistor circuit; the closed loop runs on transistors with
the logic's RTL acting in the run through ngspice's d_cosim, and a sampled z-domain model of the
loop, with tables that its bench measures on transistors, runs the same RTL under cocotb for lock
from reset and the supply step.

```
 clk_src -50R-> rx --rx_out--+--> coarse_line (64 pairs) --tap[63:0]--> tap_tree --> fine_line (4 nodes) --> spine --> leaf[3:0]
                             |                                ^ sel[63:0]              ^ fb[6:0]                  (leaf3 = far leaf)
                             |                          code_reg (each select retimed by its own taps) <-- csel, fcode, upd
                             +--> feed --ref_pd--> pd <--fb_pd-- feed <--------------------------------------------+
                             +--> div8 (TSPC) --clk_log--> retimer (2 flops) <-- pd_out ; dec --> logic (rtl/, SystemVerilog)
```

## Results

Figures below name the run that made them and their source: schematic (transistors with junction
areas and estimated wire loads) or model (the sampled loop with tables its bench measures on
transistors at the same corner, the RTL in the loop); none comes from an extracted layout. Rows
not yet met or not yet built are listed in `signoff/pending`.

Sign-off run: `.ci/run` (`signoff run -j 6 signoff/deskew.toml`) on a clean clone of commit
7371af9. Details, every corner, each bench's CPU seconds and the register map: `doc/datasheet.md`.

| row (specification) | limit | tt | ss | ff | source | status |
|---|---|---|---|---|---|---|
| line range, coarse and fine (ns), 800 / 600 MHz | ≥ 2.1 | 4.42 / 4.42 | 5.86 / 5.86 | 3.42 / 3.42 | schematic | met |
| fine span over the largest coarse step, 800 / 600 MHz | ≥ 1.25 | 2.76 / 2.76 | 3.17 / 3.17 | 2.06 / 2.06 | schematic | met |
| lock from two fine steps off, 800 MHz, K = 1 (reference cycles) | ≤ 64 | 51 | 52 | 51 | schematic | met |
| static skew after lock (ps) | ±40 | 4.4 | 14.5 | 2.3 | schematic | met |
| lock from reset at 600 MHz (µs) | ≤ 30 | 7.11 | 9.37 | 8.66 | model | met |
| supply step 1.80 → 1.71 V in 1 µs at ss: skew (ps), lock drops | ±60, 0 | – | −34.3 / 49.5, 0 | – | model | met |
| logic bench around the model (failures) | 0 | 1 | – | – | model + RTL | unmet (F_cal within 3/4, not ±0.5, at one case) |
| outputs unknown after reset (logic) | 0 | 0 | – | – | RTL | met |
| every other row | | | | | | not built yet, pending |

Lock is counted from the preset's arrival (the second update pulse) until the skew has crossed
zero and stays within ±(L + 1) fine steps of its lock point to the end of the 112-cycle run (L,
the loop's latency in updates: 2 at tt and ff, 3 at ss); the bench also checks that the skew
first reads the preset's offset from its own table (within 0.4 ps at every corner) and that the
fine code then moves both up and down. The static skew is the mean over the locked cycles.
The supply step: the model at ss with the loop latency of three updates that the transistor loop
shows there, the step started at 16 phases of the dither. The calibration finds each crossing to
a quarter fine step with the fine line's half- and quarter-unit banks and rounds F_cal to the
nearest whole step (|F_cal − F| < 3/4); the logic bench's one failure is a case where that
lands 0.53 step from the table's ratio, because the fine line's DNL makes the quarter steps
uneven there (`doc/failures/calibration-half-step.md`, design review B1 and D7).

The sign-off run took 111.3 minutes wall on 8 cores (405 CPU-minutes; the three faults, run one
after the other, took 46 of them) and ended SIGNOFF OPEN (all three planted faults caught); the
line, loop and model benches and the two circuit faults are over their CPU budgets (datasheet,
and `signoff/pending`).

## Set-up and use

Two commands do all of it on a fresh machine of this project's kind:

    make loop-tt     # the main job: the closed loop on transistors at the typical corner
    make test        # the tests (measurement code, block structure, sizing tables, logic)

`bash .ci/run` installs what the project uses, runs `make test`, prints `signoff/pending` and runs
the sign-off, whole.

The project needs the sign-off command `signoff` (installed on the machine; `signoff help`). It
judges every row of the specification at the typical, slow and fast corners; its last line is the
verdict, and only **SIGNOFF PASS** is signed off (SIGNOFF OPEN means every failure is on the
pending list). Other tools used as installed: ngspice 45 (with d_cosim and Icarus), Icarus
Verilog, Yosys, and the SKY130 kit under `$PDK_ROOT`.

## Layout of the tree

| folder | what |
|---|---|
| `spice/` | one hand-written subcircuit a block: rx, coarse_line, tap_tree, fine_line, code_reg, spine, feed, pd, div8, retimer; `wires.spice` (estimated wire loads); `dll_core.spice` (the top) |
| `rtl/` | the logic: dll_ctrl (top), dll_seq, dll_cal, dll_track, dll_carry, dll_lock, dll_regs; dll_kind_chk (simulation only) |
| `model/` | the sampled z-domain loop (line.py: tables; loop.py: the loop's equations; run.py: runs it around the RTL) |
| `tb/` | the Icarus bench of the logic, the co-simulation wrapper used by the loop bench, and `tb/cocotb/` (the model's harness, the model cases and the logic bench) |
| `benches/` | command benches (`line`, `loop` and `model` in one script, `logic`) and the measurement code they share |
| `sizing/` | gm/ID and inverter-delay tables from ngspice sweeps of the kit's devices (generated, with their generator) |
| `signoff/` | the sign-off configuration, the locked limits (an unchanged copy) and `pending` |
| `tests/` | tests, their cases (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | design review table, failure notes, plots and their generator |

The technique's background: *Design and Characterization of CMOS High-Resolution Time-to-Digital
Converters* (M. Mota, doctoral thesis, Technical University of Lisbon, 2000): chapter 6.3 (static
phase error), chapter 7.1.1 (the balanced D-flip-flop phase detector), chapter 11 (the variable
lumped-capacitor delay line and its calibration).
