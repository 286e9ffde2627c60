# Line bench: the strided select token lost an edge at ss (fixed)

- Seen: line bench at ss (development run on the tree that became commit b2f6e47, schematic):
  with the coarse code walking up six taps an edge, the bench's select token (a select passed
  from tap to tap by bench flops on the taps' edges) lost one edge at tap 57.
- Cause: a token moved s taps an edge needs the tap it leaves still high when the tap it enters
  rises, s coarse steps later: at ss the high phase at tap 57 lasted 510 ps against 531 ps for
  six coarse steps of 88.5 ps.
- Fix: each visited tap times its own select from its own edges (a shift register of the bench
  on that tap's falling edge counts the edges that pass it), so the stride has no timing limit;
  the walk goes up only (a move down would shorten a low phase at the tree output).
