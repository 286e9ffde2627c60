# Calibration: F_cal to a whole fine step only (open)

- Seen: logic bench (model/run.py --case logic, tree of commit 298bd74), cases lock_reset_600 (F_cal 17 against 17.8 fine steps per coarse step in
  the tt table at coarse 4 and 5) and cal_every_phase (750 MHz: F_cal 23 against 22.47 at
  every phase of the limit cycle); the Icarus bench misses at F = 22.25 and 22.75. The plan asks
  for F_cal within +-0.5 fine step (architecture, section 4; design review S3).
- Cause: dll_cal finds each of the two crossings as a whole fine code (f0 at coarse c, f1 at
  c +- 1); with a noiseless detector each is the code just past the real crossing, so
  F_cal = |f0 - f1| is the floor or the ceiling of the true ratio: |F_cal - F| < 1. Measuring at
  more coarse codes does not help while the fine span covers fewer than three coarse steps at
  some corner (2.26 at ff in the line bench of the sign-off run on commit 7b8029d).
- Effect: a carry or borrow moves the leaf by 1 + (F - F_cal) fine steps, inside (0, 2) on a
  line with no DNL, so rows carry_step_min/max keep no margin for the fine line's DNL.
- Fix to make: a half-unit calibration bank on the fine line's last node, switched only by the
  calibration (each crossing then found to half a step, F_cal rounded to nearest), with its
  code_reg bit; the logic bench's two cases stay listed as misses until then.
