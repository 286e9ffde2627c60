# Deskew DLL, SKY130: design

This is the design document of the deskew DLL, written for a colleague who joins the work: what each
block does, why it has the sizes it has, how codes change without a glitch, how the calibration and
the loop work, and how the model and the benches judge it. Limits are named as the specification's
rows (for example row `lock_time`); measured figures name their run and their source: schematic
(transistors with junction areas and the estimated wire loads of `spice/wires.spice`), extracted
(the fine line from its drawn layout, capacitance only, inside the otherwise schematic circuit),
settling run (behavioural line fitted to a transistor table, the rest on transistors) or model (the
sampled loop on tables measured on transistors, the RTL in the loop). Beside this document, in the
same folder: the datasheet holds every figure at every corner; the design review holds the failing
cases that shaped the design, by Id (R1, D1, ...); the failure notes hold one failure and its fix
each, cited here by title; the block history holds the measurement history of each block's sizes,
with the runs that made each figure.

Supply 1.8 V ±5 %, -40 to 125 °C, reference 600 to 800 MHz. Corners: tt (1.80 V, 27 °C), ss (1.71 V,
125 °C, ss devices, resistors and MIM high), ff (1.89 V, -40 °C, ff devices, resistors and MIM low).

## Signal path

```
 clk_src -50R-> rx --rx_out--+--> coarse_line (64 pairs) --tap[63:0]--> tap_tree --> fine_line (4 nodes) --> spine --> leaf[3:0]
                             |                                ^ sel[63:0]              ^ fb[6:0]                  (leaf3 = far leaf)
                             |                          code_reg (each select retimed by its own taps) <-- csel, fcode, upd
                             +--> feed --ref_pd--> pd <--fb_pd-- feed <--------------------------------------------+
                             +--> div8 (TSPC) --clk_log--> retimer (2 flops) <-- pd_out ; dec --> logic (rtl/, SystemVerilog)
```

The loop makes D_line + D_spine = N·T from `rx_out` to the far leaf (leaf3), so that the far leaf's
rising edge lands on a reference edge N periods later. Skew is measured from rx_out to the far leaf,
50 % to 50 %, rising edges. The detector sees both ends through identical feeders (a buffer and a
replica of the 875 µm return wire), so the return wire cancels; for the feeders to match, their
inputs must carry the same edge (design review R1): rx's last stage is a copy of the leaf buffer and
rx_out carries the leaf's load.

Every block on the clock path is non-inverting, so a rising reference edge is a rising edge at every
tap, at the tree's output, at the fine line's output and at every leaf. The pd's answer is 1 when
the far leaf is early (add delay), 0 when it is late.

## Blocks

One hand-written subcircuit a block in `spice/`; the comments beside the devices give each size's
reason. `spice/dll_core.spice` holds the top: `dll_path` (the clock path with every load it drives)
and `dll_core` (dll_path with code_reg, the detector, the retimer and the kit buffers that drive the
code lines from the logic). MOSFET counts include the kit cells' transistors.

### rx: receiver (44 MOSFETs)

Inverter A (about 5 fF on the pad node, so the 50 Ω source sees an RC of 0.25 ps and the 60 ps edge
arrives whole; wp/wn 2.2 for a switching point near vdd/2), inverter B, then the kit's `clkbuf_16`,
the spine's leaf buffer, into a replica of the leaf's 125 µm stub. rx_out carries the far leaf's
load: a 94.9 fF MIM replica (6.89 × 6.89 µm) plus the coarse line's cell 0 (3.2 fF), the divider's
input (1.9 fF) and one feeder input, 121 fF in all (rx's load arithmetic at tt, estimated wire
loads), as the far leaf carries 100 fF, its stub and the feedback feeder's input. Same cell, same
load: the two feeders see the same edge (R1).

### coarse_line: 64 inverter-pair cells (260 MOSFETs)

A cell is two inverters; the pair cancels each inverter's rise/fall imbalance, so the line is
non-inverting and every step is one cell delay. The first inverter (0.84/1.68 µm) drives only the
second's gate; the second drives the next cell, 6 µm of met1 along the tap pitch and one tree leaf
gate. wp/wn is 2.0, not the 2.38 that balances one inverter, because the pair cancels the imbalance
and the lighter pfet saves tap load and power. L = 0.15 µm: 0.16 and 0.18 µm put the step at 84 and
99 to 112 ps, above the 60 to 80 ps target at tt (sizing sweeps, schematic; block history). tap63
drives a dummy cell, so the last cell sees the middle cells' load (end-cell balance; Mota, chapter
6.3.3). Cell 0 is driven by rx_out, not by a cell: its delay moves D_min only; the 63 steps are all
between cell-driven cells.

Measured (line bench, `.ci/run` on commit 8b6d4d3, schematic): coarse step 61.9 / 82.2 / 48.0 ps
mean at tt / ss / ff, the largest 62.0 / 82.4 / 48.1 ps.

### tap_tree: one-hot select and merge (886 MOSFETs)

Each tap meets its select in a leaf NAND2, so only the selected leaf toggles (R5: the tree's power
is its one path); then six levels of NAND2 merge gates with inverters between them, 12 inversions
from a tap to `out`. Every merge NAND2 is symmetric (R2): two half-width NAND2 in parallel with the
stack order swapped, so every tap crosses the same mix of pin positions, and the two inputs of each
merge gate come through equal wires (an H-tree over the 6 µm tap pitch: 3, 6, 12, 24, 48, 96 µm at
levels 1 to 6). wp ≈ 2.4 wn balances rise and fall of a NAND2 whose pull-down is two stacks of two
devices. Gates stay small where they drive a short wire and grow toward the root, where the 48 and
96 µm wires load them. With two selects on (make-before-break, see Code changes) the output is tap_a
OR tap_b; with none it is 0. The level-1 nodes (b1_j, one per tap pair, active low) are ports:
code_reg's pair captures are clocked by them.

### fine_line: switched-MIM interpolator (43 MOSFETs)

The fine line interpolates one coarse step: six bits, 63 units of `cap_mim_m3_1` in binary banks,
each bank switched to vss by an `nfet_01v8_lvt`. A bank ahead of the edge adds delay, one behind it
does not (Mota, chapter 11.1). Path: input stage I0, restorer R0, then four nodes n1..n4, each
driven by a driver D_k and followed by a restorer R_k; R4 drives the spine root and a gate dummy,
one driver-sized gate in all, as R1..R3 each drive the next driver. So every node has the same
surroundings and a unit weighs the same on every node at every corner: the bit-boundary steps (15 →
16, 31 → 32, 47 → 48) are one LSB (design review D7, E2; failure note "fine_line: sizing for even
bit-boundary steps").

| bank | node | units | switch (lvt, µm) |
|---|---|---|---|
| fb5a, fb5b (code bit 5) | n1, n2 | 16 each | 8 |
| fb4 | n3 | 16 | 8 |
| fb3, fb2, fb1, fb0 | n4 | 8, 4, 2, 1 | 4, 2, 1, 0.5 |
| fbh (calibration) | n4 | ½ | 0.42/0.3 |
| fbq (calibration) | n4 | ¼ | 0.42/0.15 |

Sizes and their reasons:

- Unit 1.5 × 1.5 µm: 5.45 fF at tt (4.30 at cap low, 6.79 at cap high). A 2 × 2 µm unit (9.25 fF)
  would need drivers, and so power, 40 % larger for the same 3 ps step.
- Switch 0.5 µm a unit: 96 Ω for 16 units, τ ≈ 8 ps, small against the driver (about 200 Ω). Wider
  switches gave no more span at ff: the switch's drain adds to the off-state load.
- Drivers D1..D4 4.25/9.78 µm: the width trades the span at ff (the calibration needs at least 2.2
  coarse steps, see Calibration) against the node stage at ss, at most T/8 = 156 ps at 800 MHz, full
  code (R4).
- Half and quarter banks: the least plate the kit allows (1.0 × 1.0 µm) holds 0.49 of a unit. fbh is
  one such plate; fbq is two in series with the switch across the lower one, so the switch moves C −
  C/2, a quarter unit, at every cap corner.
- Plate refresh pr1..pr4: an off bank's bottom plate floats and keeps the charge it had when its
  switch opened; a small device beside each bank of 8 units and more grounds it in a pulse from
  code_reg inside the node's low half, so the plate sits where the tables measure it (design review
  B3; failure note "Fine line: an off bank's bottom plate keeps the charge it had when its switch
  opened").
- ck1..ck4: a 0.5/1 µm inverter on each node tells code_reg when the edge has passed the node (ck_k
  rises as n_k falls).

Measured: on the schematic (line bench, `.ci/run` on commit 8b6d4d3) the fine step (span / 63) is
2.99 / 4.55 / 1.72 ps at tt / ss / ff, the span 3.04 / 3.48 / 2.245 coarse steps, the boundary steps
within 0.15 / 0.14 / 0.09 LSB of the mean, the half and quarter banks 0.47 / 0.25, 0.48 / 0.24, 0.44
/ 0.23 of fb0's weight at fine 0. Drawn and extracted (line bench, `.ci/run` on commit edceaed):
span 3.47 / 4.18 / 2.72 coarse steps, boundary steps 0.209 / 0.251 / 0.228 LSB.

### code_reg: code register (2,006 MOSFETs)

Between the logic and the line: 32 pair captures clocked by the tree's level-1 nodes, 64 select
cells, a wired-OR token line, four identical fine-node cells and nine bank cells, each with its
reason in the generator's comments (`spice/gen/code_reg.py`, `spice/gen/code_reg_header.txt`; the
netlist is generated). How it changes codes is the subject of Code changes below. Under the logic's
reset it follows its code lines, which the logic holds at its reset code, so the far leaf passes
whole edges from the first reference edge (design review D9).

### spine: clock spine (232 MOSFETs)

A T-shaped tree of kit cells: a `clkbuf_8` root, 500 µm of met4 trunk, two `clkbuf_8` branch
buffers, 2 × 250 µm of branch, four `clkbuf_16` leaf buffers, 4 × 125 µm stubs to the four 100 fF
core clock-pin loads (in the top). Every path is the same chain of cells and wires, so the leaves
match by construction. leaf3 is the far leaf and drives the feedback feeder; leaf0..leaf2 carry a
device-for-device copy of the feeder's first two stages, so every leaf carries the same load with
the same Miller swing. The root's small input (3.9 fF) keeps the fine line's last load small.

### feed: detector feeder (8 MOSFETs; used twice)

Four inverters and the 875 µm return wire: on the feedback side the real wire from the far leaf back
to the detector, on the reference side its replica, so both sides cancel and only their mismatch and
the difference of their input edges remain (R1). The detector times rising edges only, so the
devices that carry the rising edge (n1, p2, n3, p4) are large: their threshold mismatch, over the
slope each one switches on, is the feeders' share of the detector's offset. The first stage takes
the slowest edge and has the largest area (2.5 × 0.3 µm). The falling edge's devices are sized to
bring pd's inputs low for about 450 ps at ss, 800 MHz (failure note "feed: kit-cell feeders set the
detector's offset under mismatch"). Kit clock buffers in this place spread the feeders' difference
by 15.0 / 24.4 / 9.6 ps (σ, tt / ss / ff; bench detector, commit cfe75c3, schematic); these feeders
by 1.37 / 1.94 ps at tt / ss (bench detector, 30 samples, schematic, on the feeder of that failure
note's second fix).

### pd: bang-bang phase detector (36 MOSFETs)

The six-NAND edge-triggered D flip-flop, balanced after Mota, chapter 7.1.1: samples fb on ref's
rising edge. The decision is taken by two NANDs (n3, n4) that form a cross-coupled latch whose set
and reset are ref and fb: the first edge to arrive locks the other out. n3 and n4 are drawn
identical, their third inputs both high at the decision, their fan-outs equal, and ref and fb each
drive the same load (a dummy NAND2 on fb matches n2 on ref); the output latch and inverter sit after
the decision with a dummy inverter on the other side. Every gate has the effective pfet:nfet ratio
3:1 that the reference found least sensitive to corners; the decision latch uses 1.5 µm devices for
matching area at L = 0.15 µm, for regeneration speed.

### div8: logic clock (37 MOSFETs)

An input inverter (a constant load on rx_out, no divider state seen there), three TSPC divide-by-2
stages each clocked by the previous one through an inverter, and a static output pair: clk_log =
f_ref / 8 = 75 to 100 MHz. Each stage toggles once per clock edge, so the output is 50 % duty
whatever the input's duty. A TSPC stage has no forbidden state: the first low phase of its clock
sets it dividing.

### retimer: decision into the logic's clock (59 MOSFETs)

Two kit `dfxtp_1`. The first samples pd's output on clk_log's falling edge, delayed by
`clkdlybuf4s18_1` and `clkinv_1`, so that it samples at least 200 ps after pd's latest change and
200 ps before the next cycle's earliest, with the two margins nearly equal at ss (failure note
"retimer: first flop sampled the detector output too soon after it changed"). The falling edge, not
the next rising one, is for latency: it leaves four reference periods more for the code's path to
the detector, so the logic acts on a decision at k + 3 and L = 2 at every corner (see The loop). The
second flop is clocked at clk_log's root, ahead of the logic's clock tree: dec enters the logic with
an input delay of this flop's clock-to-Q, and the flow's hold repair pads it (design review G2).

### wires: estimated wire loads

Pi sections (one every 125 µm or less) with the kit's metal resistors (`res_generic_m4`,
`res_generic_m1`) and the kit's extraction rules for capacitance to substrate (met4 2 µm wide: 0.090
fF/µm), scaled with the cap corner by the kit's field-oxide factor. The assumed floorplan: spine
trunk 500 µm, branches 2 × 250 µm, leaf stubs 4 × 125 µm, all met4 2 µm wide; return wire 875 µm;
coarse taps on a 6 µm pitch; tree wires of an H-tree over that pitch. The fine line is drawn, and
its extracted netlist replaces these estimates for it.

## Code changes

The cores run on this clock through every code change, so each change is captured once, by the
reference edge that will carry it, and travels with that edge ("one capture, one edge"; design
review R3, S2, D1, D5, E1). One reference edge sees the whole old code, the next the whole new one:
a change of every fine bit (31 ↔ 32), a carry and a borrow included.

1. The logic holds its codes still and raises `upd` in the second half of its cycle; code_reg raises
   a request line.
2. The pair capture of the selected tap pair, clocked by that pair's level-1 tree node (which
   toggles only for the selected pair), latches the request while the node is low and makes a write
   pulse for the whole high phase of the selected tap: one edge, chosen once.
3. The write sets and clears the select cells of the pair and both neighbours, so a one-tap move up
   or down changes on that write while the old and new taps are both high. Make before break comes
   from the cell: a set is fast, a clear waits for a keeper, so the new leaf gate conducts before
   the old lets go and the tree's output stays high.
4. The write pulses pull one token line along the register; the token reaches the fine line's node 1
   clock while the same edge still has the tree's last levels to pass, so node 1 takes it on that
   edge. A tree of NOR2/NAND2 gates in its place met node 1 with 0 to 20 ps to spare (cell bench,
   development runs); the token line follows the corner because its spacing is a share of the tree's
   delay.
5. The four fine-node cells pass the token node to node on their own clocks ck1..ck4: each node's
   banks change after that edge has passed the node and while the node is low.
6. The token drops the request, so each cell sees one write edge per update (power: design review
   E3, F5).

What remains at the far leaf is the move itself: a move up lengthens one high phase by Δc, a move
down shortens one high phase by Δc, a fine move of k codes moves one edge by k·Δf, a carry its net 1
to 2 fine steps. So the logic makes every update of exactly one kind (design review D4, P2): a
coarse move of one tap with the fine code unchanged; a fine move of at most F_MAX = 8 codes with the
coarse code unchanged; or a carry or borrow. A larger target (override, search, calibration trial,
restart) is walked. The budget: the shortest far-leaf phase at least 0.42 T at every corner (the row
counts phases under 0.40 T), so Δc ≤ 100 ps and F_MAX·Δf ≤ 40 ps at ss, 800 MHz. Worked example: at
ss the coarse step is 82.4 ps at most (line bench, `.ci/run` on 8b6d4d3, schematic), so a move down
shortens a 625 ps high phase to (625 − 82.4) / 1250 = 0.434 T, spine duty aside; bench carry read
the shortest phase at 0.440 T at ss (extracted fine line, `.ci/run` on edceaed).

The carry. With D(c, f) = D0 + c·Δc + f·Δf and Δc = F_cal·Δf, a tracking step s applied past the
fine range becomes a carry: f + s > 63 gives (c + 1, f + s − F_cal); f + s < 0 a borrow, (c − 1, f +
s + F_cal), so the step in delay is s fine steps across the boundary as inside it
(rtl/dll_carry.sv). With F_cal off the true ratio F by e, the step at a boundary is s + e fine
steps: the rows carry_step_min and carry_step_max hold it within 0 to 2.

## Calibration

F_cal, the number of fine steps in one coarse step, is measured by the logic (dll_cal) right after
the coarse search, before fine acquisition, so that a short fine line is caught before the loop can
hunt across a gap (R8); the register can start it again while tracking. It is all open loop: each
trial walks the codes to a trial code, waits L_WAIT = 4 updates, and takes the majority of 16
decisions, never reading the bang-bang cycle (R6), so the result does not depend on where the limit
cycle stood.

At a coarse code c0: a stride test (fine 63 must be late, fine 0 early), then successive
approximation bank by bank from the largest gives r, the largest early fine code; then the half-unit
bank and the quarter-unit bank carry the approximation below one fine step (design review S3), so
the crossing is q0 in quarter steps. The same at c1 = c0 ± 1 gives q1, and F_cal = |q0 − q1| / 4
rounded to the nearest. A stride test that puts the crossing outside the fine range, or a difference
below 2, raises trim_fail, and F_cal keeps the register's value.

Why a quarter step: F_cal must lie within ±0.5 of the true ratio F for the carry steps to stay
within 0 to 2. Crossings found to a quarter step put the difference within a quarter of F, and
rounding adds up to a half: the bound the logic holds is |F_cal − F| < 3/4 (design review B1), and
±0.5 is checked and printed. The sub-unit banks change in an update of their own, with the coarse
and fine codes still.

Why the fine span must reach 2.2 coarse steps: both crossings exist within the fine range for every
lock phase only when the span is at least 2 coarse steps; the fine line is sized for 2.2 at ff, the
shortest corner (the row fine_span asks 1.25).

Worked example (line bench, `.ci/run` on 8b6d4d3, schematic, F_cal by the RTL on the model at all
eight phases): at tt the true F is 20.68 and F_cal is 21 at every phase; at ss F 18.09 to 18.13,
F_cal 18; at ff F 28.09 to 28.10, F_cal 28. The carry steps then read 0.44 to 0.89, 0.98 to 1.34 and
0.78 to 1.18 fine steps (rows carry_step_min and carry_step_max: 0 to 2).

## The loop

### Update rate and latency

One code update per logic cycle (clk_log = f_ref / 8: every 8 reference periods, 10 ns at 800 MHz).
At each clk_log rising edge (a slot) the codes may change; upd rises half a cycle later and code_reg
applies them (design review D3). A code written at slot k reaches the far leaf through code_reg
within that cycle; the detector decides; the retimer's first flop takes the decision at clk_log's
falling edge in cycle k + 1, its second flop at slot k + 2, and the logic's decision at slot k + 3
is the first to reflect it. In the model's terms the loop latency is L = 2 updates. The logic's own
output delay (its clock tree and upd's clock-to-output, up to 2.56 ns at ss) is put on its outputs
in every loop run, and L is measured with it (design review G1): L = 2 at tt, ss and ff (loop bench,
`.ci/run` on edceaed; failure notes "Closed loop: latency read as three updates at ss" and "Closed
loop: the logic's own delay made the latency three updates at ss").

A bang-bang loop with latency L dithers over L + ½ fine steps either side of its crossing, in
same-sign runs of 2L + 1 decisions (5 at L = 2). The dither period is 2(2L + 1) updates (failure
note "Loop: the settling run is longer than planned").

### Coarse search

The sequencer (dll_seq) walks the fine code to 32 and the coarse code to C_LO (register, default 3),
then steps the coarse code up one tap an update. At each code it waits L_WAIT = 4 updates and takes
the majority of 8 decisions; it stops at the first change 1 → 0 (the stable crossing; 0 → 1 is the
false point half a period away). The code found must leave C_HI (default 4) taps above it; else the
search goes on to the next period's crossing. The smallest N that fits is taken, for the least
supply-induced jitter. The margins a crossing must leave at both ends of the line, max(3 coarse
steps, 10 % of N·T), absorb supply steps and temperature drift.

### Tracking, the gear and the 2-code step

dll_track takes one decision a slot. Until lock, K = 1: every decision is a step of one fine code, +
for 1, − for 0. After 9 same-sign decisions at K = 1 the step becomes 2 fine codes until the sign
changes (design review R7), so that a supply ramp is followed at twice the rate; 9 is 2L + 1 at L =
4, the largest latency L_WAIT allows, so a dither never reaches it (B2: with 8 it entered the dither
at L = 4).

After lock K comes from the register (default 4): K decisions make a window and its majority is the
step. After each step the next L_GEAR = 2 decisions are ignored, so that the next window sees only
decisions taken after the step reached the detector; if the next full window repeats the step's sign
the loop is slewing and K drops to 1; the first decision of the other sign restores K (design review
S4). L_GEAR = L: with L_GEAR = 3, the supply step at ss with the lock point at eight places within a
fine step reached 62.8 ps on the model bench's own ss table; with 2, 47.1 ps (failure notes "Gear: a
supply ramp at ss held K = 4 too long" and "Supply step at ss: the skew depended on where the lock
point sits within a fine step").

The gear does not yet narrow the dither: on the `.ci/run` tables of commit edceaed the model (RTL
in Icarus, L = 2) dithers over 5 fine steps with K = 4 after the flag, as at K = 1, at every corner
and at 600 and 800 MHz. A K = 4 step is followed by a window that repeats its sign, so the gear
drops to K = 1; the K = 1 slew overshoots by L codes and the next K = 4 step cannot reach the
crossing (pending gear_dither; the datasheet, Jitter in lock, has the figures).

Slew rate at K = 1, worked: at ss, 600 MHz, 75 updates a µs × 4.55 ps (the fine step at ss, line
bench, `.ci/run` on 8b6d4d3, schematic) = 341 ps/µs, 682 ps/µs with the 2-code step. The supply step
1.80 → 1.71 V in 1 µs at ss moves the line's delay by 1.59 × 0.09 / 1.80 = 8 % (the coarse line's
supply sensitivity at ss, 125 °C, measured on the schematic), 265 ps/µs at N = 2 (N·T = 3.33 ns):
the loop outruns it by a factor of 1.3, 2.6 with the 2-code step. The model bench read the skew
through that step at −32.9 / +46.8 ps against the rows' ±60 ps (model, extracted fine line's tables,
`.ci/run` on edceaed).

### Lock detect

dll_lock follows the line's position in fine steps from the start of a window. Lock rises when the
window has lasted 32 slots inside a band of ±(L_LOCK + 1) fine steps (L_LOCK = 2) and has held steps
of both signs (design review D6, P1): a loop with L = 2 dithers over 5 codes, inside the band's 6. A
slew at any K never holds both signs inside the band, so it never locks. Loss of lock: a code at an
end of its range, or 40 steps in a row of 2 codes and one sign (R7); loss restarts the sequencer.

### Lock from reset, worked

At 600 MHz there are 75 updates a µs. The search takes at most 809 updates with the reset values
C_LO = 3, C_HI = 4 (a walk of at most 67 updates, then each code tested in 1 + L_WAIT + 8 = 13); the
calibration at most 22 trials of L_WAIT + 27 updates, 682; fine acquisition from a crossing the
calibration left within one step, then 32 slots of lock: about 1,600 updates at the worst, 21 µs,
against the row lock_time's 30 µs; a typical search is far shorter. The model runs it on tables
measured on transistors with the extracted fine line: 11.34 / 8.93 / 8.25 µs at tt / ss / ff (model
bench, `.ci/run` on edceaed).

### Register port

dll_regs holds the control register (enable, freeze, override, K, calibration start, track only),
the code override and readback, F_cal (read, or written to override the calibration), the status
(lock, loss of lock, at end, trim_fail, search_fail, state) and the search's C_LO and C_HI, on a
port clocked by clk_log; the map is in the datasheet. Priority: override over freeze over enable.

## Budgets

| quantity | budget | reason |
|---|---|---|
| coarse step Δc | 60–80 ps tt, ≥ 38 ps ff, ≤ 100 ps ss; spread over the 63 steps ≤ 1 fine step (R2) | 63·Δc_ff ≥ 2.4 ns of range; a coarse move keeps the far leaf's phases ≥ 0.42 T |
| fine | 6 bits; Δf 2.5–4 ps tt; span ≥ 2.2 Δc at ff; every step within ±1 Δf (D7) | calibration, lock dither |
| code changes | shortest far-leaf phase ≥ 0.42 T; F_MAX·Δf ≤ 40 ps at ss, 800 MHz | row carry_glitches |
| D_min = line at (0, 0) + spine | ≤ 1.3 ns at tt (R9) | the lowest N·T the loop can reach |
| loop latency L | ≤ 4 updates (L_WAIT) | lock in 64 cycles from two steps short |
| detector | mean within ±5 ps, σ ≤ 3 ps, feeders included | the detector offset row's ±15 ps at 3σ |
| ripple jitter, 600 MHz | tt, one period (N = 1): 1.77 ns × 0.072 %/mV × 30 mV ≈ 38 ps | row ripple_jitter's 60 ps; with N = 2 about twice (R9) |
| static skew (nominal) | pd 5 + input path 7 + end cells 3 + dither mean Δf ≤ 18 ps | row static_skew's ±40 ps, room for mismatch |
| power at 800 MHz | each code_reg cell one clock edge per update; the logic's idle registers clock-gated | the 10 mW row |

The skew budget (`python3 model/skew_budget.py SIGNOFF_DIR`, from a sign-off run's logs, each
corner): the detector's offset under mismatch (pd's share) and the input path's mismatch (the
feeders' difference), each as a signed mean and a 3σ random part, from bench detector; the end
cells' imbalance (bench line's largest coarse step from the mean); the leaf-to-leaf spine skew
(the spread of the four leaves' edges in the δ run, benches loop and model). The signed means and
the magnitudes add; the random parts add in root-sum-square, and the all-linear worst case is
printed beside it (the two random parts move together, so RSS understates them).

D_min is met at ss and ff but not at tt on the resized, drawn fine line (1.434 ns at tt, extracted,
`.ci/run` on edceaed): the fine line's input stage and node 4's follower add 45 ps (failure note
"D_min at tt"; open in `signoff/pending` as line_d_min).

Power, worked: the first closed loop's blocks, each on its own supply (schematic, tt, 800 MHz, code
(20, 32); the development run that design review E3 cites, its commit not recorded), read rx 0.47,
coarse line 2.98, tree 0.26, fine 1.33, spine 2.35, feeders 0.60, code_reg's clock inputs 2.63
ungated, div8 + pd + retimer 0.15 mW: 10.8 mW before the logic. Each code_reg cell seeing one write
edge per update cuts its 2.63 to about 0.33. The `.ci/run` on edceaed read 9.848 mW = 8.428 core
(transistor run, extracted fine line) + 1.420 logic (OpenSTA on the routed, clock-gated logic at
that run's activity).

## Model

`model/` samples the loop once per logic update k, period T, supply V[k]:

    e[k]         = D_line(c[k], f[k], V[k]) + D_spine(V[k]) − N·T + δ     far-leaf skew
    p[k]         = [e[k] < (2 p[k−1] − 1) H/2]                            the detector, with hysteresis H
    d[k]         = p[k − L]                                               the decision acted on
    codes[k + 1] = logic(d[k])                                            the RTL

D_line + D_spine is a table measured on transistors by the bench that runs the model, at the
corner's supply and, at ss, also at 1.80 V (linear in V between them), with a continuous clock at
the frequency used; δ and H are the detector's offset and hysteresis, measured by the same bench on
pd and both feeders (benches/delta.py: the leaf moved a quarter ps a cycle, early to late and back).
The logic is always the RTL (`rtl/dll_ctrl.sv`) in Icarus, driven by cocotb (`tb/cocotb/`); a Python
transcription would only be a second copy to go wrong.

The model needs no choice of N: the detector cannot tell one reference edge from another, so the
coarse search finds the crossing and the loop holds the leaf on the nearest edge. The skew figures
keep the N found at lock, so a slip of a whole period shows as T.

Worked example (model bench, `.ci/run` on 8b6d4d3, schematic tables): at tt the table gives D(0, 0)
= 1.377 ns, Δc = 62.0 ps, a fine span of 187.9 ps (Δf = 2.98 ps); lock from reset ends at (4, 16)
with N = 1 and F_cal = 21: 1.377 + 4 × 0.062 + 16 × 0.00298 = 1.673 ns, within two fine steps of N·T
= 1.667 ns at 600 MHz: the code read at lock is one point of the dither, which spans ±(L + ½) steps
about the crossing.

## Benches and the loop in two runs

Every bench measures what it needs itself, at every corner, in one ngspice thread with trap
integration and a largest step of T/200 in clocked runs (T/100 moved the calibration banks' weights
by 20–30 % and the lock code by three fine steps; design review E7). At T/200 a path's delay reads
about 0.15 % long, and a skew moves by less than 0.2 ps with the phase of the time grid at its
edges. Cost goes with MOSFETs × simulated nanoseconds, so it is cut by simulating fewer nanoseconds
(one period a code, the bit-boundary codes, the loop in two runs) and fewer devices: a bench whose
question does not involve a block's function may tie off that block's idle part, shown equal on one
checked case (benches/tieoff.py; `make trun-check`, `make carry-check`).

Each bench prints its own CPU seconds; the budgets, CPU-minutes a corner, with the whole `.ci/run`
at most 330 CPU-minutes and 75 minutes wall on 8 cores (faults after the benches), 220 CPU-minutes
the goal (several benches are over theirs: pending bench_cpu_budget):

| bench | what | budget |
|---|---|---|
| line | every tap probed on each edge, one period a code, the bit-boundary fine codes (0, 1, 2, 4, 7, 8, 15, 16, 31, 32, 47, 48, 63) and both calibration banks at 800 MHz, range and span again at 600 MHz; then the model with the RTL's calibration on these tables gives F_cal and the carry steps | 8 |
| loop | its own table and δ, the settling run, the transistor run, their comparison; at tt the core's supply power in the transistor run plus the logic's power (row power) | 32 |
| model | its own table at 600 MHz (ss: also at 1.80 V) and δ; lock from reset and the supply step with the RTL | 7 (ss 12) |
| detector | pd and feeders from rx-like and leaf-like edges, 30 fixed-seed mismatch samples, the offset from a 1 ps sweep in one transient | 3 |
| carry | line, code_reg and spine at 800 MHz, the logic's part played by bench sources: fine 31 ↔ 32, a carry, a borrow, a coarse move up and down, each at 8 phases | 27 |
| ripple | line, spine and code_reg (idle part tied off) at the 600 MHz lock codes of benches/ripple_lock.txt, codes frozen; 30 mV p-p of 20 MHz at the block's supply through 1 Ω with 200 pF of MIM; a quiet window, then one ripple period; tt (row) and ss (stretch) | 10 |
| noise | at the 800 MHz lock codes of benches/noise_lock.txt, idle part tied off: a timing run, 34 charge kicks in one transient (the impulse sensitivity of eight node classes), .noise at the kicks' bias points (no KLU); an estimate | 8 |
| fine | the drawn fine line alone: DRC, LVS, extraction, its span | 3 |
| logic, flow | the cocotb logic bench around the model, the Icarus bench of dll_ctrl; the OpenROAD flow on sky130hd at the slow and fast corners | 15 in all |
| faults | each planted fault reruns its row at every corner, so faults aim at short benches | about 25 in all |

In bench carry the update strobe repeats every 4T + T/8, so each landing's phase against the
reference steps by T/8 by itself (design review P4); four periods, not two, because a landing holds
its code lines until node 4's write pulse ends, up to 3.06 T after the strobe at ss
(benches/carry.py). Longer sweeps (every fine bit boundary of the carry at 16 phases, the corner
crossings, a whole closed-loop run on transistors through two dither periods) are make targets whose
results are recorded, failures too.

The loop in two runs (design review E4, F1 to F3). The whole core on transistors costs about 27 CPU
seconds a reference cycle (3,493 s for 128 cycles at tt, development run; failure note "Closed loop:
lock in 64 cycles"), and lock with two dither periods after it takes 230 to 300 cycles (failure note
"Loop: the settling run is longer than planned"), so the loop is judged in two runs:

1. The settling run: the line (coarse line, tap tree, fine line, code_reg) and div8 behavioural
   (`tb/dll_settle.sv`: each reference edge delayed by D(c, f) of the code code_reg holds when it
   enters, fitted to the bench's own table), rx, the spine, both feeders, pd and the retimer on
   transistors, the RTL in ngspice's d_cosim. From the preset two fine steps short at 800 MHz, K =
   1, through lock and at least two dither periods: lock_cycles and the dither.
2. The transistor run: the whole core with the RTL, the logic's reset code at the preset, from reset
   until a code that a decision of this run chose has reached the far leaf and the detector has
   shown both signs (at least (L + 2)·8 + N reference cycles). It prints L, N, the decisions and the
   skew at the codes on both sides of the decision's flip; the static skew is the mean of those two,
   read on transistors.
3. Agreement: the model, started from the transistor run's reset state with the same table, δ and L,
   gives the skew at each update of that run; the largest gap up to the first zero crossing, as a
   share of the preset's offset, is row model_agreement (design review S5, P3).

Lock figures (design review D2, P1): lock_cycles counts from the preset's arrival until the skew has
crossed zero and stays within ±(L + 1) fine steps of the lock point for the rest of the run, the
band in ps from the run's own table of the codes visited, over at least two dither periods; the run
fails unless the skew first reads the preset's offset (±0.7 step) and the fine code then moves both
up and down. A run that does not lock prints its length plus one and no skew.

Worked example (`.ci/run` on edceaed, extracted fine line): settling run lock in 42 / 36 / 47
reference cycles at tt / ss / ff (row: 64); transistor run static skew 1.10 / −2.46 / −0.19 ps (row:
±40); model against transistors 7.24 / 11.18 / 3.34 % of the preset's offset (row: 20).
