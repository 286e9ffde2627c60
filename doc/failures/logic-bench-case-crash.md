# Logic bench: a case that crashed was printed as its listed miss (mended)

- Seen: logic bench (`model/run.py --case logic`, tree of commit ace59cb): case cal_every_phase
  ended in `NameError: name '_turned' is not defined` before any calibration ran. It stood on the
  known-miss list (F_cal to a whole fine step), so the runner printed the listed reason under
  "known misses" for a case that never reached its checks; it still counted as one failure.
- Cause: the dither-turn test was moved into the harness as `turned_up` (review mends of commit
  1f75d8e); the case's three calls kept the old local name. No check ran on calibration from every
  phase of the limit cycle after that commit.
- Fix: the calls use `harness.turned_up`; the runner lists a case as a known miss only when it ran
  to its checks and failed them, and prints a note when a listed case crashed or gave no result.
