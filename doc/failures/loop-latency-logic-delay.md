# Closed loop: the logic's own delay made the latency three updates at ss (fixed in the retimer)

- Seen: the loop bench at ss with the logic's outputs given the delay that OpenSTA finds on the
  synthesised logic (benches/logic_timing.py: upd 2.56 ns after clk_log at ss, of it an estimated
  clock tree of 0.84 ns, tg_n's clock-to-Q 0.88 ns and the XOR with its output load 0.85 ns, on
  the kit's ss_100C_1v60 Liberty), in place of the 75 ps that d_cosim and its bridge had given:
  the settling run's decisions came in runs of seven of one sign and the fine code dithered over
  37..43, seven codes (development run of bench loop at ss on the tree of commit 3c535c0, with the
  feeders and retimer of commit 8992ea3): L = 3 updates, a dither of 2 L + 1 = 7 codes.
- Cause: upd rises half a logic cycle after the slot and reaches code_reg 2.5 ns later than the
  runs had assumed; code_reg's request then meets the selected pair's capture one to two
  reference periods later, the new code's first far-leaf edge comes that much later, and the
  detector's decision on it was no longer settled when the retimer's first flop sampled on clk_log's
  rising edge at the next slot (about 0.3 ns after it): the decision waited one more slot.
  Where the design had stood (75 ps on the code lines), the request met the capture 174 ps ahead
  of it at ss (the settling run's code_reg timing on commit a2fdcaa): less than a period of
  margin, which the logic's delay used up.
- Options weighed: (1) L = 3 into the settling run, the model, the lock band and the gear: the
  dither grows from 5 to 7 codes (about 32 ps peak to peak at ss), and L would follow the
  logic's delay, which the flow will change again; (2) code_reg retimes the update on a clock of
  the analog side: a retime can only delay the write, not bring it back into the slot; (3) the
  retimer's first flop samples on clk_log's falling edge in the next cycle in place of its rising
  edge: four reference periods more for the whole chain (request, capture, the line, the feeder,
  pd's resolution), while the second flop still takes it at the next rising edge (4.5 ns later,
  time for the first to resolve) and the logic acts at the same slot as before. The falling edge
  lies four periods after the rise, at nearly the same phase of the reference, so the first
  flop's margins to pd's output changes keep their size.
- Fix: (3), spice/retimer.spice (clkbuf_2 and clkinv_1 on clk_log into the first flop's clock).
  Development settling run at ss with the first flop through clkdlybuf4s25_1 and clkinv_1 (the
  old feeders, the logic's delay, commit 3c535c0's tree): L = 2, the first far-leaf edge of each
  code 3.79 ns before the sample that takes its decision, lock in 35 cycles, dither over fine
  37..42 (22.2 ps peak to peak). The loop bench and bench loop600 measure L at every corner at
  800 and 600 MHz with the logic's delay; the settling run prints latency_margin_ps, and the loop
  bench fails when L is not the model's. The lock band follows the measured L: dll_lock's
  L_LOCK from 3 to 2.
