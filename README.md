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

Last sign-off run: `.ci/run` (`signoff run -j 6 signoff/deskew.toml`) on a clean clone of commit
fba28ec (code_reg rebuilt: one capture, one edge, a reset, one write edge per update; the logic's
coarse moves in one update; the fine line still the one before its resize). That run's loop
bench stopped at every corner (tt: its transistor run killed for memory, other simulations ran
beside it; ss: the far leaf dead, code_reg's reset devices too weak at ss, since widened; ff:
the settling run's latency check at a code next to the detector's flip), so it did not end in a
verdict that signs anything (SIGNOFF FAIL: the loop bench's rows gave no value; 59.6 minutes wall,
216 CPU-minutes with other simulations beside it; the three planted faults caught); the figures of the benches it
finished are below, and the rows it could not measure at tt are in `signoff/pending` with the
development runs' figures. Details, every corner, each bench's CPU seconds and the register
map: `doc/datasheet.md` (its loop figures are still those of the run on commit 0d9acb4, before
code_reg's rebuild, and say so).

| row (specification) | limit | tt | ss | ff | source | status |
|---|---|---|---|---|---|---|
| line range, coarse and fine (ns), 800 / 600 MHz | ≥ 2.1 | 4.09 / 4.09 | 5.46 / 5.46 | 3.13 / 3.13 | schematic, line bench (fba28ec) | met |
| fine span over the largest coarse step, 800 / 600 MHz | ≥ 1.25 | 3.00 / 3.01 | 3.40 / 3.41 | 2.25 / 2.25 | schematic, line bench (fba28ec) | met |
| after calibration, smallest step at a coarse boundary (fine steps) | ≥ 0 | 0.70 | 0.13 | 2.22 | schematic, line bench; F_cal by the RTL on the model (fba28ec) | met |
| after calibration, largest step at a coarse boundary (fine steps) | ≤ 2 | 2.42 | 1.61 | 2.46 | as above | unmet at tt and ff (fine line's bit-boundary steps, pending) |
| lock, static skew, model agreement, power (loop bench) | | – | – | – | loop bench (fba28ec): tt not measured | pending (see `signoff/pending`) |
| lock from reset at 600 MHz (µs) | ≤ 30 | 7.01 | 9.27 | 8.59 | model (fba28ec) | met |
| supply step 1.80 → 1.71 V in 1 µs at ss: skew (ps), lock drops | ±60, 0 | – | −31.2 / 50.4, 0 | – | model (fba28ec) | met |
| logic bench around the model (failures) | 0 | 1 | – | – | model + RTL (fba28ec) | unmet (F_cal within 3/4, not ±0.5, at one case) |
| outputs unknown after reset (logic) | 0 | 0 | – | – | RTL (fba28ec) | met |
| every other row | | | | | | not built yet, pending |

code_reg (architecture section 5): each update is captured once, by the selected tap pair's
level-1 tree node, and its write pulse reaches the four fine nodes on a token line; the select
cells make and break a one-tap move on one write; under the logic's reset code_reg follows its
code lines. Its cell bench (`make cellbench`, development runs, schematic) shows every change on
one rising edge and a shortest far-leaf phase of 0.463 / 0.443 / 0.453 T at tt / ss / ff; the
transistor run from code_reg's reset at tt (development run) read no far-leaf phase under 0.40 T
and 8.02 mW on the core's supply (10.71 before). The fine line, resized with its four nodes in
identical surroundings, was merged after the sign-off run: in development runs of the line bench
its boundary steps lie within 0.15 LSB and the carry steps within 0.38..1.29 fine steps at every
corner (datasheet), not yet judged by a sign-off run. Open: the loop bench's latency at tt, where
a code lies next to the detector's flip (doc/failures/loop-latency-near-flip.md).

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
