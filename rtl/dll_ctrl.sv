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
//   upd                code update strobe for code_reg: high in the second half of every clk_log
//                      cycle out of reset
//   lock, lol          lock and loss-of-lock flags
//
// Update cadence (the code_reg protocol). One code update per clk_log cycle. Every clk_log
// rising edge out of reset is an update slot: there the codes may change and upd falls. upd rises
// at the falling edge half a cycle later (4 reference periods at f_ref / 8) and stays high for the
// rest of the cycle, codes still, while code_reg applies them (its update pulse starts on the
// first tap0 fall after upd rises and lasts two reference periods). upd runs whether or not the
// codes changed. upd is the XOR of a rising-edge and a falling-edge toggle flop: at any instant
// only one of them changes, so upd has no glitch. The first upd half-cycle comes right after the
// reset synchroniser releases (before the first slot), so code_reg loads the reset codes before
// any slot.
//
// Decision and latency. One decision is taken at each slot (with K = 1 the retimed decision
// present at that edge). A code written at slot k is applied by code_reg in the second half of
// cycle k; the next reference edge carries it to the leaf, N periods later, and the detector
// decides. The retimer's first flop takes that decision at slot k+1 when it has settled by then,
// its second flop at slot k+2, and the decision the logic takes at slot k+3 is the first that
// reflects it: in the sampled model's terms (codes[k+1] = logic(d[k]), d[k] = [e[k-L] < 0]) the
// loop has L = 2 updates of delay (one more if the detector settles after slot k+1). A coarse
// move adds one update in which no decision is taken (update 2 of the move), and a carry up lands
// its step on that second update.
// The lock band of dll_lock uses L_LOCK (default 4, the plan's latency budget).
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

  // update cadence: a slot at every working rising edge; upd high from the falling edge to the
  // next rising edge (tg_p toggles at rising edges, tg_n copies its inverse at falling edges)
  logic slot, tg_p, tg_n;
  always_ff @(posedge clk_log or negedge rst_i) begin
    if (!rst_i) tg_p <= 1'b0;
    else        tg_p <= ~tg_p;
  end
  always_ff @(negedge clk_log or negedge rst_i) begin
    if (!rst_i) tg_n <= 1'b0;
    else        tg_n <= ~tg_p;
  end
  assign upd  = tg_p ^ tg_n;
  assign slot = 1'b1;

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
