// dll_ctrl: top of the deskew DLL logic (clock clk_log = f_ref / 8). It makes one code update
// a clk_log cycle for code_reg: at each update slot it takes the retimed detector decision, the
// sequencer's state chooses who moves the codes (a walk, the calibration or fine tracking), and
// dll_carry makes that update of exactly one kind (design document, The loop).
//
// Ports
//   clk_log            logic clock from div8
//   rst_n              reset, asynchronous assert; released through a two-flop synchroniser,
//                      so the first working edge is the third clk_log rising edge after release
//   dec                retimed detector decision (two-flop retimer on clk_log), 1 = leaf early
//   addr, wdata, we, re, rdata   register port (map in dll_regs)
//   csel[63:0]         coarse select, one-hot at every update
//   fcode[5:0]         fine code
//   fsub[1:0]          the fine line's calibration banks ([1] half unit, [0] quarter unit):
//                      set only during a calibration's sub-step trials, 0 otherwise
//   upd                code update strobe for code_reg: high in the second half of every clk_log
//                      cycle out of reset
//   lock, lol          lock and loss-of-lock flags
//
// Blocks: dll_regs (register port), dll_seq (sequencer and coarse search), dll_cal
// (calibration of F_cal), dll_track (fine tracking with the gear and the 2-code step),
// dll_carry (live codes: steps with carry and borrow, walks to targets), dll_lock (lock and
// loss of lock); in simulation dll_kind_chk checks the kind of every update.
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
// Who moves the codes at a slot (dll_seq's state):
//   override        walk to OVR_CODE
//   search          walk to (search code, 32)
//   calibrate       walk to dll_cal's trial or return code
//   acquire, track  dll_track's step, with carry or borrow
//   idle, frozen, a failed search: no change
// Every update is of one kind (dll_carry): a fine move of at most F_MAX = 8 codes, a coarse
// move of one tap with the fine code unchanged, or a carry or borrow of net 1-2 fine steps,
// each in one update with csel one-hot before and after it.
// The calibration banks (fsub) change in an update of their own, with the coarse and fine codes
// still: during a calibration once the codes stand at the trial code (the trial waits for both);
// outside a calibration (one left early) they are cleared at the first update with FREEZE not in
// force (it holds them like the other codes), and that update moves nothing else.
//
// Decision and latency. One decision is taken at each slot (the retimed decision present at that
// edge). A code written at slot k is applied by code_reg in the second half of cycle k: upd rises
// at the falling edge and reaches code_reg after the logic's clock tree and upd's clock-to-output
// (up to 2.6 ns at ss by OpenSTA on the synthesised logic); the next reference edge after
// code_reg's capture carries it to the leaf, N periods later, and the detector decides. The
// retimer's first flop takes that decision at clk_log's falling edge in cycle k+1, its second flop
// at slot k+2, and the decision the logic takes at slot k+3 is the first that reflects it: in the
// sampled model's terms (codes[k+1] = logic(d[k]), d[k] = [e[k-L] < 0]) the loop has L = 2
// updates of delay. (With the first flop on the rising edge of slot k+1 the logic's delay put
// the decision one slot later at ss: L = 3.) A carry or a borrow is one update like a fine move,
// so a decision is taken at every slot of tracking (but the one where the calibration banks are
// cleared). The loop bench measures L = 2 at tt, ss and ff, at 800 and at 600 MHz, with the
// logic's delay on its outputs: the lock band of dll_lock is +-(L_LOCK + 1) with L_LOCK = 2 (a
// loop with L = 2 dithers over 2 L + 1 = 5 codes, inside the band's span of 6), and after a step
// at K > 1 dll_track ignores L_GEAR = L = 2 decisions: the first decision of the next window is
// the first that reflects the step. A latency one longer than L costs nothing that matters: the
// window's first decision then answers the code before the step, and in a dither the other
// three outvote it (no false slew); at L + 2 a dither window ties (no step). The search and the
// calibration wait L_WAIT = 4 updates at each code, enough for a latency of up to 4. (With
// L_GEAR = 4 a supply ramp at ss that starts just after a dither step held the gear at K = 4 for
// 16 updates and the skew reached 66.5 ps in the logic bench; with 3 the model bench's step,
// with the lock point at eight places within a fine step, reached 62.8 ps on its own ss table
// (where one place read 48.7); with 2, 47.1 ps on that table: failure note
// supply-step-lock-point.)
//
// After reset: the codes are the override register's reset values (C_RST, F_RST), and CTRL takes
// CTRL_RST: with the product's value (EN = 1, KSEL = 2) the sequencer starts the search at the
// first slot; with OVR set the codes hold until a register write.
module dll_ctrl #(
  parameter logic [5:0]  C_RST    = 6'd8,       // coarse code out of reset
  parameter logic [5:0]  F_RST    = 6'd32,      // fine code out of reset
  parameter logic [5:0]  FCAL_RST = 6'd23,      // fine steps per coarse step (dll_regs)
  parameter logic [15:0] CTRL_RST = 16'h0021,   // CTRL out of reset: EN = 1, KSEL = 2 (K = 4)
  parameter logic [5:0]  CLO_RST  = 6'd3,       // search: first coarse code
  parameter logic [5:0]  CHI_RST  = 6'd4,       // search: taps to leave above the found code
  parameter int          L_LOCK   = 2,          // lock band +-(L_LOCK + 1) fine steps
  parameter int          L_WAIT   = 4,          // updates waited at a code before deciding
  parameter int          L_GEAR   = 2,          // decisions ignored after a step at K > 1 (= L)
  parameter int          F_MAX    = 8           // largest fine move of one update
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
  output logic [1:0]  fsub,
  output logic        upd,
  output logic        lock,
  output logic        lol
);

  localparam logic [2:0] S_SEARCH = 3'd1, S_CAL = 3'd2, S_OVR = 3'd5;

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

  // registers
  logic              en, freeze, ovr, track_only, cal_req;
  logic [1:0]        ksel;
  logic [5:0]        ovr_c, ovr_f, fcal, c_lo, c_hi;
  // sequencer
  logic [2:0]        state;
  logic [5:0]        srch_c, cal_c0;
  logic              srch_walk, search_fail, cal_go, cal_cross, cal_active, cal_run;
  logic              trk_run, frz, lk_clr;
  // calibration
  logic [5:0]        cal_c, cal_f, cal_fcal;
  logic [7:0]        cal_f0, cal_f1;
  logic [1:0]        cal_s;
  logic              cal_done, trim_fail, cal_we, cal_at;
  // calibration banks
  logic              sub_set, sub_clr;
  // codes
  logic [5:0]        live_c, w_c, w_f;
  logic              walk, at_end, at_tgt;
  // tracking
  logic              res, loss;
  logic signed [2:0] step;

  dll_regs #(
    .C_RST(C_RST), .F_RST(F_RST), .FCAL_RST(FCAL_RST), .CTRL_RST(CTRL_RST),
    .CLO_RST(CLO_RST), .CHI_RST(CHI_RST)
  ) u_regs (
    .clk_log(clk_log), .rst_n(rst_i),
    .addr(addr), .wdata(wdata), .we(we), .re(re), .rdata(rdata),
    .en(en), .freeze(freeze), .ovr(ovr), .ksel(ksel), .cal_req(cal_req),
    .track_only(track_only), .ovr_c(ovr_c), .ovr_f(ovr_f), .fcal(fcal),
    .c_lo(c_lo), .c_hi(c_hi),
    .cal_we(cal_we), .cal_fcal(cal_fcal), .cal_f0(cal_f0), .cal_f1(cal_f1),
    .live_c(live_c), .live_f(fcode), .live_s(fsub), .lock(lock), .lol(lol), .at_end(at_end),
    .trim_fail(trim_fail), .search_fail(search_fail), .state(state)
  );

  dll_seq #(.L_WAIT(L_WAIT)) u_seq (
    .clk_log(clk_log), .rst_n(rst_i), .slot(slot),
    .en(en), .freeze(freeze), .ovr(ovr), .track_only(track_only), .cal_req(cal_req),
    .c_lo(c_lo), .c_hi(c_hi),
    .dec(dec), .at_tgt(at_tgt), .live_c(live_c), .lock(lock), .loss(loss),
    .cal_done(cal_done),
    .state(state), .srch_c(srch_c), .srch_walk(srch_walk), .search_fail(search_fail),
    .cal_go(cal_go), .cal_c0(cal_c0), .cal_cross(cal_cross), .cal_active(cal_active),
    .cal_run(cal_run), .trk_run(trk_run), .frz(frz), .lk_clr(lk_clr)
  );

  dll_cal #(.L_WAIT(L_WAIT)) u_cal (
    .clk_log(clk_log), .rst_n(rst_i), .slot(slot),
    .go(cal_go), .go_c(cal_c0), .go_cross(cal_cross), .active(cal_active), .run(cal_run),
    .live_c(live_c), .live_f(fcode), .dec(dec), .at_tgt(cal_at),
    .tgt_c(cal_c), .tgt_f(cal_f), .tgt_s(cal_s), .done(cal_done), .trim_fail(trim_fail),
    .f0(cal_f0), .f1(cal_f1), .fcal_we(cal_we), .fcal_val(cal_fcal)
  );

  // walk target and enable by state
  always_comb begin
    case (state)
      S_OVR: begin
        walk = 1'b1;
        w_c  = ovr_c;
        w_f  = ovr_f;
      end
      S_SEARCH: begin
        walk = srch_walk;
        w_c  = srch_c;
        w_f  = 6'd32;
      end
      S_CAL: begin
        walk = cal_run;
        w_c  = cal_c;
        w_f  = cal_f;
      end
      default: begin
        walk = 1'b0;
        w_c  = live_c;
        w_f  = fcode;
      end
    endcase
  end

  // calibration banks: in calibration they follow the trial once the codes stand at its code
  // (so that update changes nothing else); a calibration left early leaves them to be cleared
  // at the first update not frozen, which then holds every other change: no walk, and no
  // tracking decision (dll_track holds, so dll_lock sees no step that was not applied)
  assign sub_set = (state == S_CAL) && cal_run && at_tgt && (fsub != cal_s);
  assign sub_clr = (state != S_CAL) && (fsub != 2'b00) && !frz;
  assign cal_at  = at_tgt && (fsub == cal_s);
  always_ff @(posedge clk_log or negedge rst_i) begin
    if (!rst_i)            fsub <= 2'b00;
    else if (slot) begin
      if (sub_set)         fsub <= cal_s;
      else if (sub_clr)    fsub <= 2'b00;
    end
  end

  dll_track #(.L_WAIT(L_GEAR)) u_track (
    .clk_log(clk_log), .rst_n(rst_i),
    .slot(slot), .run(trk_run), .hold(sub_clr), .geared(lock), .dec(dec), .ksel(ksel),
    .res(res), .step(step)
  );

  dll_carry #(.C_RST(C_RST), .F_RST(F_RST), .F_MAX(F_MAX)) u_carry (
    .clk_log(clk_log), .rst_n(rst_i), .slot(slot),
    .walk(walk && !sub_clr), .w_c(w_c), .w_f(w_f), .step_en(res), .step(step), .fcal(fcal),
    .csel(csel), .fcode(fcode), .coarse(live_c), .at_end(at_end), .at_tgt(at_tgt)
  );

  dll_lock #(.L(L_LOCK)) u_lock (
    .clk_log(clk_log), .rst_n(rst_i),
    .slot(slot), .run(trk_run), .hold(frz), .clr(lk_clr), .res(res), .step(step),
    .at_end(at_end), .lock(lock), .lol(lol), .loss(loss)
  );

`ifndef SYNTHESIS
  // the checker holds the design's F_MAX = 8 of its own, whatever F_MAX is set to here
  dll_kind_chk u_chk (
    .clk_log(clk_log), .rst_n(rst_i), .csel(csel), .fcode(fcode), .fsub(fsub), .fcal(fcal)
  );
`endif

endmodule
