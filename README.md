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
Every analog block is a first-cut transistor circuit. The closed loop is judged in the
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
areas and estimated wire loads), settling run (behavioural line fitted to the bench's own
transistor table, the rest on transistors) or model (the sampled loop with tables its bench
measures on transistors at the same corner, the RTL in the loop); none comes from an extracted
layout. Rows not yet met or not yet built are listed in `signoff/pending`.

Sign-off run: `.ci/run` (`signoff run -j 6 signoff/deskew.toml`) on a clean clone of commit
0d9acb4. Details, every corner, each bench's CPU seconds and the register map: `doc/datasheet.md`.

| row (specification) | limit | tt | ss | ff | source | status |
|---|---|---|---|---|---|---|
| line range, coarse and fine (ns), 800 / 600 MHz | ≥ 2.1 | 4.42 / 4.42 | 5.85 / 5.86 | 3.42 / 3.42 | schematic, line bench | met |
| fine span over the largest coarse step, 800 / 600 MHz | ≥ 1.25 | 2.77 / 2.77 | 3.16 / 3.17 | 2.06 / 2.06 | schematic, line bench | met |
| after calibration, smallest step at a coarse boundary (fine steps) | ≥ 0 | 2.66 | 2.61 | 1.97 | schematic, line bench; F_cal by the RTL on the model | met |
| after calibration, largest step at a coarse boundary (fine steps) | ≤ 2 | 3.14 | 2.99 | 2.25 | as above | unmet (fine line's bit-boundary steps, pending) |
| lock from two fine steps off, 800 MHz, K = 1 (reference cycles) | ≤ 64 | 33 | 33 | 33 | settling run | met |
| static skew where the decision flips (ps) | ±40 | 0.53 | −0.52 | −0.07 | schematic, transistor run | met |
| model against transistors on the preset's step (%) | ≤ 20 | 3.9 | 4.8 | 11.8 | model and transistor run | met |
| lock from reset at 600 MHz (µs) | ≤ 30 | 7.13 | 9.37 | 8.63 | model | met |
| supply step 1.80 → 1.71 V in 1 µs at ss: skew (ps), lock drops | ±60, 0 | – | −26.0 / 51.1, 0 | – | model | met |
| power at 800 MHz, spine and logic included (mW) | ≤ 10 | 12.54 | – | – | schematic (core 10.71) + OpenSTA (logic 1.83) | unmet (pending) |
| logic bench around the model (failures) | 0 | 1 | – | – | model + RTL | unmet (F_cal within 3/4, not ±0.5, at one case) |
| outputs unknown after reset (logic) | 0 | 0 | – | – | RTL | met |
| every other row | | | | | | not built yet, pending |

The loop runs from the preset two fine steps short of the lock code that the bench finds on its
own 800 MHz table with the detector's measured offset (−0.49 to −0.52 ps). Lock is counted in the
settling run from the preset's first far-leaf edge until the skew has crossed zero and stays
within ±(L + 1) fine steps of its lock point for the rest of the run, with two whole dither
periods after it (236 cycles); the run fails unless the skew first reads the preset's offset
from the table and the code then moves both ways. The transistor run shows every decision and
correction, the latency L = 2 at every corner (which the model and the band use), the count N,
and the static skew as the mean of the two codes about the decision's flip. At ss it also shows
one far-leaf edge 133 ps early at the 31 → 32 change, code_reg taking the change on two edges
(design review E1, pending with code_reg's redesign). The carry steps land 2 to 3 fine steps
because the fine line's 31 → 32 step weighs 2.5 to 2.8 of its mean step (design review E2).

The sign-off run took 52.1 minutes wall on 8 cores (224.8 CPU-minutes; the three faults, run one
after the other, took 14.4 of them) and ended SIGNOFF OPEN (all three planted faults caught);
the loop and model benches are over their CPU budgets (datasheet, and `signoff/pending`).

## Set-up and use

Two commands do all of it on a fresh machine of this project's kind:

    make loop-tt     # the main job: the closed loop in its two runs at the typical corner
    make test        # the tests (measurement code, block structure, sizing tables, logic)

`bash .ci/run` installs what the project uses, runs `make test`, prints `signoff/pending` and runs
the sign-off, whole.

The project needs the sign-off command `signoff` (installed on the machine; `signoff help`). It
judges every row of the specification at the typical, slow and fast corners; its last line is the
verdict, and only **SIGNOFF PASS** is signed off (SIGNOFF OPEN means every failure is on the
pending list). Other tools used as installed: ngspice 45 (with d_cosim and Icarus), Icarus
Verilog, Yosys, OpenSTA, and the SKY130 kit under `$PDK_ROOT`.

## Layout of the tree

| folder | what |
|---|---|
| `spice/` | one hand-written subcircuit a block: rx, coarse_line, tap_tree, fine_line, code_reg, spine, feed, pd, div8, retimer; `wires.spice` (estimated wire loads); `dll_core.spice` (the top) |
| `rtl/` | the logic: dll_ctrl (top), dll_seq, dll_cal, dll_track, dll_carry, dll_lock, dll_regs; dll_kind_chk (simulation only) |
| `model/` | the sampled z-domain loop (line.py: tables; loop.py: the loop's equations; run.py: runs it around the RTL) |
| `tb/` | the Icarus bench of the logic, the co-simulation wrapper of the transistor run, the settling run's behavioural line (`dll_settle.sv`), and `tb/cocotb/` (the model's harness, the model cases and the logic bench) |
| `benches/` | command benches (`line`; `loop` and `model` in one script with the settling run `settle.py`, the transistor run `trun.py`, the detector's offset `delta.py` and the logic's power `logic_power.py`; `logic`) and the measurement code they share |
| `sizing/` | gm/ID and inverter-delay tables from ngspice sweeps of the kit's devices (generated, with their generator) |
| `signoff/` | the sign-off configuration, the locked limits (an unchanged copy) and `pending` |
| `tests/` | tests, their cases (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | design review table, failure notes, plots and their generator |

The technique's background: *Design and Characterization of CMOS High-Resolution Time-to-Digital
Converters* (M. Mota, doctoral thesis, Technical University of Lisbon, 2000): chapter 6.3 (static
phase error), chapter 7.1.1 (the balanced D-flip-flop phase detector), chapter 11 (the variable
lumped-capacitor delay line and its calibration).
