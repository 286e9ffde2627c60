# Fine line: the 32-unit bank weighs more than 32 units in the line (open)

- Seen: line bench at tt, 800 MHz (`signoff sim signoff/deskew.toml line --corner tt`, schematic):
  the fine step from code 31 to 32 is 13.2 ps against an LSB of 2.96 ps (fine_dnl_lsb 3.45), and
  15 to 16 is 7.3 ps (2.5 LSB); the line stays monotonic and the span is 186 ps (2.99 coarse steps).
  The block's own bench (fine line driven by kit clkbuf_4 cells, clkbuf_16 load) gave at most
  +0.59 LSB.
- Cause (from the two benches, not yet isolated by a separate run): the per-unit weight of a node
  depends on the edge that its driver sees. In the line, node n1 is driven from the tap tree's last
  gate, whose edge is slower than the block bench's clkbuf_4, so the 16 units on n1 (half of bit 5)
  and those on n2 weigh more than the units on n3 and n4 that set the LSB.
- Effect: the bang-bang loop dithers over a larger step where it locks across 31/32 or 15/16, and
  the calibration (not built yet) sees a boundary step that depends on where the fine code sits.
- Fix to try: size D1 and D2 for the tree's real output edge (or add a restoring stage in front of
  n1, at the cost of D_min), and re-measure every bit's step in the line bench.

Since: the fine line was resized with its four nodes in identical surroundings (design document, Blocks; failure note "fine_line: sizing for even bit-boundary steps"): the step 31 -> 32 reads +0.03 / +0.02 / +0.08 LSB at tt / ss / ff in development runs of the line bench (commit fd050c8).
