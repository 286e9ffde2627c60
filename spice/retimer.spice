* retimer: brings the detector's decision into the logic clock domain
*
* d (pd.out, changes after each reference rising edge) -> first flop on clk delayed by a kit
* delay cell -> second flop on clk (= clk_log, f/8 from div8) -> q (decision input of the logic).
*
* Why the delay: d and clk_log both come from rx_out, so their phase is fixed by construction:
*   d changes at      rx_out rise + feeder (tt 293 ps) + pd clock-to-out (tt 142..580 ps, the
*                     longest when the two edges are within 0.05 ps)
*   clk_log rises at  rx_out rise + 1046 ps (tt, 800 MHz; div8 counts rx_out's falling edges)
* which leaves 173 ps at tt and ~60 ps at ss (800 MHz) between the latest change and the clock,
* under the 200 ps the decision needs. The falling edge of clk_log does not help: it is four
* rx_out periods after the rise, the same phase. A kit clkdlybuf4s25_1 and a clkbuf_1 in the
* first flop's clock move its sample later (tt ~250 ps, ss ~1.4x, ff ~0.7x), tracking the feeder
* and detector delays it has to clear; the delay is chosen so that the margin to the latest change
* (slow resolution) and to the next change (one rx_out period later, fast clock-to-out) come out
* about equal at ss, the tightest corner (clkdlybuf4s25_1 alone left 237 / 477 ps there).
* The second flop samples the first on the undelayed clk_log a full logic period later (10-13 ns
* for the first flop to resolve), and its output changes right after clk_log like any flop of the
* logic, so the logic's timing sees an ordinary clk_log-launched path.
* Kit cells: sky130_fd_sc_hd (dfxtp_1 pins CLK D VGND VNB VPB VPWR Q; clkdlybuf4s25_1 and
* clkbuf_1 A VGND VNB VPB VPWR X). MOSFETs: 8 + 4 + 2 x 24 = 60.

.subckt retimer d clk q vdd vss
Xdly clk vss vss vdd vdd ckx sky130_fd_sc_hd__clkdlybuf4s25_1
Xdlb ckx vss vss vdd vdd ckd sky130_fd_sc_hd__clkbuf_1
Xff1 ckd d vss vss vdd vdd m sky130_fd_sc_hd__dfxtp_1
Xff2 clk m vss vss vdd vdd q sky130_fd_sc_hd__dfxtp_1
.ends retimer
