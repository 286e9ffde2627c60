# Closed loop: three updates of latency at ss, two at tt (open)

- Seen: loop bench at ss and tt (`signoff sim signoff/deskew.toml loop --corner ss|tt`,
  schematic, K = 1, one code update per logic cycle). After the skew crosses zero the fine code
  goes on up by two more codes at tt (36 -> 37 -> 38, then down) and by three at ss (32 -> 33 ->
  34 -> 35, then down): the decision on a code written at slot k acts at slot k + 3 at tt and
  k + 4 at ss.
- Cause: code_reg applies a code in the second half of the logic cycle (upd rises at the falling
  edge of clk_log, and its update pulse starts on the next tap0 fall); the first reference edge
  that carries the code reaches the far leaf N periods later (N = 2 at ss and tt), so the
  detector settles about 7 to 7.5 periods after the slot. At ss that is after the retimer's first
  flop samples (its clock is clk_log through a kit delay cell), so the decision waits one more
  logic cycle.
- Effect: at ss the bang-bang loop dithers over about +-3.5 fine steps instead of +-2.5, and the
  lock band of section 7 (+-(L + 1) with L = 2) is tight for it; the lock takes one update
  longer.
- Fix to make: let upd rise with the codes at the rising edge of clk_log (code_reg's update pulse
  then starts 0 to 1 period after the codes settle and ends 3 to 4.5 periods before they next
  move), so that the code reaches the leaf half a logic cycle earlier; the code_reg protocol and
  the Icarus bench's monitor change with it.
