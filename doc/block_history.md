# Deskew DLL, SKY130: block history

The measurements that set each block's sizes, with the run that made each figure, as they stood
in the blocks' headers. The blocks keep their reasons beside their devices; the design document
explains each block; the failure notes tell each failure and its fix; the datasheet holds the
figures of the last sign-off runs. Figures here are schematic unless they say extracted.

## coarse_line

- Sizing: quick ngspice sweeps of a few cells with their tap loads, then the whole line through
  rx and tap_tree (one transient stepping the select through all 64 codes, 800 and 600 MHz,
  three corners), when code_reg still put about 2 fF on every tap. Sizing table tt_invbalance
  gives wp/wn 2.38 for tplh = tphl at wn = 1 µm; 2.0 was taken (the pair cancels the imbalance).
- Measured then, at 800 MHz (rising edges, through the tree): step 69.0 ps tt, 90.6 ps ss,
  54.0 ps ff; spread of the 63 steps 0.3–0.7 ps. L = 0.16 µm gave 84 ps and L = 0.18 µm 99–112 ps
  a cell at tt in the sweeps, above the 60–80 ps step target: L stays 0.15 µm.
- Since code_reg left the taps: coarse step mean 61.9 / 82.2 / 48.0 ps, largest 62.0 / 82.4 /
  48.1 ps at tt / ss / ff (line bench, `.ci/run` on commit 8b6d4d3).
- Power: failure note "coarse_line: 3.05 mW at 800 MHz against the 2.2 mW power budget".

## tap_tree

- First cut from ngspice runs of the whole path and sizing table tt_invdelay (0.42/0.924 µm
  inverter into 2 fF: 30 ps; 0.65/1.43 µm into 5 fF: 37 ps).
- NAND2 pull-up: with wp 0.6 µm the tree took 661 ps for a rising tap and 495 ps for a falling
  one at tt; with wp 1.0 µm, 548 / 524 ps (8 fF on out), and 566 / 534 ps driving the fine line's
  input through the last NAND2 at 1.26/2.52 µm.
- Idle leaves tied off in a bench: failure note "Tie-off: an idle tap-tree leaf cut down to its
  tap's devices made the line faster".

## fine_line

Sizing deck: the fine line's sizing deck (benches/fine_sizing.py, `make fine-sizing`): dll_path at
tap 0, the tree's real root edge in, the spine and its leaves out, code_reg's fine-node cells on
ck1..ck4 and its bank-gate drivers on the banks; 800 MHz, one period a code, the line bench's fine
codes, each half of bit 5 alone. Node stage = restorer + driver, 50 % to 50 % (node 1: from ib,
R0 + D1); rule (design review R4): at most T/8 = 156 ps at ss, 800 MHz, full code. The attempts:
failure note "fine_line: sizing for even bit-boundary steps (three attempts)".

- Driver width: at wp/wn 2.2, D 4.1 µm read 2.38 coarse steps at ff and 158.2 ps at ss, 4.3 µm
  2.20 and 154.2 ps; 4.25 µm at wp/wn 2.3 keeps both edges' stages within T/8 and the span above
  2.2. Restorers skewed toward their pfet (2.5/8 and 2/8 µm) gained 2 % of span per stage delay
  but put the far leaf's falling edge 95 to 220 ps late at ss (a low phase near 0.40 T): not used.
- Without the input stage, D1 took the tap tree's slow root edge and a unit on n1 weighed 8 % more
  than on n3; without R4's dummy, n4's units weighed 10 % less (sizing deck, tt).
- Unit: cap_mim_m3_1 1.5 × 1.5 µm: 2.0 fF/µm² × (1.5 + 0.15)² = 5.45 fF tt; 4.30 fF at cap low
  (−21 %), 6.79 fF at cap high (+25 %) (the kit's parameters_cap_{low,high}: ca and dw).
- Wiring: the schematic stage estimated 0.5 fF a unit on each plate x and 3 fF a node. Extracted
  (Magic, typical): per unit 0.43 fF from the node's met4 comb to the unit's met3 island (in
  parallel with the plate: it switches with it) and about 0.6 fF from x to the rest; 7.6 fF from
  each node to the rest.
- Plate refresh: an off bank's plate x floats and keeps the charge it had when its switch opened.
  Opened while its node is low, x swings about −0.1 .. +1.65 V with the node and stays there;
  opened while the node is high (at power-up, or under a reset that meets a still clock), x starts
  1.7 V lower, is pumped up on each fall until the switch's channel conducts, and sits near
  −0.45 .. +1.2 V for microseconds, where the bank's off load reads 0.8 ps more at tt (0.4 ps at
  ff) for two 16-unit banks (development deck, fine line alone, 40 periods). The refresh pulse,
  105 to 200 ps inside the node's low half, can reach the node's rise at ss (pending
  plate_refresh_pulse_ss). Failure note "Fine line: an off bank's bottom plate keeps the charge it
  had when its switch opened".

Sizing deck, `signoff sim build/fine_sizing.toml fine_sizing --corner C` on the tree of commit
fd050c8 (schematic, 800 MHz, largest step T/200; LSB = span / 63; banks in fb0's weight at fine 0
/ 15; the steps 15 → 16, 31 → 32, 47 → 48 measured on both sides, the others from the line bench's
fine fit; node stage: the largest at fine 63, rising edge / falling edge; offset: the far leaf's
falling edge less its rising edge, code held; coarse step: the largest free tap step; D_min: rx_out
to the far leaf at (0, 0)):

| corner | LSB (ps) | span (ps) | coarse step (ps) | span / coarse | DNL 15→16 / 31→32 / 47→48 | others' \|DNL\| | half 0 / 15 | quarter 0 / 15 |
|---|---|---|---|---|---|---|---|---|
| tt | 3.00 | 189 | 62.0 | 3.05 | −0.05 / +0.08 / +0.10 | 0.14 | 0.47 / 0.48 | 0.25 / 0.25 |
| ss | 4.57 | 288 | 82.3 | 3.50 | −0.02 / +0.00 / +0.13 | 0.27 | 0.48 / 0.55 | 0.24 / 0.28 |
| ff | 1.72 | 109 | 48.2 | 2.25 | −0.16 / −0.04 / +0.03 | 0.09 | 0.44 / 0.45 | 0.17 / 0.19 |

| corner | D_min (ns) | node stage (ps) | offset (ps) | unit weight n1 n2 n3 n4 (LSB) | CPU s |
|---|---|---|---|---|---|
| tt | 1.374 | 110 / 114 | +3..+20 | 0.992 0.992 0.992 0.995 | 353 |
| ss | 1.911 | 154 / 154 | −11..+14 | 0.993 0.992 0.991 0.992 | 352 |
| ff | 1.033 | 71 / 81 | +9..+37 | 0.993 0.989 0.994 1.004 | 406 |

- At T/800 (same deck and commit; `fine_sizing.py run --step-div 800`, 1111 / 1120 CPU s), ss /
  ff: steps −0.04 / −0.02 / +0.14 and −0.05 / +0.00 / +0.04 LSB, span 3.51 / 2.28 coarse steps,
  half 0.48 / 0.55 and 0.44 / 0.44, quarter 0.24 / 0.29 and 0.24 / 0.24, unit weights 0.993 0.991
  0.990 0.992 and 0.997 0.995 0.995 0.998, node stage at ss 154 / 154 ps: at ff, T/200 scatters
  about 0.1 LSB on a step and 0.06 on a bank's ratio (0.1 ps).
- Line bench, `signoff sim signoff/deskew.toml line --corner C` on commit fd050c8 (code_reg's
  loads as in dll_core), tt / ss / ff: fine_boundary_dnl 0.15 / 0.15 / 0.08 LSB (fine_dnl_b4
  +0.15 / +0.15 / −0.07, b5 +0.03 / +0.02 / +0.08), fine_other_dnl 0.17 / 0.30 / 0.12; fine_span
  3.05 / 3.49 / 2.26 coarse steps; carry_step_min..max 0.38..0.83 / 0.92..1.29 / 0.67..1.01 fine
  steps; D_min 1.375 / 1.911 / 1.033 ns; banks at fine 0 0.47 / 0.25, 0.48 / 0.23, 0.43 / 0.24, at
  15 0.49 / 0.24, 0.54 / 0.27, 0.44 / 0.26; CPU 406 / 415 / 413 s (line and model). On commit
  b6f6a3c the same bench read the ff banks at 15 as 0.38 / 0.14: it weighs them against the first
  edge after a coarse move, which read 0.12 ps long in that run (pending line_bench_bank15_edge).
- With the plate refresh devices (the same bench, development run with --corner tt,ss,ff on the
  tree of commit 1a0eec1 with the refresh added), tt / ss / ff: fine_boundary_dnl 0.15 / 0.14 /
  0.11 LSB (b4 +0.15 / +0.14 / −0.11, b5 +0.02 / +0.01 / +0.06), fine_other_dnl 0.18 / 0.25 /
  0.12; fine_span 3.04 / 3.48 / 2.25 coarse steps; carry_step_min..max 0.44..0.89 / 0.98..1.34 /
  0.78..1.18 fine steps; D_min 1.376 / 1.912 / 1.033 ns; CPU 175 / 182 / 202 s.
- Against the old netlist (commit 660acb8's) in the same deck at tt (code_reg of commit 6b8cd0c in
  both): 31 → 32 +1.74 LSB, 15 → 16 +1.08, 47 → 48 +1.16, D_min 1.334 ns against 1.379 on commit
  b6f6a3c. D_min is 45 ps longer: the fine line at fine 0 takes 322 ps against 255 (the input
  stage, R4 loaded like a restorer), the tree 634 ps against 660 (I0's 7 fF in place of D1's
  18 fF), the spine 423 against 418 (R4's edge into its root). Failure note "D_min at tt".
- Drawn and extracted: the datasheet's section on the drawn fine line (bench `fine`).

## code_reg

Cell bench (benches/cellbench.py, `make cellbench`; schematic, 800 MHz, the whole core with bench
sources on code_reg's inputs): fine 31 → 32 with both calibration banks on (all nine bank cells
change) and back, coarse 21 → 22 and back (across a pair boundary), sixteen updates at four
phases each. Development runs on the tree that adds the plate refresh and drops the request with
the token (the tree of commit 8b6d4d3), sixteen updates each; 1023 / 1024 / 1067 CPU s; the ss
run with the request, done, the token line and two pairs' latches probed as well.

| corner | shortest far-leaf phase | edges a change took | edge outside old..new (ps) | new sel after window opens (ps) | old sel before window closes (ps) | make → break (ps) | token lead (ps) | token clear (ps) | banks after node fell / done before it rose (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.465 T | 1 | 0.18 | 315 | 93 | 100 | 99 | 328 | 274 / 211 |
| ss | 0.443 T | 1 | 0.39 | 436 | −142 | 147 | 181 | 205 | 376 / 51 |
| ff | 0.448 T | 1 | 0.47 | 242 | 256 | 72 | 120 | 393 | 206 / 332 |

- No far-leaf phase under 0.40 T at any corner; one token a write at every corner: each pair's
  latch lets go of the request at least 99 ps before that pair's next edge at ss.
- At ss the old select's fall comes 142 ps after the lower tap falls: for a move up the old tap is
  then low (no effect until it rises again, a period later); for a move down the old (upper) tap
  is still high for one coarse step after the lower one falls, and a clear inside that step ends
  the high phase there, between T/2 − Δc and T/2, not shorter than the move's own T/2 − Δc: the
  shortest phase stays 0.443 T. Open (pending code_reg_ss_window).
- Before (tree of commit eca7e1e): at ss the token was still high 956 ps after node 1's next clock
  rise and the fine cells were written twice (failure note "code_reg: at ss a pair took the
  request again on its next edge, and the fine cells were written twice"); with the refresh chain
  on wc and the 0.84 µm q pull-up, node 3's bank ended its on swing 3 ps before node 3 rose at ss.
- The token line against a gate tree: failure note "code_reg: the write token reached node 1
  after the edge it belonged to".

## spine

- Measured (800 MHz, 100 fF leaves, clkbuf_4-driven input; with the earlier kit-cell dummies,
  3.9 fF, not measured again with the 10 fF feeder stages): in → leaf 420 / 446 ps (rise / fall)
  tt, 606 / 630 ss, 317 / 354 ff; leaf edge 85 / 62 ps (20–80 %) tt.

## feed

- The kit cells used before (clkbuf_8 into the wire, clkbuf_2 at the detector): the feeders'
  difference spread 15.0 / 24.4 / 9.6 ps (σ, tt / ss / ff); the sized feeder 1.37 / 1.94 ps at
  tt / ss (bench detector, 30 samples). Failure note "feed: kit-cell feeders set the detector's
  offset under mismatch; the first sized feeder fell too slowly".
- Measured (benches/retimer_timing.py, `make retimer-timing`, 800 MHz, schematic, commit 6ef418e:
  rx from 50 Ω into this feeder and pd; rx_out 50 % to ref_pd 50 %; the same at 600 MHz within
  1.3 ps): delay rising 156 ps tt, 211 ss, 115 ff, falling 278 ps tt, 383 ss, 201 ff; edge at pd
  (20–80 %) rising 26 ps tt, 34 ss, 20 ff, falling 42 ps tt, 57 ss, 31 ff; both feeders' supply
  power 0.70 mW at tt (0.71 ss, 0.68 ff).

## pd

- Measured with both feeders from leaf-like edges (clkbuf_16, 125 µm stub, 100 fF), referred to
  the feeders' inputs: decision threshold (fb − ref) between +0.10 and +0.15 ps after a 1 and
  between −0.45 and −0.40 ps after a 0 at tt (ss +0.15..+0.25 / −0.40..−0.15, ff 0..+0.05 /
  −0.50..−0.45): mean offset within 0.25 ps, history term 0.3–0.6 ps (charge the last decision
  leaves in the stack nodes shifts the input loads). Clock-to-out at 30 ps: 142 ps (out falls) /
  295 ps (rises) tt, 197 / 416 ss, 108 / 217 ff. These runs name no commit in the block's record;
  the detector's offset and hysteresis of the sign-off runs are in the datasheet (bench
  detector; benches/delta.py in the loop and model benches).
