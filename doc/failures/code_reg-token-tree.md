# code_reg: the write token reached node 1 after the edge it belonged to

Measured (code_reg's cell bench in development runs, whole core on transistors, tt, 800 MHz, the
first two updates): the pair capture's write pulse was ORed to the fine line in a tree of
minimum NOR2/NAND2 gates (five levels along the register); its root rose 580 ps after the write,
23-150 ps after node 1's clock had risen for the same edge, so node 1 missed the update and
nodes 2-4 took it one edge later (fine bank 5a never written, fine 31 -> 32 read as 15 units
short). Upsizing the levels (0.84/1.68 to 3.36/6.72 um) brought the root to 356 ps: still within
about 20 ps of node 1's clock.
Cause: six gate stages with a wire at each level, against the tap tree's last five levels, node
1's driver and its clock inverter, which the edge itself needs: no margin.
Fix: a wired OR (one nfet per pair on one line along the register against a weak pfet): the
token 0.2 ns after the write at tt, 0.14 ns before node 1's clock (cell bench, tt), 0.11 ns at
ff, 0.13 ns at ss.
