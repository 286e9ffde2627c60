* retimer: brings the detector's decision into the logic clock domain
*
* d (pd.out, changes once a reference period) -> first flop on clk_log's falling edge, delayed
* -> second flop on clk_log's rising edge (clk = clk_log, f/8 from div8) -> q (the logic's dec).
*
* Why the falling edge: latency. The logic writes a code at a slot (clk_log rising edge k), and
* upd rises half a logic cycle later plus the logic's own delay (its clock tree and upd's
* clock-to-output: up to 2.56 ns at ss); code_reg's request and capture, N periods through the
* line, the feeder and pd's resolution follow. A first flop on clk_log's rising edge k+1 missed
* that chain at ss (settling run with the logic's delay, development run: the loop latency became
* L = 3 updates, a dither of 7 fine codes); on the falling edge between k+1 and k+2 it has four
* reference periods more, and the second flop still takes it at k+2 (4.5 ns later, time for the
* first to resolve), so the logic acts at k+3: L = 2 updates at every corner with more than a
* period of margin (the settling run prints it: latency_margin_ps). A code written at slot k+1
* cannot reach the detector before this sample (its upd rises at the same falling edge).
* Why the delay: d and clk_log both come from rx_out, so their phase is fixed by construction
* (div8 counts rx_out's falling edges; clk_log's falling edge lies four periods after its rise, at
* nearly the same phase):
*   d changes at  rx_out rise + feeder + pd clock-to-out, from d_fast (the leaf far from the
*                 reference: 292 / 398 / 218 ps at tt / ss / ff, 800 MHz) to d_slow (the two
*                 edges within 0.05 ps: 684 / 943 / 486 ps)
* and the first flop must sample at least 200 ps after the latest change and 200 ps before the
* next cycle's earliest. clkdlybuf4s18_1 then clkinv_1 on clk_log put the sample between them with the
* two margins nearly equal at ss, the tightest corner, and both tracking the feeder and pd over
* the corners (benches/retimer_timing.py's survey of kit chains at 800 MHz, development runs, the
* figures in doc/failures/retimer-setup.md).
* Clock domains (design review G2): the second flop is clocked at the root of clk_log, ahead of
* the logic's clock tree (about 0.4-0.8 ns), so dec changes before the logic's flops sample the
* same edge: dec enters the logic with an input delay of this flop's clock-to-Q referred to the
* clock's source (flow/dll_ctrl.sdc), and the flow's hold repair pads it so that the logic takes
* it at the next edge, as the loop runs (d_cosim samples at the root) assume.
* Kit cells: sky130_fd_sc_hd (dfxtp_1 pins CLK D VGND VNB VPB VPWR Q; clkdlybuf4s18_1 A VGND
* VNB VPB VPWR X; clkinv_1 A VGND VNB VPB VPWR Y). MOSFETs: 8 + 3 + 2 x 24 = 59.

.subckt retimer d clk q vdd vss
* clkdlybuf4s18_1: the delay (with the inverter, the sample 5.06-5.13 ns after clk_log's rise at
* 800 MHz, its fall coming about 5.0 ns after the rise); of
* the kit chains surveyed it leaves the two margins nearest equal at ss with one cell input on
* clk_log (clkbuf_2 ahead of the inverter left 250 / 454 ps there)
Xdly clk vss vss vdd vdd ckx sky130_fd_sc_hd__clkdlybuf4s18_1
* clkinv_1: the inversion that puts the first flop on clk_log's falling edge
Xinv ckx vss vss vdd vdd ckd sky130_fd_sc_hd__clkinv_1
Xff1 ckd d vss vss vdd vdd m sky130_fd_sc_hd__dfxtp_1
Xff2 clk m vss vss vdd vdd q sky130_fd_sc_hd__dfxtp_1
.ends retimer
