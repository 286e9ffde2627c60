# Bench carry at ss -40 C: node 1's clock and the far leaf did not pair edge for edge

Seen as: bench carry_at (bench carry with the line bench's F_cal and fine step of the same
crossing) at ss transistors, -40 C, 1.71 V, res and cap high failed to measure: "node 1's clock
and the far leaf do not pair edge for edge (their delay spans 987 ps)". Run again on the tree of
commit 206592e (`signoff sim build/crossings.toml carry_at --corner ss --at temp=-40 -D fcal=17
-D step=4.6527`, schematic, 1,564 CPU s; F_cal 17 at all eight phases and the fine step
4.653 ps from the line bench at that crossing, same tree): the same 987 ps.

Found in its waveforms: at t = 0 every saved node sat near mid-supply (rx_out 0.841 V with its
input at 0 V, the far leaf 0.841 V, the taps 0.838 V, node 1's clock 0.825 V). ngspice's log:
dynamic gmin stepping failed, true gmin stepping "completed", and the transient started from
that point. The circuit found its levels within about 2 ns, throwing spurious edges on the way:
node 1's clock rose at 0.09, 0.30 and 1.44 ns and the far leaf at 1.32 ns, while the first
reference edge (0.83 ns) reached node 1 only at 3.53 ns. The 1.44 ns rise, after the first
reference edge, became node 1's first edge, so each of its rises was paired with the far-leaf
rise of the next period (delays 2.19-2.27 ns where the true delay is about 1.01 ns) and the
first with a lone one (3.09 ns): a spread of 987 ps.

Cause: the bench's start. It took the transient's first point from an operating point, which at
this crossing is not one of the circuit's states. The same deck at the sign-off's ss corner
(125 C) found a true one (rx_out 0 V at t = 0).

Fix (bench): the transient starts from zero (uic) with the clock still and low for 4 ns, as the
line bench does, with code_reg's reset holding the start code from t = 0, and fails unless every
saved node is quiet over the last 1.5 ns before the clock's first edge. No limit moved.

Figures after the fix: the datasheet's crossings and the pending row crossings.
