* retimer: brings the detector's decision into the logic clock domain
*
* d (pd.out, changes after each reference rising edge) -> first flop on clk delayed by two kit
* clkbuf_1 -> second flop on clk (= clk_log, f/8 from div8, at div8's output) -> q (dec, the
* decision input of the logic).
*
* Why the delay: d and clk_log both come from rx_out, so their phase is fixed by construction:
*   d changes at      rx_out rise + feeder (rising: 156 ps tt, 211 ss, 115 ff) + pd clock-to-out;
*                     latest 676 ps tt, 943 ss, 486 ff after the rx_out rise (pd's slowest
*                     resolution, the two edges within about 0.05 ps), earliest 292 / 398 / 218 ps
*                     (the far leaf well late: nothing to resolve)
*   clk_log rises at  rx_out rise + 1020 ps tt, 1156 ss, 933 ff (800 MHz; div8 counts rx_out's
*                     falling edges)
* The first flop must sample at least 200 ps after the latest change and at least 200 ps before
* the next one (the next cycle's earliest change). On clk_log itself the margins (latest change /
* next change to the sample) are 344 / 522 ps tt, 213 / 492 ss, 447 / 535 ff at 800 MHz: too close
* to the latest change at ss. The falling edge of clk_log does not help: it is four rx_out periods
* after the rise, the same phase. Two clkbuf_1 into the flop's clock pin (107 ps tt, 143 ss, 82 ff)
* move the sample later by a delay that tracks the feeder and detector delays it has to clear, and
* balance the two margins at ss, the tightest corner: 450 / 415 ps tt, 355 / 349 ss, 529 / 452 ff
* at 800 MHz; 711 / 623 tt, 459 / 558 ss, 731 / 659 ff at 600 MHz (a clkdlybuf4s15_1 gave 362 /
* 343 at ss, a clkbuf_2 303 / 402; doc/failures/retimer-setup.md). Measured with
* benches/retimer_timing.py (make retimer-timing), schematic.
* The second flop samples the first on the undelayed clk_log a full logic period later (10-13 ns
* for the first flop to resolve). It is clocked at the root of clk_log, where div8 delivers it,
* ahead of the logic's clock tree (about 0.2-0.5 ns to the logic's flops): dec changes its
* clock-to-Q after div8's output edge, 179-207 ps tt, 259-292 ss, 133-151 ff (fall-rise, into 20 um
* of met1 and two kit flop D pins), possibly before the logic's flops take the previous value. So
* the logic does not see an ordinary clk_log-launched path: dec enters the logic with an input
* delay of that clock-to-Q referred to clk_log's source (the least at ff, the most at ss), and
* the flow's hold repair must pad it (design review G2).
* Kit cells: sky130_fd_sc_hd (dfxtp_1 pins CLK D VGND VNB VPB VPWR Q; clkbuf_1 A VGND VNB VPB
* VPWR X). MOSFETs: 2 x 4 + 2 x 24 = 56.

.subckt retimer d clk q vdd vss
* the first flop's clock delay: two clkbuf_1, the least drive and input load of the kit's clock
* buffers (about 70 ps each at ss into the next clkbuf_1 and the flop's clock pin); a single
* clkbuf_2 left the sample 303 ps after the latest change and 402 ps before the next at ss
Xdla clk vss vss vdd vdd cka sky130_fd_sc_hd__clkbuf_1
Xdlb cka vss vss vdd vdd ckd sky130_fd_sc_hd__clkbuf_1
* the two flops: kit dfxtp_1; the second's clock pin on clk_log itself (see above)
Xff1 ckd d vss vss vdd vdd m sky130_fd_sc_hd__dfxtp_1
Xff2 clk m vss vss vdd vdd q sky130_fd_sc_hd__dfxtp_1
.ends retimer
