# Fine line layout: a bank's plate wiring set the bit-boundary steps

**Seen.** The first drawn fine line (layout/fine_line.py, first version, not kept) put node 4's
banks of 8, 4, 2 and 1 units and the half-unit plate in common-centroid order in a 4 x 4 array,
ran each unit's plate (x) down a met2 track to a channel of met1 bars, one a bank, and from each
bar a met2 jumper to its switch in a row below the arrays. It passed DRC and LVS. Its extracted
netlist (signoff's pex, Magic, capacitance only, typical) gave each unit of nodes 1 to 3 0.58 fF
from its plate node x to everything but its own node, and node 4's banks 1.78 (8 units), 2.37
(4), 3.80 (2) and 4.14 fF (1 unit) a unit. Bench fine on that netlist (development run at tt) read the
steps 15 -> 16, 31 -> 32 and 47 -> 48 at 1.63, 1.65 and 1.72 LSB, against 0.96, 1.03 and 1.14 on
the schematic with its estimated loads.

**Cause.** Off, a bank loads its node with its plates in series with x's capacitance; on, with
the plates alone. A bank's weight per unit therefore falls as x's capacitance per unit grows, and
a bit-boundary step sets a 16-unit bank against the sum of smaller ones: with the schematic's
sizes, about 0.05 fF more a unit on the 31 units of the smaller banks moves the step 31 -> 32 by
about 0.2 LSB (lumped estimate: weight = C_u^2 / (C_u + c_x), C_u the unit with its 0.43 fF of
comb over its island, c_x its plate node's other capacitance and its switch's drain). The channel's bars and jumpers are
a fixed load a bank, so the one-unit bank carried the most a unit. The common-centroid order
needs that routing and does not help the boundary steps: they compare banks on different nodes,
whose arrays lie in different slices and cannot share a centroid.

**Fix.** Every column of units stands over its own switch fingers, with the column's via2 stack
dropping straight onto the fingers' drain: each unit carries its island, one via2 and one pitch
of met2 track, and a bank's wiring grows with its units. Banks fill whole columns; node 4's are
side by side (2, 1, the half-unit plate, the quarter-unit pair, 4, 8), not interleaved. Bench
fine at tt on this layout: 1.16 / 1.19 / 1.26 LSB; with node 4's short columns hanging from a
link between rows 0 and 1 rather than from strips the height of the array: 1.10 / 1.14 / 1.22
LSB (kept); at ss and ff 1.09 / 1.12 / 1.24 and 1.13 / 1.18 / 1.19. Giving nodes 1 to 3 the same
link read 1.17 / 1.19 / 1.27 at tt (not kept). The extracted x per unit is now 0.61 fF on nodes 1
to 3 and 0.68 / 0.73 / 0.77 / 0.80 fF on node 4's banks of 8 / 4 / 2 / 1.

**Still open.** The steps stay 0.1 to 0.2 LSB long at tt. Node 4's units weigh a little less
than node 3's on the extracted line: the bank wiring left (the drain bars and the switch pads
per column) and the comb's shape, which the attempts above moved in opposite directions to the
lumped estimate, so the next attempt is measured, not estimated: bench fine prints the steps in
35 CPU seconds a corner.
