`timescale 1ps/1ps
// dev_activity: drives dll_cosim (the wrapper the transistor loop runs in d_cosim) on its own, so
// that `vvp ... +vcd=FILE` writes a VCD of the logic at a tracking-like activity, for
// benches/logic_power.py and its test. Not synthesised.
//
// clk_log at 100 MHz (f_ref / 8 at 800 MHz); rst_n low for the first 2 cycles; dec changes
// 100 ps after each clk_log rising edge, as the retimer's second flop would, in the dither of a
// locked loop with a latency of two updates (tt): three decisions of one sign, then three of the
// other (1, 1, 1, 0, 0, 0, ...). dll_cosim's preset phase takes the first seven cycles after
// reset; the run stops after CYCLES rising edges.
module dev_activity #(
  parameter int CYCLES = 60
);
  localparam int T = 10000;   // clk_log period, ps

  logic clk_log = 1'b0;
  logic rst_n = 1'b0;
  logic dec = 1'b0;
  logic [8:0]  code_upd_fcode;
  logic [31:0] code_csel_hi, code_csel_lo;

  dll_cosim u_cosim (
    .clk_log(clk_log), .rst_n(rst_n), .dec(dec),
    .code_upd_fcode(code_upd_fcode), .code_csel_hi(code_csel_hi), .code_csel_lo(code_csel_lo)
  );

  always #(T / 2) clk_log = ~clk_log;

  int n = 0;
  always @(posedge clk_log) begin
    n <= n + 1;
    dec <= #100 ((n % 6) < 3);
  end

  initial begin
    #(2 * T + T / 4) rst_n = 1'b1;
    #(CYCLES * T - 2 * T - T / 4) $finish;
  end
endmodule
