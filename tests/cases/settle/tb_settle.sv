`timescale 1fs/1fs
// Bench of tb/dll_settle.sv alone in Icarus, for tests/test_settle.py (no ngspice), with
// dll_settle's default parameters but the preset and the mode. It drives
// dll_settle's inputs and logs line_out's edges to tb_edges.log ("L t" / "l t": rises / falls,
// fs), and clk_log's rises ("C t"). rx is a clock of period T_REF whose rising edges lie at
// r(n) + RX_LATE (a sensed edge, as an adc_bridge gives it); clk_log an ideal divider by 8 of the
// reference edges, rising CLK_AT after r(8 j + 4) (the transistor divider's phase at tt) and high
// for 4 periods. dec is a
// stand-in detector on the far leaf that line_out implies (leaf = rise + OUT): 1 while the last
// leaf edge came before its nearest reference edge (leaf early), set DEC_AFTER after that edge.
module tb_settle #(
  parameter int         MODE      = 0,
  parameter logic [5:0] C0        = 6'd18,
  parameter logic [5:0] F0        = 6'd22,
  parameter longint     CLK_AT    = 64'd1008950,
  parameter longint     DEC_AFTER = 64'd400000,
  parameter longint     RX_LATE   = 64'd6000,
  parameter longint     STOP      = 64'd300000000
) ();
  logic dec = 1'b0, rx = 1'b0, clk_log = 1'b0;
  wire  line_out;
  integer fd;

  // dll_settle's other parameters keep their defaults (the typical corner's)
  dll_settle #(.C0(C0), .F0(F0), .MODE(MODE)) dut (.clk_log(clk_log), .dec(dec), .rx(rx),
                                                  .line_out(line_out));

  initial begin
    fd = $fopen("tb_edges.log", "w");
    #(dut.R0 + RX_LATE);
    forever begin
      rx = 1'b1;
      #(dut.T_REF / 2) rx = 1'b0;
      #(dut.T_REF - dut.T_REF / 2);
    end
  end

  always @(posedge line_out) begin : detector
    longint leaf, k, skew;
    $fdisplay(fd, "L %0d", $time);
    leaf = $time + dut.OUT;
    k = (leaf - dut.R0 + dut.T_REF / 2) / dut.T_REF;
    skew = leaf - (dut.R0 + k * dut.T_REF);
    dec <= #(DEC_AFTER) (skew < 0);
  end
  initial begin
    #(dut.R0 + 4 * dut.T_REF + CLK_AT);
    forever begin
      clk_log = 1'b1;
      $fdisplay(fd, "C %0d", $time);
      #(4 * dut.T_REF) clk_log = 1'b0;
      #(4 * dut.T_REF);
    end
  end

  always @(negedge line_out) $fdisplay(fd, "l %0d", $time);

  initial begin
    #(STOP);
    $fclose(fd);
    $finish;
  end
endmodule
