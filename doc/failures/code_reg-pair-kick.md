# code_reg: the edge that carried a write reached the far leaf 3.6 ps late

Measured (timing deck of the settling bench, whole core on transistors, tt, 800 MHz): with the
pair capture's NAND2 and clocked inverters on the tap tree's level-1 node itself, every
reference edge that carried a write (even one that changed no code) reached the far leaf
3.6 ps late, 1.2 fine steps; with the select cells' or the bank cells' writes removed from the
netlist (two development runs) it stayed 3.6 ps late.
Cause: the capture's gate switches its output only when it writes, and its gate-to-drain
capacitance kicks the tree's level-1 node while that node is rising: the write changed the
tree's load on the very edge that passed it.
Fix: the pair capture takes its clock through its own minimum inverter from the tree's level-2
inverter, whose load is then the same every period: the carrier edge within -0.11 / +0.13 ps of
the old code's at tt / ff (timing deck on commit 54d0d9e).
