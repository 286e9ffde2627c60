# code_reg: the fine banks changed after their node had risen again at ss

Measured (code_reg's cell bench, ss, 800 MHz, on commit 54d0d9e): with each fine node's write
clock made from the node's clock through an inverter, a NOR2 and two inverters, the banks changed
up to 458 ps after their node fell and finished 194 ps after it rose again; on fine 32 -> 31 the
edge that carried the write came out of the line with bits 4..0 still off and a high phase of
0.385 T at the far leaf (four of the sixteen updates; the rows' limit is 0.40 T).
Cause: eight gate stages from the node's clock to the bank switch, at ss, against a low phase of
about T/2.
Fix: the write clock from a NAND2 and one inverter (two stages fewer); the cell bench at ss
re-run on it (the block history keeps its figures).
