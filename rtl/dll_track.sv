// dll_track: bang-bang fine tracking of the deskew DLL, with its gear and its 2-code step
// (design document, The loop; design review S4, R7). Each update slot's decision is a step of one
// fine code at K = 1, two after a run of same-sign decisions; after lock K decisions make a
// window whose majority is the step, and a slew drops the gear back to K = 1.
//
// One detector decision may be taken at each update slot (the clk_log edge at which the codes
// may change): dec = 1 means the far leaf is early, add delay. No decision is taken at the slot
// where dll_ctrl clears the calibration banks after a calibration left early (hold), or while
// tracking is not running (run = 0; every counter clears).
//
// Gear. K = 1 until lock (geared = 0), then K = 1 << ksel (1, 2, 4, 8) from the register.
//  K = 1: every decision taken is a step, + for 1, - for 0. The 2-code step: a run of
//         same-sign decisions at K = 1 is counted; from the (N2 + 1)-th decision of the run on
//         (after N2 = 9 same-sign decisions) the step is 2 fine codes, until a decision of the
//         other sign ends the run (its own step is 1). This holds before lock and in a slew
//         after lock.
//  K > 1: K decisions make a window; at its last decision the step is the majority (more ones:
//         +1, more zeros: -1, a tie: no step). After each step the decisions of the next
//         L_WAIT slots are ignored, so that the next window sees only decisions taken after the
//         step has reached the detector (L_WAIT >= the loop latency L). The next full window
//         then decides the gear: if it repeats that step's sign, the loop is slewing and K
//         drops to 1 (that window's step is taken, and the decisions from the next slot on are
//         steps of K = 1, with the 2-code step after N2 of them); a tie or the other sign keeps
//         K. In the slew, the first decision of the other sign restores K = 1 << ksel: its step
//         (1 code) is taken and L_WAIT decisions are ignored after it, as after any step at K.
//  ksel = 0 after lock is K = 1 throughout: no window, no ignored decisions, the 2-code step as
//         above.
// A change of ksel while a window is open closes it at the next decision when it already holds
// K decisions (majority over the decisions it holds).
//
// Latency. At K = 1 a loop with L updates of latency dithers over L + 1/2 fine steps either side
// of its crossing, in same-sign runs of 2 L + 1 decisions: 5 at L = 2, 7 at L = 3, 9 at L = 4.
// N2 = 9 = 2 L + 1 at L = 4, the largest latency the search and calibration wait for
// (L_WAIT = 4), so the 2-code step (from the 10th) stays out of every dither up to L = 4
// (design review B2: with 8 it entered the dither at L = 4; with 10 the supply step at ss
// passed the row's 60 ps).
//
// Outputs: res = 1 at a slot where a step is taken (step = -2..+2, never 0 with res = 1 at
// K = 1; 0 for a tie at K > 1). dll_carry applies the step at the same slot edge.
module dll_track #(
  parameter int L_WAIT = 4,   // decisions ignored after a step at K > 1
  parameter int N2     = 9    // same-sign decisions at K = 1 before the 2-code step
) (
  input  logic              clk_log,
  input  logic              rst_n,   // asynchronous assert, released synchronously upstream
  input  logic              slot,    // this clk_log edge is an update slot
  input  logic              run,     // fine tracking (acquisition or track), not frozen
  input  logic              hold,    // the calibration banks clear at this slot: no decision
  input  logic              geared,  // lock: K from the register, else K = 1
  input  logic              dec,     // retimed detector decision, 1 = leaf early
  input  logic [1:0]        ksel,    // K = 1 << ksel after lock
  output logic              res,     // a window (K = 1: a decision) completes at this slot
  output logic signed [2:0] step     // its step: -2..+2
);

  localparam int IW = $clog2(L_WAIT + 1) + 1;
  localparam int RW = $clog2(N2 + 2);

  logic [3:0]    n_q, s_q;             // decisions taken and ones counted in the open window
  logic [IW-1:0] ign_q;                // decisions still to ignore after a step at K > 1
  logic          chk_q, chk_up_q;      // a step was taken at K > 1, and its sign
  logic          slew_q, slew_up_q;    // gear dropped to K = 1 after lock, and the slew's sign
  logic [RW-1:0] run_q;                // same-sign decisions in a row at K = 1
  logic          run_up_q;             // their sign

  logic [3:0]    n_d, s_d, k;
  logic [4:0]    twice_s;
  logic [IW-1:0] ign_d;
  logic          chk_d, chk_up_d, slew_d, slew_up_d, run_up_d;
  logic [RW-1:0] run_d;
  logic          take, k1, up;
  logic [1:0]    mag;

  always_comb begin
    k       = 4'd1 << ksel;
    take    = slot & run & ~hold;
    k1      = ~geared | slew_q | (ksel == 2'd0);
    up      = dec;
    n_d     = n_q;
    s_d     = s_q;
    ign_d   = ign_q;
    chk_d   = chk_q;
    chk_up_d = chk_up_q;
    slew_d  = slew_q;
    slew_up_d = slew_up_q;
    run_d   = run_q;
    run_up_d = run_up_q;
    res     = 1'b0;
    step    = 3'sd0;
    mag     = 2'd1;
    twice_s = 5'd0;
    if (take) begin
      if (k1) begin
        // K = 1: one decision, one step; the 2-code step after N2 same-sign decisions
        if (run_q != '0 && run_up_q == up)
          run_d = (run_q == RW'(N2 + 1)) ? run_q : run_q + 1'b1;
        else
          run_d = RW'(1);
        run_up_d = up;
        mag      = (run_d > RW'(N2)) ? 2'd2 : 2'd1;
        res      = 1'b1;
        step     = up ? $signed({1'b0, mag}) : -$signed({1'b0, mag});
        if (geared && slew_q && up != slew_up_q) begin
          // a sign change ends the slew: K from the register again
          slew_d   = 1'b0;
          run_d    = '0;
          ign_d    = IW'(L_WAIT);
          chk_d    = 1'b1;
          chk_up_d = up;
        end
      end else if (ign_q != '0) begin
        ign_d = ign_q - 1'b1;
      end else begin
        n_d     = n_q + 4'd1;
        s_d     = s_q + {3'd0, dec};
        twice_s = {s_d, 1'b0};
        if (n_d >= k) begin
          res = 1'b1;
          n_d = 4'd0;
          s_d = 4'd0;
          if (twice_s > {1'b0, n_q + 4'd1}) begin
            step = 3'sd1;
          end else if (twice_s < {1'b0, n_q + 4'd1}) begin
            step = -3'sd1;
          end
          if (step == 3'sd0) begin
            chk_d = 1'b0;
          end else if (chk_q && chk_up_q == (step > 3'sd0)) begin
            // the next full window repeats the step's sign: slew at K = 1
            slew_d    = 1'b1;
            slew_up_d = (step > 3'sd0);
            chk_d     = 1'b0;
            run_d     = '0;
          end else begin
            chk_d    = 1'b1;
            chk_up_d = (step > 3'sd0);
            ign_d    = IW'(L_WAIT);
          end
        end
      end
    end
  end

  always_ff @(posedge clk_log or negedge rst_n) begin
    if (!rst_n) begin
      n_q       <= 4'd0;
      s_q       <= 4'd0;
      ign_q     <= '0;
      chk_q     <= 1'b0;
      chk_up_q  <= 1'b0;
      slew_q    <= 1'b0;
      slew_up_q <= 1'b0;
      run_q     <= '0;
      run_up_q  <= 1'b0;
    end else if (slot) begin
      if (!run) begin
        n_q       <= 4'd0;
        s_q       <= 4'd0;
        ign_q     <= '0;
        chk_q     <= 1'b0;
        slew_q    <= 1'b0;
        run_q     <= '0;
      end else begin
        run_q    <= run_d;
        run_up_q <= run_up_d;
        if (!geared) begin
          // before lock: K = 1, no window, no gear state
          n_q    <= 4'd0;
          s_q    <= 4'd0;
          ign_q  <= '0;
          chk_q  <= 1'b0;
          slew_q <= 1'b0;
        end else begin
          n_q       <= n_d;
          s_q       <= s_d;
          ign_q     <= ign_d;
          chk_q     <= chk_d;
          chk_up_q  <= chk_up_d;
          slew_q    <= slew_d;
          slew_up_q <= slew_up_d;
        end
      end
    end
  end

endmodule
