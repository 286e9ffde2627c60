`timescale 1ps/1ps
// dll_cosim: the deskew DLL logic as seen by the transistor loop in ngspice (d_cosim, Icarus).
// Not synthesised.
//
// Ports, in d_cosim order: clk_log, rst_n, dec (inputs), then the code bus
//   code_bus[72:0] = {upd, fsub[1:0], fcode[5:0], csel[63:0]}
// as three output ports, code_bus[72:64], code_bus[63:32], code_bus[31:0]. d_cosim maps a
// vector port MSB first and the ports in order, so the 73 output nodes of the SPICE instance
// are, in order: upd, fsub[1] (half-unit bank), fsub[0] (quarter-unit bank), fcode[5] ..
// fcode[0], csel[63] .. csel[0], exactly as one code_bus[72:0] port would give. The split is needed because ngspice 45's Icarus bridge (ivlng) fails on any
// port wider than 32 bits: 33, 40 and 71 bits hang the transient, 64 bits arrive with the upper
// word replaced by the lower one; ports of up to 32 bits map correctly.
// d_cosim adds its own output delay (1 ns unless its delay parameter is set), passes no Verilog
// parameters (set them when compiling: iverilog -g2012 -Pdll_cosim.C0=20 -Pdll_cosim.F0=28 ...),
// and shows all outputs at 0 until the first input event reaches Icarus (upd is 0 meanwhile).
// In the deck the adc_bridge that feeds clk_log, rst_n and dec must have in_low = in_high (for
// example both vdd/2): with an undefined band between them each analog edge reaches Icarus as
// an X in between, and a 0 -> X -> 1 pair counts as two posedges.
//
// Parameters: C0, F0 the logic's reset codes (the loop bench's preset); KSEL: K = 1 << KSEL after
// lock (0: averaging off, K = 1 throughout); FCAL fine steps per coarse step.
//
// The logic comes out of reset with CTRL = EN | TRACK_ONLY | KSEL (CTRL_RST): its codes are C0/F0
// and the sequencer starts straight in fine tracking (acquire, K = 1 until lock) from them, with no
// search and no calibration. The register port is idle. Counting clk_log rising edges from the
// release of rst_n:
//   edges 1, 2  the logic's two-flop reset synchroniser; upd rises at the falling edge after
//               edge 2 (code_reg loads C0/F0 there, before any slot)
//   edge 3      the first slot: the first tracking decision, one fine step of +-1
// Tracking takes one fine step per decision as long as fewer than 10 decisions in a row have the
// same sign (the 2-code step starts at the 10th); after lock K = 1 << KSEL. The loop bench starts
// code_reg at C0/F0 too (its transistor run), so the line carries the preset from the first
// reference edge and the first slot's decision already reflects it.
module dll_cosim #(
  parameter logic [5:0] C0   = 6'd8,
  parameter logic [5:0] F0   = 6'd32,
  parameter logic [1:0] KSEL = 2'd0,
  parameter logic [5:0] FCAL = 6'd23
) (
  input  logic        clk_log,
  input  logic        rst_n,
  input  logic        dec,
  output logic [8:0]  code_upd_fcode,   // code_bus[72:64] = {upd, fsub[1:0], fcode[5:0]}
  output logic [31:0] code_csel_hi,     // code_bus[63:32] = csel[63:32]
  output logic [31:0] code_csel_lo      // code_bus[31:0]  = csel[31:0]
);

  logic [72:0] code_bus;

  logic [63:0] csel;
  logic [5:0]  fcode;
  logic [1:0]  fsub;
  logic        upd, lock, lol;
  logic [15:0] rdata;

  dll_ctrl #(.C_RST(C0), .F_RST(F0), .FCAL_RST(FCAL), .CTRL_RST({8'd0, 1'b1, 1'b0, KSEL, 4'b0001})) u_dll (
    .clk_log(clk_log), .rst_n(rst_n), .dec(dec),
    .addr(4'h0), .wdata(16'h0000), .we(1'b0), .re(1'b0), .rdata(rdata),
    .csel(csel), .fcode(fcode), .fsub(fsub), .upd(upd), .lock(lock), .lol(lol)
  );

  assign code_bus = {upd, fsub, fcode, csel};
  assign {code_upd_fcode, code_csel_hi, code_csel_lo} = code_bus;

  // +vcd dumps the logic (u_dll and below) to dll_logic.vcd in the working folder, +vcd=FILE to
  // FILE, for its power at the run's activity (benches/logic_power.py, scope dll_cosim/u_dll).
  // Under d_cosim give "+vcd": ngspice's .model line takes an '=' inside sim_args for a parameter.
  // Without the plusarg nothing is dumped.
  string vcd;
  initial if ($test$plusargs("vcd")) begin
    if (!$value$plusargs("vcd=%s", vcd)) vcd = "dll_logic.vcd";
    $dumpfile(vcd);
    $dumpvars(0, u_dll);
  end

endmodule
