# code_reg: the request line's edge crept over its last 0.4 V

Measured (a deck of code_reg alone, tt): with each pair capture's latch fed from the request
line through a transmission gate, the line (a clkbuf_8) carried 32 capture nodes; its edge rose
to 1.35 V in 0.1 ns and then crept to the rail over 0.3 ns while the 31 unselected pairs' nodes
charged through their gates, and the selected pair's node lagged it by 0.4 V. A keeper on each
node (a weak inverter) held the line below 0.3 V: 32 keepers in parallel.
Fix: the request enters each pair through a clocked inverter (a gate load, ~2 fF), regenerated
by a second clocked inverter while the pair's node is high; a sweep of the request's arrival in
steps of 5 to 20 ps across the pair's edge gave a whole write pulse on that edge or on the next
one at every step, never a part.
