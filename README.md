# lubspinedeskew: deskew DLL for a many-core accelerator's core clock (SKY130)

A digital deskew delay-locked loop in SKY130 at 1.8 V ±5 % and -40 to 125 °C. It takes the
600 to 800 MHz core clock and delays it so that the far leaf of the core's clock spine lands on
the reference edge. A CMOS receiver, driven through 50 Ω, feeds a 64-cell coarse line of
inverter pairs with a balanced, one-hot NAND2 tap tree, then a fine line that interpolates one
coarse step with binary-weighted switched MIM capacitors (four cascaded nodes, 63 units on
nfet_01v8_lvt switches), then a T-shaped spine to four leaves of 100 fF. A balanced D-flip-flop
bang-bang detector compares the received reference with the far leaf through identical feeders;
a TSPC divide-by-8 and a two-flop retimer clock the SystemVerilog logic (fine tracking with one
code update per logic cycle, the carry between fine and coarse codes with make-before-break
selects, lock detection, registers).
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

Sign-off run: `.ci/run` (`signoff run -j 6 signoff/deskew.toml`) on a clean clone of commit
7b8029d; the line figures are unchanged from the first cut's runs. Details, every corner and the
blocks: `doc/datasheet.md`.

| row (specification) | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| line range, coarse and fine (ns), 800 / 600 MHz | ≥ 2.1 | 4.09 / 4.08 | 5.46 / 5.47 | 3.12 / 3.13 | met |
| fine span over the largest coarse step, 800 / 600 MHz | ≥ 1.25 | 3.00 / 2.99 | 3.40 / 3.28 | 2.26 / 2.25 | met |
| lock from two fine steps off, 800 MHz, K = 1 (reference cycles) | ≤ 64 | 51 | 52 | 43 | met |
| static skew after lock (ps) | ±40 | 4.7 | 15.1 | 3.2 | met |
| outputs unknown after reset (logic) | 0 | 0 | – | – | met |
| every other row | | | | | not built yet, pending |

Lock is counted from the preset's arrival (the second update pulse: at power-up code_reg's fine
cells take the preset only once the first update has cleared its selects) until the skew has
crossed zero and stays within ±3 fine steps of its lock point to the end of the 112-cycle run;
the bench also checks that the skew first reads the preset's offset from its own table and that
the fine code then moves both up and down. The static skew is the mean over the locked cycles;
at ss the run ends inside the first dither period, with three updates of loop latency there
(`doc/failures/loop-latency-ss.md`).

The loop bench took 3,118 / 3,047 / 3,242 CPU seconds at tt / ss / ff (table deck 826 to 854 s,
nearly all ngspice's set-up, then the transistor run with the RTL, 2,221 to 2,388 s): over the
plan's 35 CPU-minutes a corner. The split that the specification allows (the settling run on a
fitted model of the line, and ten reference cycles on transistors started in lock) comes with the
model.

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
