# Gear: a supply ramp at ss held K = 4 too long (fixed)

- Seen: logic bench, case supply_ramp_ss (cocotb around the RTL, the sampled loop with the ss
  table typed in from the line bench of the sign-off run on commit 7b8029d and a 1.80 V entry
  scaled from it by the estimated supply sensitivity, 600 MHz): the ramp 1.80 -> 1.71 V in 1 us
  starts just after a dither step of the other sign, and the far-leaf skew reaches 66.5 ps
  against the +-60 ps of the supply-step rows (-15.5 .. 66.5 ps).
- Cause: after each step at K = 4, dll_track ignored L_WAIT = 4 decisions (the search's wait),
  so a step took 8 updates; the gear drops to K = 1 only when the next full window repeats the
  step's sign, 16 updates into the ramp, while the leaf drifts about 3.5 ps an update.
- Attempt 1 (no change, reverted): count the two windows that find the slew as a run of 8, so
  that the first K = 1 decision takes the 2-code step. Same 66.5 ps: the peak comes before the
  gear drops.
- Fix: dll_track ignores L_GEAR = 3 decisions after a step at K > 1, the largest loop latency
  measured on transistors (3 at ss, 2 at tt and ff; failure note on the loop latency at ss), so
  that each window still sees only decisions taken after the step has reached the detector.
  Logic bench (model/run.py --case logic on the tree of commit 298bd74): -19.1 .. 39.3 ps (with
  2: 42.2 ps); the model bench at ss with its own measured tables at 1.71 and 1.80 V
  (development run, `signoff sim signoff/deskew.toml model --corner ss`, on the same tree, loop
  latency 2): -14.0 .. 40.1 ps, no lock drop.
- Since then the model's supply step runs with the loop latency of 3 that the transistor loop
  shows at ss and starts the step at 16 phases of the dither, one update apart: on the table
  of the sign-off run on commit 298bd74 (model bench, ss) -28.8 .. 50.2 ps, no lock drop (at
  latency 2: -20.3 .. 58.3 ps; one phase only, as before: 50.2 ps at latency 3). The logic
  bench's case starts the ramp at a fixed phase (just after the dither steps up), latency 3:
  -19.9 .. 41.6 ps.

# Lock band at a latency of three updates (fixed)

- Seen: the Icarus bench's stand-in line at L = 3: the loop dithers over +-3.5 fine steps and
  the lock flag of dll_lock, band +-(L + 1) = +-3 with L = 2, never rises. The transistor loop
  has L = 3 at ss, so the flag would stay low there.
- Fix: dll_ctrl's L_LOCK = 3 (band +-4), the largest measured latency; the band is no guard
  against a false lock in a slew, which needs decisions of both signs in the window (D6).
