# lubspinedeskew: deskew DLL for a many-core accelerator's core clock (SKY130)

A digital deskew delay-locked loop in SKY130 at 1.8 V ±5 % and -40 to 125 °C. It takes the
600 to 800 MHz core clock and delays it so that the far leaf of the core's clock spine lands on
the reference edge. A CMOS receiver, driven through 50 Ω, feeds a 64-cell coarse line of
inverter pairs with a balanced, one-hot NAND2 tap tree, then a fine line that interpolates one
coarse step with binary-weighted switched MIM capacitors (four cascaded nodes, 63 units on
nfet_01v8_lvt switches), then a T-shaped spine to four leaves of 100 fF. A balanced D-flip-flop
bang-bang detector compares the received reference with the far leaf through identical feeders;
a TSPC divide-by-8 and a two-flop retimer clock the SystemVerilog logic (fine tracking, the
carry between fine and coarse codes with make-before-break selects, lock detection, registers).
This tree holds the first closed loop on transistors: every analog block is a first-cut
transistor circuit, and the logic's RTL acts during the run through ngspice's d_cosim.

```
 clk_src -50R-> rx --rx_out--+--> coarse_line (64 pairs) --tap[63:0]--> tap_tree --> fine_line (4 nodes) --> spine --> leaf[3:0]
                             |                                ^ sel[63:0]              ^ fb[6:0]                  (leaf3 = far leaf)
                             |                          code_reg (each select retimed by its own taps) <-- csel, fcode, upd
                             +--> feed --ref_pd--> pd <--fb_pd-- feed <--------------------------------------------+
                             +--> div8 (TSPC) --clk_log--> retimer (2 flops) <-- pd_out ; dec --> logic (rtl/, SystemVerilog)
```

## Results

Figures below name the run that made them; all come from schematics (transistors with junction
areas and estimated wire loads), none from an extracted layout, and none from the model, which
is not built yet. Rows not yet met or not yet built are listed in `signoff/pending`.

Sign-off run: `.ci/run` (`signoff run -j 6 signoff/deskew.toml`) on a clean clone; the slow
corner's line and loop figures from `signoff sim signoff/deskew.toml line|loop --corner ss`
(the sign-off run's first attempt at ss stopped on a start-up check since mended). Details, every
corner and the blocks: `doc/datasheet.md`.

| row (specification) | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| line range, coarse and fine (ns), 800 / 600 MHz | ≥ 2.1 | 4.09 / 4.08 | 5.47 / 5.46 | 3.12 / 3.13 | met |
| fine span over the largest coarse step, 800 / 600 MHz | ≥ 1.25 | 3.00 / 2.99 | 3.40 / 3.28 | 2.26 / 2.25 | met |
| lock from two fine steps off, 800 MHz, K = 1 (cycles) | ≤ 64 | 129 (not locked in the run) | 129 (not locked in the run) | 83 | unmet, pending |
| static skew after lock (ps) | ±40 | 0.6 | 5.8 | 1.8 | met at every corner |
| outputs unknown after reset (logic) | 0 | 0 | – | – | met |
| every other row | | | | | not built yet, pending |

The loop bench took 46 minutes (2,768 s) at tt, 50 minutes at ff of CPU at tt (ngspice and Icarus, one thread; the plan's budget is
20 minutes, so a split as the specification allows is planned: the settling run on a fitted
model of the line, and ten reference cycles on transistors started in lock).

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
| `rtl/` | the logic: dll_track, dll_carry, dll_lock, dll_regs, dll_ctrl |
| `tb/` | the Icarus bench of the logic and the co-simulation wrapper used by the loop bench |
| `benches/` | command benches (`line`, `loop`, `logic`) and the measurement code they share |
| `sizing/` | gm/ID and inverter-delay tables from ngspice sweeps of the kit's devices (generated, with their generator) |
| `signoff/` | the sign-off configuration, the locked limits (an unchanged copy) and `pending` |
| `tests/` | tests, their cases (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | design review table, failure notes, plots and their generator |

The technique's background: *Design and Characterization of CMOS High-Resolution Time-to-Digital
Converters* (M. Mota, doctoral thesis, Technical University of Lisbon, 2000): chapter 6.3 (static
phase error), chapter 7.1.1 (the balanced D-flip-flop phase detector), chapter 11 (the variable
lumped-capacitor delay line and its calibration).
