# feed: kit-cell feeders set the detector's offset under mismatch; the first sized feeder fell too slowly (fixed)

- Budget: row detector_offset, mean +- 3 sigma of 30 fixed-seed mismatch samples within +-15 ps
  at tt, ss and ff, feeders included.
- Cause 1: the feeders were kit cells (clkbuf_8 into the 875 um return wire, clkbuf_2 at the
  detector), whose small input devices mismatch: the feeders' difference spread with sigma
  15.0 / 24.4 / 9.6 ps at tt / ss / ff against 1.5 / 2.3 / 1.1 ps for pd alone; the row read
  -47.6 / +42.7, -77.2 / +69.4, -31.0 / +27.7 ps (bench detector, commit cfe75c3).
- Fix 1: a feeder of four inverters of kit devices. Only the rising input edge is timed by the
  detector, so the devices on that edge's path (stage-1 NMOS 2.5 / 0.3 um, stage-2 PMOS 4.5 um,
  stage-3 low-threshold NMOS 5.5 um into the wire, stage-4 PMOS 3.5 um) are the large ones.
  With the other edge's devices small (stage-1 PMOS 1.2 / 0.3 um, stage-2 NMOS 1.3, stage-4 NMOS
  0.8) bench detector gave mean -0.13 ps, sigma 1.90 ps, -5.83 / +5.58 ps at tt (`signoff sim
  signoff/deskew.toml detector --corner tt --samples 30 -j 3`, schematic, commit 8992ea3 with
  that feeder).
- Cause 2: with those small devices the feeder's falling edge took 598 ps at ss (rise 195 ps),
  so pd's inputs stayed high for T/2 + 403 ps: 212 ps low at 800 MHz, and behind a far-leaf low
  phase of 0.42 T (the shortest phase the code changes may leave) fb_pd fell for 86 ps only and
  did not go below 0.33 V (a one-off deck at ss: rx from 50 ohm, the leaf buffer from a ramp
  with alternate 50 % and 0.42 T phases; 444 ps fall at tt, 320 ps low at pd).
- Fix 2: stage-1 PMOS 2.0 um at L 0.15, stage-2 NMOS 2.0 um, stage-4 NMOS 1.5 um (the same
  one-off deck: fall 381 ps at ss, 446 ps low at pd, 340 ps behind the 0.42 T phase, rise
  212 ps). Bench detector, the same command at tt and ss on this feeder: mean -0.12 / -0.15 ps,
  sigma 1.84 / 2.82 ps, -5.64 / +5.39 and -8.60 / +8.31 ps (the feeders' difference 1.37 / 1.94
  ps sigma), inside the row. A stage-3 PMOS of 7 um (fall 322 ps at ss) was left out: it adds
  gate load on the timed stage-2 node and power for little more low phase.
- The row with this feeder and the bench's 5 ps window (commit 6ef418e, the same command, -j 3;
  mean, sigma, mean - 3 sigma / mean + 3 sigma, ps): tt -0.19, 1.90, -5.90 / +5.52; ss -0.22,
  2.83, -8.69 / +8.26; ff -0.14, 1.37, -4.24 / +3.96. At the crossings (development runs, outside
  the sign-off): ss at -40 C -0.16, 2.85, -8.70 / +8.39; ff at 125 C, 1.71 V -0.03, 1.85, -5.59 /
  +5.53; ss with res and cap low +0.03, 2.60, -7.77 / +7.82; ff with res and cap high -0.28,
  1.44, -4.61 / +4.05.
- Consequences: the rising delay falls from 293 / 424 / 218 ps to 156 / 211 / 115 ps (tt / ss /
  ff), so pd's output changes earlier and the retimer's first flop clock was re-chosen
  (doc/failures/retimer-setup.md); the input is about 9 fF against the clkbuf_8's 3.9 fF, on
  rx_out and on every leaf alike (the spine's dummies are the feeder's first two stages); both
  feeders take 0.70 mW at tt, 800 MHz, against 0.60.
