# Tie-off: an idle tap-tree leaf cut down to its tap's devices made the line faster (fixed)

- Seen: the carry bench's checked case (`make carry-check`, tt, extracted fine line), with the
  tap tree's idle part tied off for the first time (benches/tieoff.py): the far leaf's rising
  edges of the tied-off run came 1.37 to 1.54 ps early against dll_core whole on every edge but
  the first two (49 edges; the code_reg tie-off alone had agreed to 0.84 ps), and the loop
  bench's transistor run at tt on that tie-off read the preset at -8.18 ps against the table's
  -7.67 and the model's agreement at 11.08 % (7.27 % in the last sign-off run on the whole core).
- Cause: each of the 58 idle leaves was written as the three devices whose gate is its tap (the
  a-input PMOS, the two a-input NMOS), with the NAND2's output node tied to vdd: the load those
  devices put on the tap is not the whole gate's (the output node of a gate whose b-input PMOS
  holds it high still moves with the tap through the devices' overlap, and the stack nodes lost
  the junctions of the b-input NMOS). 58 taps a little lighter each: 1.4-1.5 ps on the path to
  the far leaf. Found by a bisection of the first 12 ns of the checked deck (development runs,
  tt): with the idle leaves as whole NAND2 gates (select tied low) and the rest of the tree's
  tie-off unchanged, the edges agreed with the real tap tree to 0.07 ps.
- Fix: an idle leaf keeps its whole gate with its select tied low and its output on no wire; only
  the nodes that never move are left out (every leaf output, every merge above idle leaves). The
  tap tree in the tied-off runs: 290 + 174 = 464 of its 886 MOSFETs.
