// dll_cg: clock gate of the deskew DLL logic, for registers that stand still while the loop
// tracks. gclk follows clk while en is high; en is taken by a latch that is open while clk is
// low, so it may change at any time after a rising edge (it comes from flops and logic on clk)
// and gclk never glitches: the kit's integrated clock gate, sky130_fd_sc_hd__dlclkp_1 (a
// low-transparent latch and an AND), in synthesis; the same two parts in simulation.
module dll_cg (
  input  logic clk,
  input  logic en,     // clock the registers at the next rising edge of clk
  output logic gclk
);
`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 u_icg (.CLK(clk), .GATE(en), .GCLK(gclk));
`else
  logic en_l;
  always_latch begin
    if (!clk) en_l = en;
  end
  assign gclk = clk & en_l;
`endif
endmodule

`ifdef SYNTHESIS
// the kit cell, as a black box for synthesis (its Liberty view times and maps it)
(* blackbox *)
module sky130_fd_sc_hd__dlclkp_1 (
  input  CLK,
  input  GATE,
  output GCLK
);
endmodule
`endif
