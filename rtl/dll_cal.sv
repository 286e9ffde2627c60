// dll_cal: calibration of the carry point F_cal, the number of fine steps in one coarse step
// (architecture, section 4; design review R6, R8, S3).
//
// All open loop: the loop does not track while it runs. Each trial walks the codes to a trial
// code (dll_carry's walk: fine moves of at most F_MAX codes, one coarse tap per move), waits
// L_WAIT updates after the codes stand there (L_WAIT >= the loop latency L, so every decision
// counted reflects the trial code), and takes the majority of the next 16 decisions: "early"
// (1) when more than 8 are ones, else "late" (0). Nothing is read from the bang-bang cycle
// (R6), so the result does not depend on the phase of the limit cycle at which it starts.
//
// Measurement of one crossing at a coarse code c (8 trials):
//   stride test  fine 63 (all banks on) must be late and fine 0 (all banks off) must be early,
//                else the crossing lies outside the fine range at c;
//   successive approximation, bank by bank from the largest: r = 0; for b = 5 .. 0 the trial
//                r | 2^b, kept when early. The result r is the largest fine code that is early
//                at c: the crossing lies between r and r + 1.
// Sequence:
//   1. at c0 (the code given at start: the search's code, or the tracking code): the crossing
//      gives f0. If c0's stride test fails, the crossing lies one coarse step up (63 early) or
//      down (0 late) when the fine span exceeds a coarse step: c0 moves once that way and its
//      stride test is repeated (a tracking loop may stand at either end of the fine range).
//   2. at c1 = c0 + 1 when f0 >= 32, c0 - 1 when f0 < 32 (the other way at the ends of the
//      coarse range), where the crossing lies at f0 -+ F: it gives f1.
//   3. F_cal = f0 - f1 (c1 = c0 + 1) or f1 - f0 (c1 = c0 - 1). It is written to the FCAL
//      register when it is at least 2; a smaller or negative difference (a line that does not
//      move the right way) is a trim failure.
//   4. the codes return: to the code they left (calibration from the register), or, after the
//      search (cross = 1), to (c0, f0), the crossing just found, when f0 was measured; then
//      L_WAIT more updates pass, so that the first decision of the tracking that follows
//      reflects that code, and done rises for one slot.
// trim_fail: a stride test that shows the crossing outside the fine range at c1, or at c0 after
// its one move, ends the measurement at once: trim_fail rises at that slot, F_cal keeps the
// register's value, and the codes return (step 4). trim_fail holds until a calibration ends
// with a result (it is cleared there). Bound: every trial takes at most 10 walk updates (8 fine
// moves of F_MAX from one end of the fine range to the other, one coarse move of 2 updates),
// 1 update for its target to be set, L_WAIT waits and 16 decisions. A stride test that fails
// ends it at the latest at the end of the 12th trial (2 stride trials at c0, 2 after its move,
// 6 approximation trials, 2 stride trials at c1): trim_fail within 12 (L_WAIT + 27) updates of
// the start, 372 at L_WAIT = 4. A difference below 2 (step 3) is found only after the last
// trial: trim_fail within 18 (L_WAIT + 27) updates, 558 at L_WAIT = 4.
// A calibration takes at most 18 trials (10 at c0 with its move, 8 at c1) and the return, at
// most 8 fine moves and two coarse moves (c1 may lie two taps from the code left when c0 moved):
// 18 (L_WAIT + 27) + 12 + L_WAIT + 1 updates, 575 at L_WAIT = 4.
//
// Resolution (S3). A crossing is found to one fine step: it lies in (r, r + 1]. With the line's
// true coarse step F (a real number of fine steps, uniform near the two crossings), the
// crossings at c0 and c1 lie exactly F apart, so F_cal = |f0 - f1| is floor(F) or ceil(F):
// |F_cal - F| < 1, and F_cal = F exactly when F is a whole number. Which of the two it is
// depends on where the crossing lies within a fine step: at a fraction p of F between the two
// whole numbers, F_cal = ceil(F) for a share p of the phases. The carry's step after
// calibration is then s + (F - F_cal), within (s - 1, s + 1). The +-0.5 of architecture,
// section 4, needs each crossing to half a step: the fine codes give no sub-step position
// (each reference edge sees one whole code, and the decision at a code is the same every time
// when the detector has no noise), so that needs a half-unit calibration bank in the fine line;
// with a detector whose decisions near the crossing are spread by noise over more than a step,
// a count of ones would place the crossing within the step, which this block does not use.
module dll_cal #(
  parameter int L_WAIT = 4    // updates waited at each trial code before counting decisions
) (
  input  logic       clk_log,
  input  logic       rst_n,
  input  logic       slot,       // this clk_log edge is an update slot
  input  logic       go,         // start at this slot (codes stand still, no move in progress)
  input  logic [5:0] go_c,       // c0
  input  logic       go_cross,   // 1 after the search: end on the crossing (c0, f0)
  input  logic       active,     // the sequencer is in calibration (0 aborts)
  input  logic       run,        // active and not frozen: trials progress
  input  logic [5:0] live_c,     // the codes at start, to return to
  input  logic [5:0] live_f,
  input  logic       dec,        // retimed detector decision, 1 = leaf early
  input  logic       at_tgt,     // codes stand at (tgt_c, tgt_f)
  output logic [5:0] tgt_c,      // trial or return code
  output logic [5:0] tgt_f,
  output logic       done,       // calibration ends at this slot
  output logic       trim_fail,
  output logic [5:0] f0,         // last calibration's crossings (CALRES)
  output logic [5:0] f1,
  output logic       fcal_we,    // write fcal_val to FCAL at this slot
  output logic [5:0] fcal_val
);

  localparam int CW = $clog2(L_WAIT + 17);
  localparam logic [2:0] T_HI = 3'd0, T_LO = 3'd1;   // stride trials; 2..7: bits 5..0

  logic          on_q;            // a calibration is running
  logic [1:0]    ph_q;            // 0: at c0, 1: at c1, 2: return
  logic [2:0]    tr_q;            // trial of the measurement
  logic          moved_q;         // c0 has moved once after a failed stride test
  logic          f0ok_q;          // f0 measured
  logic          cross_q;
  logic [5:0]    c0_q, c1_q, cc_q, r_q, rc_q, rf_q;
  logic [CW-1:0] cnt_q;
  logic [4:0]    ones_q;

  logic [4:0]    ones_d;
  logic          maj, last;
  logic [5:0]    bitv, rr;
  logic [6:0]    dpos, dneg;

  // trial code
  always_comb begin
    bitv = 6'd1 << (3'd7 - tr_q);
    tgt_c = cc_q;
    case (tr_q)
      T_HI:    tgt_f = 6'd63;
      T_LO:    tgt_f = 6'd0;
      default: tgt_f = r_q | bitv;
    endcase
    if (ph_q == 2'd2) begin
      if (cross_q && f0ok_q) begin
        tgt_c = c0_q;
        tgt_f = f0;
      end else begin
        tgt_c = rc_q;
        tgt_f = rf_q;
      end
    end
  end

  assign ones_d = ones_q + {4'd0, dec};
  assign maj    = ones_d > 5'd8;
  assign last   = (cnt_q == CW'(L_WAIT + 15));
  assign rr     = maj ? (r_q | bitv) : r_q;          // approximation after this trial
  assign dpos   = {1'b0, f0} - {1'b0, rr};             // f0 - f1 (c1 = c0 + 1)
  assign dneg   = {1'b0, rr} - {1'b0, f0};             // f1 - f0 (c1 = c0 - 1)

  always_comb begin
    done = 1'b0;
    if (on_q && run && at_tgt && ph_q == 2'd2 && cnt_q == CW'(L_WAIT)) done = 1'b1;
  end

  always_ff @(posedge clk_log or negedge rst_n) begin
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
      rc_q      <= 6'd0;
      rf_q      <= 6'd0;
      cnt_q     <= '0;
      ones_q    <= 5'd0;
      trim_fail <= 1'b0;
      f0        <= 6'd0;
      f1        <= 6'd0;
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
        rc_q    <= live_c;
        rf_q    <= live_f;
        cnt_q   <= '0;
        ones_q  <= 5'd0;
        f0      <= 6'd0;
        f1      <= 6'd0;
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
                tr_q <= tr_q + 3'd1;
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
            3'd7: begin
              // last bit: the crossing at this code is rr
              r_q  <= 6'd0;
              tr_q <= T_HI;
              if (ph_q == 2'd0) begin
                f0     <= rr;
                f0ok_q <= 1'b1;
                ph_q   <= 2'd1;
                if ((rr[5] && cc_q != 6'd63) || cc_q == 6'd0) begin
                  c1_q <= cc_q + 6'd1;
                  cc_q <= cc_q + 6'd1;
                end else begin
                  c1_q <= cc_q - 6'd1;
                  cc_q <= cc_q - 6'd1;
                end
              end else begin
                f1   <= rr;
                ph_q <= 2'd2;
                if (c1_q > c0_q) begin
                  if (!dpos[6] && dpos[5:0] >= 6'd2) begin
                    fcal_we   <= 1'b1;
                    fcal_val  <= dpos[5:0];
                    trim_fail <= 1'b0;
                  end else begin
                    trim_fail <= 1'b1;
                  end
                end else begin
                  if (!dneg[6] && dneg[5:0] >= 6'd2) begin
                    fcal_we   <= 1'b1;
                    fcal_val  <= dneg[5:0];
                    trim_fail <= 1'b0;
                  end else begin
                    trim_fail <= 1'b1;
                  end
                end
              end
            end
            default: begin
              r_q  <= rr;
              tr_q <= tr_q + 3'd1;
            end
          endcase
        end
      end
    end
  end

endmodule
