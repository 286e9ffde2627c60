# Gear: with K = 4 after lock the dither stays as wide as at K = 1 (open; a fix found in the model)

- Seen: the model (RTL in Icarus, L = 2) on the line tables of the `.ci/run` on commit edceaed,
  case lock_time run 240 updates past the lock flag with K = 4 after it (`python3 model/run.py
  --table T --case lock_time --latency 2`; benches model and loop print it as gear_dither_*):
  the far leaf dithers over 5 fine steps at tt, ss and ff, at 600 and at 800 MHz (17.6 / 27.6 /
  10.2 ps at 600 MHz, 16.7 / 27.1 / 10.3 ps at 800 MHz), with a period of 20 updates (10 at
  K = 1), steady 20 updates after the flag, and no lock drop. The gear is meant to narrow the
  dither in quiet lock (design review S4); the project's own row asks at most 2 fine steps.
- Cause (read from the model's trace): a K = 4 step is followed, after L_GEAR ignored decisions,
  by a window that repeats its sign whenever the crossing is two steps away, so dll_track takes
  it for a slew and drops to K = 1; the K = 1 slew then overshoots by L codes before the first
  decision of the other sign restores K, which leaves the leaf two steps past the crossing on
  the other side, and the cycle repeats.
- Trace (model, tt, 600 MHz, the lock code between fine 29, -0.5 ps, and 30, +2.8 ps): a K = 4
  step 31 -> 30 is followed by a window at 30 that repeats its sign, so the gear slews; the K = 1
  slew runs on to 27 for the loop latency; the exit (one code back, 28) arms the gear check with
  its own sign, and the window at 28 and then at 29, both early, step up twice, which the check
  takes for a slew again, up to 32; and so on: 27 to 32, 5 steps.
- Attempts (model only, on the tables of the `.ci/run` on commit f0f3e65, `python3 model/run.py
  --case lock_time --latency 2` and `--case supply_step` on a copy of the tree; not in the RTL):
  1. the slew's last step two codes back (the latency it ran on): dither unchanged, 5 steps;
     supply step at ss -29.8 / +55.6 ps. 2. the exit's step arms no gear check: unchanged, 5
     steps; supply step -30.4 / +61.5 ps (past the row). 3. both: the dither falls to one fine
     step, two codes, at every corner and at 600 and 800 MHz (3.27 / 6.61 / 1.97 ps at 600 MHz,
     3.27 / 5.00 / 2.02 ps at 800 MHz, tt / ss / ff), lock from reset unchanged (11.34 / 8.93 /
     8.25 us), no lock drop, supply step at ss -32.9 / +55.6 ps (row: +-60; 47.1 today). With
     it, the Icarus bench's check of the slew exit ("a sign change restores K") fails, as it
     tests today's exit, and the cocotb bench keeps its one listed miss.
- Fix: not yet in the RTL (pending gear_dither): attempt 3 is the candidate; it needs the Icarus
  check rewritten for the new exit, and a sign-off run (the supply step's margin falls from 12.9 to
  4.4 ps, and the fine-unit fault, a listed miss at 58.8 ps, may then be caught, which moves its
  pending row). The whole loop on transistors at ss with K = 4 after the flag (`make loop-long-ss`,
  918 reference cycles) was started and stopped at 586 ns of 1,152 (after 2 CPU-hours) to keep the
  machine's memory for the sign-off run; it has no figure.
