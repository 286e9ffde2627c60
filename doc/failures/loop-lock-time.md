# Closed loop: lock in 64 cycles not met at tt and ff (open; two recorded attempts)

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
- Fixes to make (next attempt): send the preset twice before tracking starts (and make the
  start-up sequencer do the same); find the lock code by a second table pass at fine codes around
  the estimate; move code_reg's update to one logic cycle (its update pulse needs only 4
  reference periods) so that a step takes 8 cycles.
