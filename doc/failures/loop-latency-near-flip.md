# Loop bench: neither run could tell its latency at tt, a code next to the detector's flip

Measured (loop bench at tt, 800 MHz, development run on commit 2aaf2a4, schematic): the bench's
own table put the lock point at (17, 40.24), code 40 at -0.12 ps and 41 at +2.42 ps by the
table, and the delta deck put the detector's flip at a skew of +0.49 ps (delta -0.49).
- The settling run (the line behavioural, exactly on the table; the spine, feeders and detector
  on transistors): both times the code 40 stood at the far leaf (-0.13 ps) the decisions read
  it late; code 39 (-3.41) early, 41 (+2.42) late. So its flip lies below -0.13 ps, at least
  0.6 ps from the delta deck's. Its latency check (every decision the sign of skew + delta of
  the code L + 1 slots earlier, codes within 0.3 ps of the flip left out) then fits neither L = 2
  nor L = 3 (26 of 28 each) and stops the bench.
- The transistor run read code 40 at +0.4 ps (0.5 ps later than the table): within 0.3 ps of
  the delta deck's flip, so it was left out, and the remaining decisions fit L = 1 and L = 2.
With the flip below -0.13 ps both runs would read L = 2 alone. Earlier sign-off runs never put a
code within 1.4 ps of the flip, so the delta deck's accuracy at this level was not tested.
Cause (found on commit 7b03795, delta deck development runs at 800 MHz, schematic): two things.
1. The delta deck swept 1 ps a cycle, so its flip was known only to +-0.5 ps: at tt the decision
   turned between -0.02 and +0.99 ps and the deck put the flip at the midpoint, +0.49 ps.
2. The detector has hysteresis. pd's input load follows its state (the feeders' difference reads
   -0.54 ps after a 1 and -0.12 ps after a 0 at tt), so the skew at which the decision turns
   depends on the side it comes from. The same deck swept late to early turned between -1.02 and
   -0.02 ps: a skew of -0.02 ps read early after early decisions and late after late ones. The
   one-way sweep saw only the upper turn; the loop, which dithers both ways, meets both.
Swept both ways at 0.25 ps a cycle (benches/delta.py as it now stands), the turns lie at
+0.110 / -0.394 ps at tt, +0.152 / -0.360 at ss and +0.121 / -0.370 at ff: a hysteresis of
0.50 / 0.51 / 0.49 ps about a centre of -0.14 / -0.10 / -0.12 ps (delta +0.142 / +0.104 /
+0.124 ps in the model's sign, against -0.49 / -0.52 / -0.49 from the one-way deck). Code 40 at
-0.13 ps lay between the two turns: after the late answer to code 41 the detector kept answering
late, as the settling run read it.
Fix: the delta deck sweeps both ways (flip_up, flip_down: delta is the centre, hyst_ps the
distance, both in the model's table document); the model's detector keeps its last answer
between the turns (model/loop.py); both latency checks judge a decision by the two turns and, for
a code between them, by the decision before it (measure.detector_answer); and the lock point is
chosen with its two codes at least 0.8 ps from either turn (settle.lock_point: the 0.5 ps by which
the transistor run read code 40 later than the table, plus the checks' 0.3 ps band).
