// dll_carry: live coarse and fine codes of the deskew DLL: tracking steps with the glitch-free
// carry and borrow, and walks to a target code, every update of one kind (design document, Code
// changes). A step past the fine range becomes a carry or borrow whose net change is the step
// itself; any larger target is walked in fine moves of at most F_MAX and coarse moves of one tap.
//
// Codes. c is the coarse tap that the rising edge follows, f the fine code. The line's delay is
// D(c, f) = D0 + c * Dc + f * Df with Dc = F_cal * Df (F_cal from the register, set by the
// calibration). A tracking step s (-2..+2 fine codes) is applied as one register update:
//   f + s in 0..63 : f <= f + s                                      (a fine move)
//   f + s > 63     : coarse + 1 and fine f + s - F_cal                (a carry)
//   f + s < 0      : coarse - 1 and fine f + s + F_cal                (a borrow)
// so that D(c + 1, f + s - F_cal) = D(c, f + s): the step in delay is s fine steps across the
// boundary as inside it (a carry from (c, 63) with s = +1 lands on (c + 1, 64 - F_cal), a borrow
// from (c, 0) with s = -1 on (c - 1, F_cal - 1)). At the ends of the range (c = 63 going up,
// c = 0 going down) the fine code saturates at 63 or 0 and at_end reports it.
//
// Kinds of update (design review D4, P2). Every update is exactly one
// of: no change; a fine move of at most F_MAX codes with the coarse select unchanged; a coarse
// move of one tap with the fine code unchanged; a carry or a borrow, whose net change in delay
// is 1-2 fine steps. Never mixed. dll_kind_chk asserts it in simulation on every update.
//
// Coarse select. csel is one-hot at every update: onehot(c). A coarse move, a carry and a borrow
// are each one update, in which the select moves from tap c to the adjacent tap and (for a carry
// or a borrow) the fine code changes with it. code_reg makes the new select and breaks the old
// one inside one window where both taps are high, and applies the fine code to the edge that
// carries the coarse change (one capture, one edge: design document, Code changes), so one
// reference edge sees the whole old code and the next the whole new one; no state lasts across
// updates, and a move is never in progress between slots.
//
// Walks. With walk = 1 the codes go to (w_c, w_f): first the fine code, in moves of at most
// F_MAX codes with the coarse select unchanged; then the coarse code, one tap an update with the
// fine code unchanged. Jumping between far-apart taps is never glitch-free (the window where both
// taps are high closes as they move apart), and a fine jump of more than F_MAX codes moves one
// reference edge by more than the 40 ps budget at ss, so every target (override, search,
// calibration trial, return, restart) is reached this way. The target may change at any update;
// the walk follows it from the present codes. at_tgt = 1 when the codes stand at (w_c, w_f).
//
// Priority at an update: a walk, then a tracking step, else no change.
//
// Timing. All outputs are registers that change only at an update slot edge (slot = 1 at that
// clk_log edge); dll_ctrl spaces the slots so that codes then stay still through the upd cycle.
module dll_carry #(
  parameter logic [5:0] C_RST = 6'd8,   // coarse code out of reset
  parameter logic [5:0] F_RST = 6'd32,  // fine code out of reset
  parameter int         F_MAX = 8       // largest fine move of one update
) (
  input  logic              clk_log,
  input  logic              rst_n,
  input  logic              slot,      // this clk_log edge is an update slot
  input  logic              walk,      // walk to (w_c, w_f)
  input  logic [5:0]        w_c,
  input  logic [5:0]        w_f,
  input  logic              step_en,   // a tracking step is to be applied at this slot
  input  logic signed [2:0] step,      // fine step, -2..+2
  input  logic [5:0]        fcal,      // fine steps per coarse step; values below 2 act as 2
  output logic [63:0]       csel,      // coarse select, one-hot
  output logic [5:0]        fcode,     // fine code
  output logic [5:0]        coarse,    // tap the rising edge follows (the selected tap)
  output logic              at_end,    // code at an end of its range: (0, 0) or (63, 63)
  output logic              at_tgt     // codes at (w_c, w_f)
);

  localparam logic signed [7:0] FMX = 8'(F_MAX);

  logic [5:0]  c_q, f_q;
  logic [63:0] sel_q;

  logic [5:0]  c_d, f_d;
  logic [6:0]  fc;               // fcal, at least 2, widened
  logic signed [7:0] step_x;     // step, sign-extended
  logic signed [7:0] sum;        // f + step
  logic signed [7:0] sum_up;     // f + step - F_cal
  logic signed [7:0] sum_dn;     // f + step + F_cal
  logic signed [7:0] dw;         // w_f - f
  logic [5:0]        f_in, f_up, f_dn, f_w;

  assign fc     = (fcal < 6'd2) ? 7'd2 : {1'b0, fcal};
  assign step_x = {{5{step[2]}}, step};
  assign sum    = $signed({2'b00, f_q}) + step_x;
  assign sum_up = sum - $signed({1'b0, fc});
  assign sum_dn = sum + $signed({1'b0, fc});
  assign f_in   = sum[5:0];
  assign f_up   = sum_up[5:0];
  assign f_dn   = sum_dn[5:0];
  assign dw     = $signed({2'b00, w_f}) - $signed({2'b00, f_q});

  // fine code of one walk move toward w_f
  always_comb begin
    if (dw > FMX)       f_w = f_q + 6'(F_MAX);
    else if (dw < -FMX) f_w = f_q - 6'(F_MAX);
    else                f_w = w_f;
  end

  always_comb begin
    c_d = c_q;
    f_d = f_q;
    if (walk) begin
      if (f_q != w_f)     f_d = f_w;
      else if (w_c > c_q) c_d = c_q + 6'd1;
      else if (w_c < c_q) c_d = c_q - 6'd1;
    end else if (step_en) begin
      if (sum > 8'sd63) begin
        if (c_q != 6'd63) begin
          c_d = c_q + 6'd1;
          f_d = f_up;
        end else begin
          f_d = 6'd63;
        end
      end else if (sum < 8'sd0) begin
        if (c_q != 6'd0) begin
          c_d = c_q - 6'd1;
          f_d = f_dn;
        end else begin
          f_d = 6'd0;
        end
      end else begin
        f_d = f_in;
      end
    end
  end

  // The coarse code and its one-hot select (70 of the logic's flops) change only on a coarse
  // move, a carry or a borrow: clocked through a gate open only at a slot that changes the
  // coarse code (power row; design review G3). The fine code is clocked at every slot.
  logic clk_c;
  dll_cg u_cg (.clk(clk_log), .en(slot && (c_d != c_q)), .gclk(clk_c));

  always_ff @(posedge clk_log or negedge rst_n) begin
    if (!rst_n)    f_q <= F_RST;
    else if (slot) f_q <= f_d;
  end

  always_ff @(posedge clk_c or negedge rst_n) begin
    if (!rst_n) begin
      c_q   <= C_RST;
      sel_q <= 64'd1 << C_RST;
    end else begin
      c_q   <= c_d;
      sel_q <= 64'd1 << c_d;
    end
  end

  assign csel   = sel_q;
  assign fcode  = f_q;
  assign coarse = c_q;
  assign at_end = ((c_q == 6'd63) && (f_q == 6'd63)) || ((c_q == 6'd0) && (f_q == 6'd0));
  assign at_tgt = (c_q == w_c) && (f_q == w_f);

endmodule
