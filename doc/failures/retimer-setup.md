# retimer: first flop sampled the detector output too soon after it changed (fixed)

- Budget: the retimer's first flop samples pd.out at least 200 ps after it changes, at every corner.
- Cause: pd.out and clk_log are both timed from rx_out, at a fixed phase. pd.out changes at
  rx_out + feeder (293 ps tt, 424 ps ss) + detector clock-to-out (142..580 ps tt, 197..733 ps ss,
  the longest with the edges within 0.05 ps); clk_log rises 1046 ps (tt) and 1171 ps (ss) after an
  rx_out rise at 800 MHz (div8 counts rx_out's falling edges). Margin: 173 ps tt, 14 ps ss.
- Sampling on the falling edge of clk_log does not help: it comes four rx_out periods after the
  rise, at the same phase.
- Fix (in spice/retimer.spice): the first flop is clocked through a kit clkdlybuf4s25_1 and a
  clkbuf_1, which track the feeder's and detector's corner; the second flop stays on clk_log, so the
  logic sees an ordinary clk_log-launched path. With clkdlybuf4s25_1 alone: 240 ps ss, 344 ps tt,
  479 ps ff at 800 MHz (next change 477/468/477 ps after the sample); the added clkbuf_1
  balances the two sides at ss. After the fix (latest change / next change to the sample):
  800 MHz tt 396/416, ss 306/409, ff 502/436 ps; 600 MHz tt 604/625, ss 514/617, ff 711/645 ps.
- Depends on rx_out's duty cycle (div8 counts its falling edges): a duty error moves the sample by
  the same amount; re-check once rx is measured.
