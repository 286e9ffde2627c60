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
Cause: the detector offset that the loop sees differs from the delta deck's by 0.6 ps or more
(the deck drives the spine from a bench source with the fine line's edge; the loop's runs from
the line itself or its behavioural copy): not yet found.
A lead to follow: the delta deck sweeps the far leaf one way only (early to late, 1 ps a
cycle) and takes the flip there, while the loop holds each code for a whole update and dithers
both ways; a detector with memory of its last state (a flip-flop's internal nodes) flips at
different skews in the two directions, and a one-way sweep reads one of them.
Fix: open. Either find the difference (the delta deck against the settling run's spine drive
and the transistor run's own flip), or a lock point whose codes lie well clear of the flip (the
lock-point rule now prefers a crossing at least 0.3 steps from every code; at tt on this table
both crossings at N = 2 inside the margins lie 0.23-0.24 steps from a code).
