# Deskew DLL, SKY130: datasheet (first closed loop on transistors)

Every figure here comes from a schematic run: transistors with junction areas and estimated wire
loads (`spice/wires.spice`), simulated in ngspice 45 with the kit's combined models, one thread,
trap integration, largest step T/200. None comes from an extracted layout (the fine line is not
drawn yet) or from the model (not built yet). Runs are named as `signoff run` (the project's
sign-off, `.ci/run`) or `signoff sim CONFIG BENCH --corner C`, with the commit they ran on.

Corners (the specification's): tt 1.80 V 27 °C; ss 1.71 V 125 °C, resistors and MIM high;
ff 1.89 V -40 °C, resistors and MIM low.

## Delay line (bench `line`, 800 and 600 MHz continuous clock through 50 Ω, 60 ps edges)

Runs: tt and ff from `signoff run` (`.ci/run` on a clean clone of commit 3dd38d0); ss from
`signoff sim signoff/deskew.toml line --corner ss` on commit 0a5a8e2 (the sign-off run's ss attempt
stopped on a start-up check that commit mended; the measurement is otherwise the same).

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| line range at 800 / 600 MHz (ns) | ≥ 2.1 | 4.086 / 4.076 | 5.466 / 5.460 | 3.124 / 3.134 |
| fine span over the largest coarse step, 800 / 600 MHz | ≥ 1.25 | 3.00 / 2.99 | 3.40 / 3.28 | 2.26 / 2.25 |
| D_min, rx_out to far leaf at code (0, 0), 800 MHz (ns) | plan ≤ 1.3 at tt | 1.315 | 1.827 | 0.985 |
| coarse step mean, min–max (ps) | plan 60–80 tt, ≤ 150 ss, ≥ 38 ff | 61.9, 61.3–62.1 | 82.2, 81.7–82.6 | 47.9, 47.3–48.3 |
| spread of the 63 coarse steps (ps / fine steps) | plan ≤ 1 fine step | 0.75 / 0.25 | 0.92 / 0.21 | 0.97 / 0.56 |
| fine LSB, span at 800 MHz (ps) | plan 2.5–4 at tt | 2.96, 186.4 | 4.46, 280.9 | 1.73, 109.1 |
| fine DNL, largest bit step against the LSB (LSB) | — | 3.45 | 1.69 | 1.84 |
| whole periods N the line reaches with 0.3 ns margin, 800 / 600 MHz | plan tt 2 / 1 | 2 / 1 | 2 / 2 | 2 / 1 |

- Range is D(63, 63) − D(0, 0) from rx_out to the far leaf; the fine span is measured at coarse
  code 20 and divided by the largest of the 63 coarse steps (row fine_span).
- The coarse-step spread (design review R2) is a fraction of one fine step at every corner: the
  symmetric NAND2 tree holds the path delay to within 1 ps across codes.
- The fine line is monotonic, but its 32-unit bank weighs about 4.5 LSB more than 32 units in the
  line (step 31→32 of 13.2 ps against a 2.96 ps LSB at tt): see the failure note on the fine line's
  MSB weight.
- The line bench drives the selects and bank gates through kit buffers in code_reg's place, so its
  taps lack code_reg's clock loads (about 5 ps a coarse cell at tt, measured by the loop bench's
  table: 67.2 ps against 61.9 ps); the loop bench carries them. Listed in `signoff/pending`.

## Closed loop (bench `loop`, 800 MHz, K = 1, preset two fine steps short of lock)

Runs: tt and ff from `signoff run` (`.ci/run` on a clean clone of commit 3dd38d0); ss from
`signoff sim signoff/deskew.toml loop --corner ss` on commit 0a5a8e2.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| whole periods N, lock code (coarse, fine) from the table | — | 2, (16, 34) | 2, (6, 31) | 1, (4, 30) |
| preset fine code; fine codes visited after it | — | 32; 31..37 | 29; 28..33 | 28; 28..32 |
| lock_cycles (row lock_tt / lock) | ≤ 64 | 129: not locked within the run | 129: not locked within the run | 83 |
| skew_ps, rx_out to far leaf (row static_skew) | ±40 | 0.6 (last quarter of the run) | 5.8 (last quarter of the run) | 1.8 |
| settled dither, peak to peak (ps) | — | 5.8 | 149: an excursion as the fine code crosses 31/32 | 5.8 |
| CPU of the transistor run (ngspice and Icarus, one thread) | plan ≤ 20 min | 2,768 s | 2,848 s | 2,972 s |

At ss the fine code crossed 31/32 near the end of the run and the skew swung by 149 ps for a
cycle: the four fine nodes' banks are written on their own nodes' edges, so a change of every
bit at once can reach one reference edge partly applied (the same timing as the carry case of
the second review, listed under carry_glitches).

The lock transient at tt is `doc/lock_transient.png`: for 16 cycles after the preset the skew
reads +33 ps (code_reg's fine cells load the preset one update after its coarse selects, at
power-up), the first decision steps the wrong way, and the loop then climbs one fine step per
update (16 cycles) to the lock point, which it reaches as the run ends. The failure note on the
loop's lock time gives the two attempts, the causes and the fixes planned. The transistor run
takes 46 to 50 CPU minutes a corner against the plan's 20: the split that the specification
allows (the settling run on a line model fitted to its bench at the corner, and ten reference
cycles on transistors started in lock, showing the right count and a correction of the right
sign) is planned with the model.

- The lock code comes from the loop bench's own table of the line at the corner (taps, tree and
  fine codes 0 to 63 at twelve points, with code_reg on the taps). The count starts when the
  preset's codes reach code_reg; the logic's first decision that reflects them comes two updates
  (24 reference cycles) later, and each later step takes one update (16 reference cycles: one code
  update every two logic cycles, the code_reg protocol).
- lock_cycles is the cycle at which the skew has reached its settled point and stays within ±3
  fine steps of it, dithering across it, for the rest of the run.

## Logic (bench `logic`, Icarus 13)

- Reset: no output bit unknown during or after reset (row logic_reset: 0 outputs).
- The self-checking bench (`make test`, run in the sign-off run's test stage) runs 59 checks against a stand-in line (not the model,
  which is not built): tracking and dither, carries and borrows with make-before-break selects,
  override walks one tap per move, the update protocol, registers, loss of lock.
- Synthesis, generic cells, no kit flow (`yosys -p "read_verilog -sv rtl/*.sv; synth -top
  dll_ctrl; stat"` on the RTL of commit 8792586, unchanged since): 1,008 cells, no latch. The
  kit's OpenROAD flow is not built (pending).

## Blocks (first cut)

| block | what | MOSFETs |
|---|---|---|
| rx | inverter input stage, taper, kit clkbuf_16 (the leaf buffer, R1), 95 fF MIM replica load | 44 |
| coarse_line | 64 inverter-pair cells, dummy end load | 260 |
| tap_tree | one-hot NAND2 gating, 6-level symmetric NAND2 merge tree (R2, R5) | 886 |
| fine_line | four MIM nodes with restorers, 63 units of 1.5 × 1.5 µm on nfet_01v8_lvt switches | 31 |
| code_reg | per-bit latch written inside its taps' window, update pulse from tap0 (R3) | 1,416 |
| spine | kit clkbuf_8 root and branches, clkbuf_16 leaves, met4 trunk, branches and stubs | 280 |
| feed | clkbuf_8, 875 µm return-wire replica, clkbuf_2 (one subcircuit on both sides) | 26 |
| pd | six-NAND balanced D flip-flop with dummies | 36 |
| div8 | three TSPC divide-by-2 stages | 37 |
| retimer | two kit dfxtp_1, the first clocked through a kit delay cell | 60 |

Transistor counts include the kit cells' transistors and come from the netlists.
