# Bench carry: the sweep's shortest phases lay on the clock's first edge, not on a landing

Seen as: the carry sweep at ss (`make carry-sweep`, development runs, schematic) read shortest
far-leaf phases of 0.400 T in groups low and borrow, 0.410 T in mid and 0.416 T in walk, on edges
outside every landing's own window (each landing kind's shortest 0.439 T or more), below the
0.42 T budget (design document, Code changes).

Found (development deck, ss, schematic: the sweep group low's first three landings, start code
(21, 0), the fine line's nodes and bank plates probed; build/dev/diag_ss_low on the tree of
commit 206592e): the shortest phase is the far leaf's first high phase after the clock's start,
0.4002 T, before any landing (the first landing's token came 5 ns later). Every later phase lay
within 0.495-0.506 T until the first landing. Its rising edge ran 109 ps late through the fine
line (tree_out to fine_out 535.5 ps against 426.8 ps on the next edges; its fall was on time,
420.7 against 421.5 ps), 85 ps of it between node 1 and node 4.

Cause: the bench's start, not a code change. The run starts from an operating point with the
clock still and low, so every fine node is high, and every off bank's bottom plate sits at ground
beneath it (the plate's only paths, the switch and the refresh device, are off). On the node's
first fall the plate is pulled below ground (bank 5a's plate to -0.74 V) until the switch's
channel conducts, and the bank loads the node for that one fall; from then on the plate swings
with its node (-0.36 .. +1.20 V). At fine 0 all 63 units are off, so the first edge is late by
about a third of the fine span; at fine 7 and 10 (groups mid and walk) fewer units are off, and at
31 and 63 (high, carry) fewer still or none: the order of the ss figures (0.400 / 0.400 / 0.410 /
0.416 / 0.447 / 0.437 T). No landing makes these edges: the codes are held under code_reg's reset
from t = 0 and the first update comes six periods later.

Fix (bench): phases count from the far-leaf rising edge before the first landing's first (the
edge that carries the start code's settled delay); the clock's start is printed apart as
start_phase_min_t. No limit moved: every phase from that edge to the run's end is counted as
before.

Figures after the fix: see the sweep's runs at tt and ff (the datasheet's section on this bench).
