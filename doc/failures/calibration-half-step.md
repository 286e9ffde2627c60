# Calibration: F_cal to a whole fine step only (mended in part)

- Seen: logic bench (model/run.py --case logic, tree of commit 298bd74), cases lock_reset_600
  (F_cal 17 against 17.8 fine steps per coarse step in the tt table at coarse 4 and 5) and
  cal_every_phase (750 MHz: F_cal 23 against 22.47 at every phase of the limit cycle); the
  Icarus bench misses at F = 22.25 and 22.75. The calibration aims at F_cal within +-0.5 fine
  step (design document, Calibration; design review S3).
- Cause: dll_cal found each of the two crossings as a whole fine code (f0 at coarse c, f1 at
  c +- 1); with a noiseless detector each is the code just past the real crossing, so
  F_cal = |f0 - f1| was the floor or the ceiling of the true ratio: |F_cal - F| < 1. Measuring at
  more coarse codes does not help while the fine span covers fewer than three coarse steps at
  some corner.
- Effect: a carry or borrow moves the leaf by 1 + (F - F_cal) fine steps, inside (0, 2) on a
  line with no DNL, so rows carry_step_min/max kept no margin for the fine line's DNL.
- Fix (commit 7371af9): half- and quarter-unit calibration banks on the fine line's last node
  (one 1.0 x 1.0 um plate; two in series), switched only by the calibration through two more
  code_reg cells; dll_cal carries its approximation two trials below the step, so each crossing
  is found to a quarter step, and F_cal is D / 4 rounded to nearest: |F_cal - F| < 3/4 (design
  review B1: an integer F_cal from crossings of finite resolution cannot hold +-0.5 for every F).
  Line bench (development runs on that tree): half 0.54 / 0.57 / 0.53 and quarter 0.25 / 0.24 /
  0.27 of fb0's weight at tt / ss / ff. The Icarus bench's calibration cases and lock_reset_600
  now pass +-0.5 (F_cal 18 against 17.8).
- Still open: cal_every_phase at 750 MHz reads 23 against 22.47 (within 3/4): on the typed-in tt
  table the fine steps at the two crossings differ (59 -> 60: 3.31 ps, 36 -> 37: 2.19 ps, against
  a half bank of 1.38 ps), so the quarter steps are not quarters of the local step there. It
  waits for the fine line's DNL below one step (design review D7).
