# Loop at 600 MHz, ff: a code inside the detector's hysteresis widened the dither past the lock band

- Seen: bench loop600 at ff (`make loop-band`, development run on the tree of commit 85f1319,
  schematic; settling run with the behavioural line): L = 2 in the transistor run (static skew
  0.22 ps between codes 31 and 32), but the settling run found no lock in its 235 cycles: the fine
  code dithered over 28..34, seven codes, in runs of six same-sign decisions (a period of 12
  updates), and its ends lay at -5.24 and +5.62 ps against the band of +-(L + 1) steps, +-5.38 ps
  about the table's lock point (fine 30.89). Its decisions fitted L = 2 and L = 3 equally (23 of
  23), so the run printed no latency. At tt and ss (600 MHz) and at every corner at 800 MHz the
  same runs dithered over six codes in a period of 10 updates and locked in 42 to 47 cycles.
- Cause: the detector's two turns lie 0.5 ps apart (turning late at about +0.11 ps, early at
  about -0.42 ps in the model's sign, at ff 600 MHz), and the fine step there is 1.79 ps. Code 31
  sat at +0.02 ps, between the turns: reached from below the detector kept its early answer, from
  above its late one, so the code counted as early on the way up and as late on the way down. A
  code between the turns adds one update to each run, as a hysteretic relay adds delay: 2 L + 2
  updates each way in place of 2 L + 1, one more code at each end. With steps of 1.79 ps about
  28 % of lock points put a code there (0.5 / 1.79); at 800 MHz none of the three tables did.
- Effect: the lock figure of the settling run (the skew within +-(L + 1) steps of the table's
  crossing for the rest of the run) is not reached, by 0.24 ps; dll_lock's flag is not touched by
  it (its window restarts only when the span of the position exceeds 2 (L + 1) = 6 steps, and
  seven codes span 6). The specification's lock rows are at 800 MHz.
- Fix: not made. Open in signoff/pending (loop600_ff_dither): the measured lock band could take
  the detector's hysteresis (+-(L + 1) steps plus the distance between the turns), which is a
  change to the project's own lock figure and must be made for every frequency and corner at once,
  with the model bench's lock figures read again.
