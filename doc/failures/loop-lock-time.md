# Closed loop: lock in 64 cycles (three recorded attempts)

Row lock_tt (and lock at every corner): 800 MHz, preset two fine steps short of lock, K = 1, at most
64 reference cycles. Runs: loop bench, schematic, 150 cycles after the settling time.

- Attempt 1 (`signoff sim signoff/deskew.toml loop --corner tt`, commit cd28dea): the lock code
  came from a table of the line measured without code_reg's loads on the taps (about 5 ps a coarse
  cell). The preset landed about 30 fine steps short; the loop walked toward lock at one step per
  update and was still walking when the run ended (printed 99 cycles under a lock test that took
  a slow walk for lock; the test now needs a dither across the settled point).
- Attempt 2 (sign-off run on a clean clone of commit 3dd38d0; tt and ff): the table carries
  code_reg's loads. tt: preset fine 32, lock estimate 34.3; the skew read +33 ps for the first 16
  cycles after the preset and -8.3 ps after the second update, the first decision stepped the
  wrong way (32 -> 31), and the loop then climbed one step per update to 37, where the skew
  crossed zero (-0.6 ps at 36, +2.2 ps at 37) as the run ended: printed 129 (not locked within
  the run), skew 0.6 ps over the last quarter. ff: preset 28, lock reached at 83 cycles, skew
  1.8 ps.
  ss (`signoff sim signoff/deskew.toml loop --corner ss`, commit 0a5a8e2): preset 29, lock estimate
  31.1, codes 28..33, not locked within the run (129), skew 5.8 ps over the last quarter, with a
  149 ps swing for one cycle as the fine code crossed 31/32.
- Causes:
  1. At power-up code_reg's selects come up multi-hot, which holds the tree output high; the fine
     bank cells are clocked by the fine nodes' edges, so they load the preset only at the update
     after the coarse selects. The logic's first decision samples that half-applied preset.
  2. The table's lock estimate is about 2.5 fine steps off at tt (the fine line's bit-5 and bit-4
     steps are not linear between the table's points, and the detector and feeders add an offset).
  3. The update cadence is one code update every two logic cycles (16 reference cycles at
     800 MHz), and the first decision that reflects a preset comes 24 cycles after it: two steps
     take 24 + 32 cycles plus the line's delay, about 59 of the 64 allowed, with no margin for
     any error in the preset.
  4. At ss, a change of every fine bit at once (31 <-> 32) can reach one reference edge partly
     applied: each node's banks are written on that node's own edge, and the update pulse is
     captured per node.
- Fixes made for attempt 3: one code update per logic cycle (upd high in the second half of each
  clk_log cycle; a step takes 8 reference cycles); the logic holds the preset under override until
  its decisions reflect the whole preset (first tracking slot at the seventh clk_log edge after
  reset release); the lock code from a fine table built from the bits' own weights, with
  code_reg's gate drivers and input stage on the line (failure note on the table's gate drivers);
  the lock figures (design document, Benches and the loop in two runs: count from the preset's
  arrival, a zero crossing, then the band for the rest of the run; the preset read against the
  table; the fine code moving both ways).
- Attempt 3, development runs (`signoff sim signoff/deskew.toml loop --corner tt|ss|ff`, 128
  cycles, on the change before its commit, with the table's bank gates still on kit buffers):
  - tt: table lock 34.3, preset 32 at -5.6 ps by the table; the leaf read -8.5 ps and the bench
    stopped on its preset check. The run itself, read again with the count from the second
    update: the code climbed 33, 34, 35, 36 (skew +2.3 ps, the crossing), 37, 38 and turned
    down: two updates of latency; lock at 59 cycles with a preset 3.2 steps short.
  - ss: preset 29, read -10.1 ps (table -12.1); crossing at code 32 (+9.3 ps), three updates of
    latency (failure note on the latency at ss); lock at 60 cycles from the first update, 52
    from the second; skew 14.4 ps over a run that ended before a whole dither period.
  - ff: the bench passed its 90-minute limit (table 17.7 min, then the transistor run) and was
    stopped.
  - Cost: the transistor run took 3,493 s (tt) and 3,441 s (ss) of CPU for 128 cycles, about
    1.4 times the first cut's cost a time point; the table deck 860 to 1,040 s, nearly all of it
    ngspice's set-up.
- Attempt 3, sign-off run (`.ci/run` on a clean clone of commit 7b8029d, 112 cycles, the table's
  bank gates on code_reg's drivers): lock at 51 (tt), 52 (ss) and 43 (ff) reference cycles from
  the preset's arrival, skew 4.70 / 15.11 / 3.22 ps; the preset read -6.0 / -10.1 / -2.3 ps
  against -4.7 / -12.1 / -2.9 ps by the table. Met at every corner; the note stays for the record.
- Still open from this loop: three updates of latency at ss (its own note), the 31/32 capture of
  code_reg (design review D1), the power-up code (D9), and the bench's CPU time (52 to 54 minutes
  a corner against its budget of 35).

