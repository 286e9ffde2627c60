// dll_cal: calibration of the carry point F_cal, the number of fine steps in one coarse step
// (design document, Calibration; design review R6, R8, S3). It finds the loop's crossing to a
// quarter fine step at two adjacent coarse codes, open loop, and F_cal is their difference
// rounded to whole fine steps; a crossing outside the fine range raises trim_fail.
//
// All open loop: the loop does not track while it runs. Each trial walks the codes to a trial
// code (dll_carry's walk: fine moves of at most F_MAX codes, one coarse tap per move), waits
// L_WAIT updates after the codes stand there (L_WAIT >= the loop latency L, so every decision
// counted reflects the trial code), and takes the majority of the next 16 decisions: "early"
// (1) when more than 8 are ones, else "late" (0). Nothing is read from the bang-bang cycle
// (R6), so the result does not depend on the phase of the limit cycle at which it starts.
//
// Measurement of one crossing at a coarse code c (10 trials):
//   stride test  fine 63 (all banks on) must be late and fine 0 (all banks off) must be early,
//                else the crossing lies outside the fine range at c;
//   successive approximation, bank by bank from the largest: r = 0; for b = 5 .. 0 the trial
//                r | 2^b, kept when early. r is then the largest fine code that is early at c:
//                the crossing lies between r and r + 1;
//   sub-step     the same approximation carried on below the fine step with the fine line's
//                two calibration banks (half and quarter unit, on the last node, switched by
//                no one else; design review S3): s = 0; the trial (r, half), kept when early;
//                then (r, s | quarter), kept when early. The crossing in quarter steps is
//                q = 4 r + s: it lies between q / 4 and (q + 1) / 4 fine steps.
//   The sub-unit banks change in an update of their own, with the coarse and fine codes still
//   (dll_ctrl): a trial waits for them like for the codes (at_tgt covers both), and every other
//   trial and the return set them to 0.
// Sequence:
//   1. at c0 (the code given at start: the search's code, or the tracking code): the crossing
//      gives q0. If c0's stride test fails, the crossing lies one coarse step up (63 early) or
//      down (0 late) when the fine span exceeds a coarse step: c0 moves once that way and its
//      stride test is repeated (a tracking loop may stand at either end of the fine range).
//   2. at c1 = c0 + 1 when the whole code of q0 is at least 32, c0 - 1 otherwise (the other
//      way at the ends of the coarse range), where the crossing lies at q0 -+ 4 F: it gives q1.
//   3. D = q0 - q1 (c1 = c0 + 1) or q1 - q0 (c1 = c0 - 1), in quarter steps, and
//      F_cal = (D + 2) / 4 rounded down: D / 4 rounded to the nearest whole step (halves up).
//      It is written to the FCAL register when it is at least 2; a smaller or negative
//      difference (a line that does not move the right way) is a trim failure.
//   4. the codes return: to the code they left (calibration from the register), or, after the
//      search (cross = 1), to (c0, whole code of q0), the last early code at c0; then L_WAIT
//      more updates pass, so that the first decision of the tracking that follows reflects that
//      code, and done rises for one slot.
// trim_fail: a stride test that shows the crossing outside the fine range at c1, or at c0 after
// its one move, ends the measurement at once: trim_fail rises at that slot, F_cal keeps the
// register's value, and the codes return (step 4). trim_fail holds until a calibration ends
// with a result (it is cleared there). Bound: every trial takes at most 9 walk updates (8 fine
// moves of F_MAX from one end of the fine range to the other, one coarse move of one update),
// 1 update for the sub-unit banks, 1 update for its target to be set, L_WAIT waits and 16
// decisions: L_WAIT + 27. A stride test that fails ends it at the latest at the end of the 14th
// trial (2 stride trials at c0, 2 after its move, 8 approximation trials, 2 stride trials at
// c1): trim_fail within 14 (L_WAIT + 27) updates of the start, 434 at L_WAIT = 4. A difference
// below 2 (step 3) is found only after the last trial: trim_fail within 22 (L_WAIT + 27)
// updates, 682 at L_WAIT = 4.
// A calibration takes at most 22 trials (12 at c0 with its move, 10 at c1) and the return, at
// most 8 fine moves, two coarse moves of one update each (c1 may lie two taps from the code left
// when c0 moved) and the sub-unit update: 22 (L_WAIT + 27) + 11 + L_WAIT + 1 updates, 698 at
// L_WAIT = 4.
//
// Resolution (S3). Each crossing is found to a quarter step: with sub-unit banks of exactly a
// half and a quarter of the step at the crossing, q / 4 lies within the quarter step below the
// true crossing x, so D / 4 = (x0 - x1) + (e1 - e0) with e0, e1 in [0, 1/4): |D / 4 - F| < 1/4
// for the line's true coarse step F (a real number of fine steps, uniform near the crossings),
// and rounding to the whole step adds at most 1/2: |F_cal - F| < 3/4, and |F_cal - F| <= 1/2
// whenever D / 4 and F round the same way. A carry after calibration then moves the leaf by
// s + (F - F_cal), within (s - 3/4, s + 3/4), which leaves a quarter step of the 0..2 step
// allowance for the spread of the boundary steps (S3's budget). Banks that are not exactly a half
// and a quarter move the crossings by their error (the line bench prints their weights).
module dll_cal #(
  parameter int L_WAIT = 4    // updates waited at each trial code before counting decisions
) (
  input  logic       clk_log,
  input  logic       rst_n,
  input  logic       slot,       // this clk_log edge is an update slot
  input  logic       go,         // start at this slot (the codes stand still)
  input  logic [5:0] go_c,       // c0
  input  logic       go_cross,   // 1 after the search: end on the crossing (c0, f0)
  input  logic       active,     // the sequencer is in calibration (0 aborts)
  input  logic       run,        // active and not frozen: trials progress
  input  logic [5:0] live_c,     // the codes at start, to return to
  input  logic [5:0] live_f,
  input  logic       dec,        // retimed detector decision, 1 = leaf early
  input  logic       at_tgt,     // codes and sub-unit banks stand at (tgt_c, tgt_f, tgt_s)
  output logic [5:0] tgt_c,      // trial or return code
  output logic [5:0] tgt_f,
  output logic [1:0] tgt_s,      // sub-unit banks of the trial: [1] half, [0] quarter
  output logic       done,       // calibration ends at this slot
  output logic       trim_fail,
  output logic [7:0] f0,         // last calibration's crossings in quarter steps (CALRES)
  output logic [7:0] f1,
  output logic       fcal_we,    // write fcal_val to FCAL at this slot
  output logic [5:0] fcal_val
);

  localparam int CW = $clog2(L_WAIT + 17);
  // trials: stride tests, bits 5..0 of the fine code (2..7), then the half and quarter banks
  localparam logic [3:0] T_HI = 4'd0, T_LO = 4'd1, T_H = 4'd8, T_Q = 4'd9;

  logic          on_q;            // a calibration is running
  logic [1:0]    ph_q;            // 0: at c0, 1: at c1, 2: return
  logic [3:0]    tr_q;            // trial of the measurement
  logic          moved_q;         // c0 has moved once after a failed stride test
  logic          f0ok_q;          // f0 measured
  logic          cross_q;
  logic [5:0]    c0_q, c1_q, cc_q, r_q, rc_q, rf_q;
  logic [1:0]    s_q;             // sub-step result so far
  logic [CW-1:0] cnt_q;
  logic [4:0]    ones_q;

  logic [4:0]    ones_d;
  logic          maj, last;
  logic [5:0]    bitv, rr;
  logic [7:0]    qq;              // the crossing in quarter steps after the last trial
  logic [8:0]    dpos, dneg;      // D, both orders (bit 8: negative)
  logic [8:0]    dsel;
  logic [6:0]    fround;          // (D + 2) / 4

  // trial code
  always_comb begin
    bitv  = 6'd1 << (4'd7 - tr_q);
    tgt_c = cc_q;
    tgt_s = 2'b00;
    case (tr_q)
      T_HI:    tgt_f = 6'd63;
      T_LO:    tgt_f = 6'd0;
      T_H: begin
        tgt_f = r_q;
        tgt_s = 2'b10;
      end
      T_Q: begin
        tgt_f = r_q;
        tgt_s = {s_q[1], 1'b1};
      end
      default: tgt_f = r_q | bitv;
    endcase
    if (ph_q == 2'd2) begin
      tgt_s = 2'b00;
      if (cross_q && f0ok_q) begin
        tgt_c = c0_q;
        tgt_f = f0[7:2];
      end else begin
        tgt_c = rc_q;
        tgt_f = rf_q;
      end
    end
  end

  assign ones_d = ones_q + {4'd0, dec};
  assign maj    = ones_d > 5'd8;
  assign last   = (cnt_q == CW'(L_WAIT + 15));
  assign rr     = maj ? (r_q | bitv) : r_q;           // approximation after a fine-bit trial
  assign qq     = {r_q, s_q[1], maj};                   // after the quarter trial
  assign dpos   = {1'b0, f0} - {1'b0, qq};              // q0 - q1 (c1 = c0 + 1)
  assign dneg   = {1'b0, qq} - {1'b0, f0};              // q1 - q0 (c1 = c0 - 1)
  assign dsel   = (c1_q > c0_q) ? dpos : dneg;
  assign fround = 7'((dsel[7:0] + 9'd2) >> 2);

  always_comb begin
    done = 1'b0;
    if (on_q && run && at_tgt && ph_q == 2'd2 && cnt_q == CW'(L_WAIT)) done = 1'b1;
  end

  // Between calibrations nothing here changes (on_q, go and fcal_we low): the registers are
  // clocked through a gate open only while one starts, runs or writes its result (power row;
  // design review G3).
  logic clk_g;
  dll_cg u_cg (.clk(clk_log), .en(slot && (go || on_q || fcal_we)), .gclk(clk_g));

  always_ff @(posedge clk_g or negedge rst_n) begin
    if (!rst_n) begin
      on_q      <= 1'b0;
      ph_q      <= 2'd0;
      tr_q      <= T_HI;
      moved_q   <= 1'b0;
      f0ok_q    <= 1'b0;
      cross_q   <= 1'b0;
      c0_q      <= 6'd0;
      c1_q      <= 6'd0;
      cc_q      <= 6'd0;
      r_q       <= 6'd0;
      s_q       <= 2'b00;
      rc_q      <= 6'd0;
      rf_q      <= 6'd0;
      cnt_q     <= '0;
      ones_q    <= 5'd0;
      trim_fail <= 1'b0;
      f0        <= 8'd0;
      f1        <= 8'd0;
      fcal_we   <= 1'b0;
      fcal_val  <= 6'd0;
    end else if (slot) begin
      fcal_we <= 1'b0;
      if (go) begin
        on_q    <= 1'b1;
        ph_q    <= 2'd0;
        tr_q    <= T_HI;
        moved_q <= 1'b0;
        f0ok_q  <= 1'b0;
        cross_q <= go_cross;
        c0_q    <= go_c;
        cc_q    <= go_c;
        r_q     <= 6'd0;
        s_q     <= 2'b00;
        rc_q    <= live_c;
        rf_q    <= live_f;
        cnt_q   <= '0;
        ones_q  <= 5'd0;
        f0      <= 8'd0;
        f1      <= 8'd0;
      end else if (!active) begin
        on_q <= 1'b0;
      end else if (on_q && run && at_tgt) begin
        if (ph_q == 2'd2) begin
          // return: wait L_WAIT updates at the code, then done
          if (cnt_q == CW'(L_WAIT)) on_q <= 1'b0;
          else                      cnt_q <= cnt_q + 1'b1;
        end else if (cnt_q < CW'(L_WAIT)) begin
          cnt_q <= cnt_q + 1'b1;
        end else if (!last) begin
          cnt_q  <= cnt_q + 1'b1;
          ones_q <= ones_d;
        end else begin
          // the 16th decision: the trial's majority
          cnt_q  <= '0;
          ones_q <= 5'd0;
          case (tr_q)
            T_HI, T_LO: begin
              if ((tr_q == T_HI) ? !maj : maj) begin
                tr_q <= tr_q + 4'd1;
              end else if (ph_q == 2'd0 && !moved_q &&
                           ((tr_q == T_HI) ? (cc_q != 6'd63) : (cc_q != 6'd0))) begin
                // crossing one coarse step away: move c0 once and test again
                moved_q <= 1'b1;
                cc_q    <= (tr_q == T_HI) ? cc_q + 6'd1 : cc_q - 6'd1;
                c0_q    <= (tr_q == T_HI) ? cc_q + 6'd1 : cc_q - 6'd1;
                tr_q    <= T_HI;
              end else begin
                trim_fail <= 1'b1;
                ph_q      <= 2'd2;
              end
            end
            T_H: begin
              s_q  <= maj ? 2'b10 : 2'b00;
              tr_q <= T_Q;
            end
            T_Q: begin
              // last trial: the crossing at this code is qq (quarter steps)
              r_q  <= 6'd0;
              s_q  <= 2'b00;
              tr_q <= T_HI;
              if (ph_q == 2'd0) begin
                f0     <= qq;
                f0ok_q <= 1'b1;
                ph_q   <= 2'd1;
                if ((r_q[5] && cc_q != 6'd63) || cc_q == 6'd0) begin
                  c1_q <= cc_q + 6'd1;
                  cc_q <= cc_q + 6'd1;
                end else begin
                  c1_q <= cc_q - 6'd1;
                  cc_q <= cc_q - 6'd1;
                end
              end else begin
                f1   <= qq;
                ph_q <= 2'd2;
                if (!dsel[8] && fround >= 7'd2) begin
                  fcal_we   <= 1'b1;
                  fcal_val  <= fround[5:0];
                  trim_fail <= 1'b0;
                end else begin
                  trim_fail <= 1'b1;
                end
              end
            end
            default: begin
              // fine bits 5..0 (trials 2..7); after bit 0 the sub-step trials follow
              r_q  <= rr;
              tr_q <= tr_q + 4'd1;
            end
          endcase
        end
      end
    end
  end

endmodule
