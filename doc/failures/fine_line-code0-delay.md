# fine_line: code-0 delay 251 ps at tt against the 135 ps estimate in D_min (R9)

Measured (schematic, tt, 800 MHz): in -> out 251 ps at code 0 (352 ps to the output of a
clkbuf_16 load); ss 332 ps, ff 176 ps. The D_min estimate of the design review took 135 ps.
Cause: eight inversions (four drivers, three restorers, one output inverter); the restorers
keep each node's bank weight independent of the other nodes' codes (without them the LSB weight
moved 30 % with the fb4 bank and the DNL reached 5 LSB), and the output inverter keeps the next
block's slew-dependent delay out of the code's weight.
Fix: (a) accept it if rx_out -> tap0 + tree + spine stay within ~1.05 ns at tt (D_min <= 1.3 ns);
(b) drop R1 and O1 (n1 and n2 both carry code bit 5, so their interaction does not depend on the
code; out = n4): about -45 ps, but the next block's input slew then adds to the LSB weight, so D4
must be re-balanced against the spine's real root buffer at every corner.

Since: the resized fine line has an input stage and a follower more: 322 ps at fine 0 at tt against 255 (block history, fine_line: sizing deck).
