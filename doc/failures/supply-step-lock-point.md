# Supply step at ss: the skew depended on where the lock point sits within a fine step (fixed)

- Seen: the sign-off run on commit aed42b9 (on another machine than the runs before it) read
  row supply_step_skew_max at 60.94 ps against 60 at ss; the .ci/run on commit 8be4daa, same
  design, read 48.41 ps, and the model bench at ss run again here on aed42b9 (development run,
  `signoff sim signoff/deskew.toml model --corner ss`) read 48.69 ps. The model, its 16 phases
  and its seed are fixed; what moves between machines is the table the bench measures on
  transistors, by a fraction of a picosecond.
- Cause: the worst step comes when the ramp starts just after the gear at K = 4 has taken a
  dither step the wrong way. The skew then grows by about 3.7 ps an update (the ramp's
  270 ps/us at 600 MHz, 13.3 ns an update) while the gear waits L_GEAR decisions after that
  step, decides a window of 4 against it (one step back), waits L_GEAR more and needs a second
  window of the same sign before K drops to 1: 17 updates with L_GEAR = 3. Whether a phase of
  the dither starts that way, and how far the leaf already sits from zero, depends on where the
  lock point falls between two fine codes, and the 16 phases all run at the one lock point of
  the bench's table. With the table's offset raised by 0/8 .. 7/8 of a fine step (the same ss
  table, model/run.py --case supply_step, 16 phases each) the highest skew read 48.7, 62.8,
  48.6, 55.6, 50.2, 50.8, 48.2 and 48.4 ps.
- Fix, in two parts:
  1. The model's supply step now runs the lock point at eight places within a fine step
     (STEP_OFFSETS = 8 runs from reset in one simulation, 16 phases each, tb/cocotb/
     model_cases.py), so the rows read the worst place, not the one a machine's table lands on:
     62.78 ps on that table before the change below (about 25 s of CPU in place of 6).
  2. dll_track ignores L_GEAR = L = 2 decisions after a step at K > 1 (was 3, one more than the
     loop latency that the loop bench measures at every corner and at 600 and 800 MHz). The
     first decision of a window is then the first that reflects the step; a latency one longer
     costs one stale decision that the other three outvote in a dither, and at two longer a
     dither window ties (no step, no false slew). On the same table, eight places: -32.9 ..
     47.1 ps, no lock drop. The logic bench is unchanged in its outcome (235 Icarus checks
     passed; cocotb: the one listed miss, supply_ramp_ss -16.8 .. 40.7 ps).
- Not run: the loop at a latency of 3 with L_GEAR = 2 on the model's supply step (at latency 3
  the lock flag, band +-3, does not rise from reset on that table: the model bench cannot
  start its step there; the transistor loop measures 2 at every corner).
