# code_reg: nodes 3 and 4 never took the token at ss

Measured (code_reg's cell bench, ss, 800 MHz, on commit 2aaf2a4): with the token passed node to
node (each fine-node cell's latch, then two inverters, into the next node's latch), nodes 1 and
2 took every update and nodes 3 and 4 none: their banks never changed in sixteen updates.
Cause: a hop took the latch and two inverters, about 120 ps at ss, and where node 3's banks are
off its stage is shorter than that, so node 3's clock rose before the token reached its latch;
at tt and ff the hop was faster than the shortest stage.
Fix: every node's latch takes the token line's output itself; its pulse (half a period and the
line's restore) spans the four nodes' clocks of its own edge. Cell bench, development runs on the
fix (one round of the four moves): every bank changed on its update at tt and ss, the banks at
ss 319 ps after their node fell and 53 ps before it rose again.
