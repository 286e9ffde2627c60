# Ripple at 600 MHz: the path locks two periods long, and the jitter goes with its delay (open)

- Seen: bench ripple (development runs, `signoff sim signoff/deskew.toml ripple --corner C`,
  the line, spine and code_reg on transistors with the fine line extracted and the idle part
  tied off, the codes of benches/ripple_lock.txt frozen, 29.9 mV p-p of 20 MHz at the block's
  supply through 1 ohm with 200 pF of MIM) read dj_pp_ps 93.6 at tt (row ripple_jitter: at most
  60) and 102.6 at ss (stretch row); with the ripple at 0 the same runs read 0.07 / 0.12 ps.
- Cause: the jitter is the path's supply sensitivity times the ripple times the path's delay:
  (dD/D)/(dV/V) = -1.59 at tt (-1.63 at ss), 30 mV / 1.80 V = 1.67 %, and 3.55 ns from the pad
  to the far leaf, 1.59 x 1.67 % x 3.55 ns = 94 ps. The delay is two reference periods because
  the model's lock from reset at 600 MHz (bench model, `.ci/run` on commit edceaed) takes
  n_periods = 2 at tt: the one-period crossing lies near coarse 2 (D(0, 32) about 1.54 ns
  against T = 1.667 ns), below the search's first code C_LO = 3, which keeps three coarse steps
  below the lock for supply and temperature drift. The budget's 38 ps assumed one period, which
  needs D_min at most about 1.3 ns (row line_d_min: 1.434 ns at tt with the extracted fine line).
- Fix: none yet. What would move it: a shorter D_min (the fine line's input stage and node 4's
  follower, the spine), so that one period fits above C_LO at tt (about 48 ps by the same
  sensitivity: an estimate, not a run); or a line less sensitive to its supply. Neither has been
  tried; pending ripple_jitter and line_d_min.
