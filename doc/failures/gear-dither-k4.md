# Gear: with K = 4 after lock the dither stays as wide as at K = 1 (open)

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
- Fix: none yet (pending gear_dither). The slew exit is the place to change: a step back by the
  loop latency when the slew ends, or a slew only after two repeated windows, each to be weighed
  against the supply step at ss, which the gear's quick drop to K = 1 holds inside its rows
  (failure note "Supply step at ss: the skew depended on where the lock point sits within a fine
  step"). The whole loop on transistors at ss with K = 4 after the flag (`make loop-long-ss`, 918
  reference cycles) was started and stopped at 586 ns of 1,152 (after 2 CPU-hours) to keep the
  machine's memory for the sign-off run; it has no figure.
