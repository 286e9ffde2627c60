// dll_ctrl: top of the deskew DLL logic (clock clk_log = f_ref / 8).
//
// Ports
//   clk_log            logic clock from div8
//   rst_n              reset, asynchronous assert; released through a two-flop synchroniser,
//                      so the first working edge is the third clk_log rising edge after release
//   dec                retimed detector decision (two-flop retimer on clk_log), 1 = leaf early
//   addr, wdata, we, re, rdata   register port (map in dll_regs)
//   csel[63:0]         coarse select, one-hot, adjacent two-hot for one update during a move
//   fcode[5:0]         fine code
//   upd                code update strobe for code_reg
//   lock, lol          lock and loss-of-lock flags
//
// Update cadence (the code_reg protocol). upd toggles on every clk_log edge (low out of reset).
// An update slot is an edge where upd is high: there upd falls and the codes may change. In the
// next cycle the codes stay still and upd is low; at the edge after it upd rises and stays high
// for the whole following cycle, codes still, while code_reg applies them; at its end comes the
// next slot. One code update every 2 clk_log cycles; every output is a flop. upd runs whether or
// not the codes changed. The first upd cycle starts at the first working edge, so code_reg loads
// the reset codes before any slot.
//
// Decision and latency. One decision is taken at each slot (with K = 1 the retimed decision
// present at that edge). A code written at slot k is applied by code_reg in the upd cycle that
// follows; the detector sees it within that cycle; the retimer's first flop takes it at slot k+1
// and its second one cycle later, so the decision at slot k+2 is the first that reflects it.
// In the sampled model's terms (codes[k+1] = logic(d[k]), d[k] = [e[k-L] < 0]) the loop has
// L = 1 update of delay, provided the detector output settles within one clk_log cycle of the
// rise of upd (8 reference periods: code_reg's wait for its window, the line and spine delay
// N*T, the detector). A coarse move adds one update in which no decision is taken (update 2 of
// the move), and a carry up lands its step on that second update, one update later than a
// step inside the fine range. The lock band of dll_lock uses L_LOCK (default 4, the plan's latency budget).
//
// After reset: the codes are the override register's reset values (C_RST, F_RST) with OVR set
// and tracking disabled; a register write enables tracking (TRK_EN = 1, OVR = 0).
//
// Not built yet: the start-up sequencer with its coarse search (dll_seq), the calibration of the
// carry point (dll_cal, with trim_fail), the gear and the 2-code step of dll_track. F_cal comes
// from its register meanwhile, and the coarse code from the override register.
module dll_ctrl #(
  parameter logic [5:0] C_RST    = 6'd8,    // coarse code out of reset
  parameter logic [5:0] F_RST    = 6'd32,   // fine code out of reset
  parameter logic [5:0] FCAL_RST = 6'd23,   // fine steps per coarse step (dll_regs)
  parameter logic [1:0] KSEL_RST = 2'd2,    // averaging K = 4 out of reset
  parameter int         L_LOCK   = 4        // lock band +-(L_LOCK + 1) fine steps
) (
  input  logic        clk_log,
  input  logic        rst_n,
  input  logic        dec,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  input  logic        re,
  output logic [15:0] rdata,
  output logic [63:0] csel,
  output logic [5:0]  fcode,
  output logic        upd,
  output logic        lock,
  output logic        lol
);

  // reset: asynchronous assert, synchronous release
  logic rs1, rst_i;
  always_ff @(posedge clk_log or negedge rst_n) begin
    if (!rst_n) begin
      rs1   <= 1'b0;
      rst_i <= 1'b0;
    end else begin
      rs1   <= 1'b1;
      rst_i <= rs1;
    end
  end

  // update cadence
  logic slot;
  always_ff @(posedge clk_log or negedge rst_i) begin
    if (!rst_i) upd <= 1'b0;
    else        upd <= ~upd;
  end
  assign slot = upd;

  logic              trk_en, freeze, ovr, run;
  logic [1:0]        ksel;
  logic [5:0]        ovr_c, ovr_f, fcal, live_c;
  logic              busy, at_end, res;
  logic signed [2:0] step;

  assign run = trk_en & ~freeze & ~ovr;

  dll_regs #(
    .C_RST(C_RST), .F_RST(F_RST), .FCAL_RST(FCAL_RST), .KSEL_RST(KSEL_RST)
  ) u_regs (
    .clk_log(clk_log), .rst_n(rst_i),
    .addr(addr), .wdata(wdata), .we(we), .re(re), .rdata(rdata),
    .trk_en(trk_en), .freeze(freeze), .ovr(ovr), .ksel(ksel),
    .ovr_c(ovr_c), .ovr_f(ovr_f), .fcal(fcal),
    .live_c(live_c), .live_f(fcode), .move(busy), .lock(lock), .lol(lol), .at_end(at_end)
  );

  dll_track u_track (
    .clk_log(clk_log), .rst_n(rst_i),
    .slot(slot), .run(run), .hold(busy), .dec(dec), .ksel(ksel),
    .res(res), .step(step)
  );

  dll_carry #(.C_RST(C_RST), .F_RST(F_RST)) u_carry (
    .clk_log(clk_log), .rst_n(rst_i),
    .slot(slot), .step_en(res), .step(step),
    .ovr(ovr), .ovr_c(ovr_c), .ovr_f(ovr_f), .fcal(fcal),
    .csel(csel), .fcode(fcode), .coarse(live_c), .busy(busy), .at_end(at_end)
  );

  dll_lock #(.L(L_LOCK)) u_lock (
    .clk_log(clk_log), .rst_n(rst_i),
    .slot(slot), .run(run), .frz(freeze & ~ovr), .res(res), .step(step), .at_end(at_end),
    .lock(lock), .lol(lol)
  );

endmodule
