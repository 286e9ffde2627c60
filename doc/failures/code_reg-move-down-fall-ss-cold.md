# code_reg: at ss -40 C a borrow's fall took the fine part alone (far-leaf phase 0.391 T)

Seen as: bench carry_at at ss transistors, -40 C, 1.71 V, res and cap high (F_cal 17 and fine
step 4.653 ps from the line bench at that crossing; `signoff sim build/crossings.toml carry_at
--corner ss --at temp=-40 -D fcal=17 -D step=4.6527`, schematic, tree of commit e7e64a4, 1,348
CPU s): glitches 1, shortest far-leaf phase 0.3907 T, in a borrow landing (21, 16) -> (20, 32);
the other seven borrows 0.4006-0.4016 T, the coarse moves down 0.4155-0.4179 T, the moves up
0.448 T or more. No split rising edge (0 more than a fine step outside old..new), every change on
one rising edge.

Found in the waveforms: the far leaf's low phases at this crossing are 0.466 T without a change
(its high phases 0.534 T). On a move down, c + 1 -> c, the write is timed from the selected
(upper) tap's rise, and the window where both taps are high closes at the lower tap's fall, a
coarse step (79 ps here) sooner than on a move up. The new select rose 31.8-36.1 ps before the
lower tap fell (7.9 ps once), and the old select fell 29-34 ps after the old tap had fallen
(58.5 ps once), so the tree's output fell with the old (upper) tap or between the two: the
carrying pulse's fall took 18-20 ps of a coarse move down's -79 ps (22 -> 21; the rest, -60 ps,
on the next fall) and none of a borrow's coarse part. The fine banks, written after the rising
edge had passed their node, changed that fall: a borrow's fine part (+16 steps, +74 ps) landed
on the fall alone (+75.4 ps) and its coarse part on the next rise (-5 ps net), so the low phase
between them lost about 80 ps, 0.064 T, from 0.466 T: 0.401 T, and 0.391 T where the set came
7.9 ps before the window's end (fall +88.9 ps). A move down alone lost 59 ps (0.416-0.418 T).
On a move up the set came 87-116 ps before the lower tap's fall (set_margin_ps 87.4,
set_margin_down_ps 7.9).

Cause: a design fault of code_reg's timing against this crossing: on a move down the carrying
pulse's fall needs the old select cleared while the old tap is still high (at the sign-off's ss
it is cleared 142 ps after, pending code_reg_ss_window), and without that the fine part of a
borrow is split from its coarse part by a half period. The far leaf's duty at this crossing
(0.466 T low) leaves less room than at ss (0.439 T the shortest landing phase there).

Fix: not made here (a change to code_reg). Either the old select's clear lands inside the window
on a move down (the clear is the cell's slow edge by design, for make before break), or the fine
banks of a landing that moves the coarse code down change after the carrying pulse's fall has
passed their node, so that its fall keeps the whole old code and the next rise takes the whole
new one. Open: to the pending row crossings.
