# Deskew DLL, SKY130: datasheet (first closed loop on transistors)

Every figure here comes from a schematic run: transistors with junction areas and estimated wire
loads (`spice/wires.spice`), simulated in ngspice 45 with the kit's combined models, one thread,
trap integration, largest step T/200. None comes from an extracted layout (the fine line is not
drawn yet) or from the model (not built yet). Runs are named as `signoff run` (the project's
sign-off, `.ci/run`) or `signoff sim CONFIG BENCH --corner C`, with the commit they ran on.

Sign-off time: `.ci/run` on a clean clone of commit 7b8029d took 85 minutes wall on 8 cores (the
benches side by side for 59 minutes, led by the loop bench; then the fault's line reruns at three
corners, 26 minutes); the plan asks for at most 75 (listed in `signoff/pending`). Each bench's CPU seconds are in its section.
That run ended SIGNOFF FAIL only because the pending list still held the two lock rows, which it
met; they are removed.

Corners (the specification's): tt 1.80 V 27 °C; ss 1.71 V 125 °C, resistors and MIM high;
ff 1.89 V -40 °C, resistors and MIM low.

## Delay line (bench `line`, 800 and 600 MHz continuous clock through 50 Ω, 60 ps edges)

Runs: `signoff run` (`.ci/run` on a clean clone of commit 7b8029d), all three corners; the same
figures as the first cut's runs (commits 3dd38d0 and 0a5a8e2), the line being unchanged.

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
  table: 67.2 ps against 61.9 ps) and its bank gates have stronger drivers than code_reg's (a bank
  weighs less behind code_reg's drivers); the loop bench's table carries both. Listed in
  `signoff/pending`.

## Closed loop (bench `loop`, 800 MHz, K = 1, preset two fine steps short of lock)

Run: `signoff run` (`.ci/run` on a clean clone of commit 7b8029d), all three corners. The logic
makes one code update per logic cycle (8 reference cycles); the preset is held under override
until the logic's decisions reflect it, then tracking starts.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| whole periods N, lock code (coarse, fine) from the table | — | 2, (16, 34.8) | 2, (6, 31.3) | 1, (4, 30.8) |
| fine table: largest miss at the check codes 24 and 40 (ps) | — | 0.53 | 0.35 | 0.19 |
| preset fine code; skew read under it / by the table (ps) | table ± 0.7 step | 33; −6.0 / −4.7 | 29; −10.1 / −12.1 | 29; −2.3 / −2.9 |
| fine codes visited after the preset | — | 34..38 | 30..35 | 30..33 |
| lock_cycles (rows lock_tt and lock) | ≤ 64 | 51 | 52 | 43 |
| band about the lock point, ±3 fine steps (ps) | — | ±7.7 | ±16.6 | ±6.6 |
| skew_ps, rx_out to far leaf over the locked cycles (row static_skew) | ±40 | 4.70 | 15.11 | 3.22 |
| settled dither, peak to peak (ps), over cycles | — | 5.9, 36 | 11.2, 35 | 7.4, 45 |
| code_reg: end of its update pulse to the next code change, less half a period (ps) | > 0 | 458 | 319 | 538 |
| CPU: table deck / transistor run / bench (s) | plan ≤ 35 min | 834 / 2,283 / 3,118 | 826 / 2,221 / 3,047 | 854 / 2,388 / 3,242 |

- Lock figures (architecture section 7): counted from the preset's arrival, the second update
  pulse (at power-up code_reg's fine cells take a code only once the first update has cleared
  its selects and the line toggles; 8 cycles after the first update at every corner), until the
  skew has crossed zero and stays within ±(L + 1) fine steps of the lock point (the mean of the
  run's second half) to the end of the 112-cycle run. The bench fails unless the skew first
  reads the preset's offset from its own table within 0.7 step and the fine code then moves both
  up and down; without lock it prints no skew. Known-answer tests: `tests/test_measure.py`.
- The table: tap delays and the tree from one sweep with code_reg's input stage on the line and
  its gate drivers on the banks; the fine delay at every code from the bits' own weights (see
  `benches/loop.py`). With kit buffers on the bank gates the table had read the preset 2.9 ps
  (1.1 step) too late at tt: `doc/failures/loop-table-gate-drivers.md`.
- Latency: after the crossing the fine code goes on by two codes at tt and ff and by three at
  ss (`doc/failures/loop-latency-ss.md`); the band uses L = 2 at every corner. At ss the run ends
  inside the first dither period (the code had turned down from 35 to 33), so its static skew is
  the mean of a part of one period, and the lock point lies between codes 32 and 35, where the
  fine line's 31→32 step is 15 ps.
- The lock transient at tt is `doc/lock_transient.png`: the skew reads −6.0 ps under the preset,
  the first tracked step reaches the leaf 24 cycles after the preset's arrival, then one fine
  step every 8 cycles; the skew crosses zero at cycle 51, the code goes on to 38 (+7.8 ps) and
  turns down.
- CPU: the transistor run takes 37 to 40 CPU minutes a corner for 112 cycles, the table deck 14
  minutes (nearly all ngspice's set-up, which grows faster than the device count: a one-off deck
  of kit inverters at tt, not kept in the tree, set up 100 MOSFETs in 0.8 s and 400 in 8.6 s),
  together 51 to 54
  minutes against the plan's 35. The split that the specification allows (the settling run on a
  line model fitted to its bench at the corner, and ten reference cycles on transistors started
  in lock) comes with the model.

## Logic (bench `logic`, Icarus 13)

- Reset: no output bit unknown during or after reset (row logic_reset: 0 outputs).
- The self-checking bench (`make test`, run in the sign-off run's test stage) runs 59 checks against a stand-in line (not the model,
  which is not built): tracking and dither, carries and borrows with make-before-break selects,
  override walks one tap per move, the update protocol (one update per logic cycle, upd high in
  the second half), registers, loss of lock.
- Synthesis, generic cells, no kit flow (`yosys -p "read_verilog -sv rtl/*.sv; synth -top
  dll_ctrl; stat"` on the RTL of commit 7b8029d): 1,010 cells, no latch; one flop on the falling
  edge of clk_log (half of upd). The kit's OpenROAD flow is not built (pending).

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
