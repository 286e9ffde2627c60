// dll_carry: live coarse and fine codes of the deskew DLL: tracking steps with the glitch-free
// carry and borrow, and walks to a target code, every update of one kind (architecture,
// sections 3 and 5).
//
// Codes. c is the coarse tap that the rising edge follows, f the fine code. The line's delay is
// D(c, f) = D0 + c * Dc + f * Df with Dc = F_cal * Df (F_cal from the register, set by the
// calibration). A tracking step s (-2..+2 fine codes) is applied as one register update:
//   f + s in 0..63 : f <= f + s                                      (a fine move)
//   f + s > 63     : coarse + 1 and fine f + s - F_cal                (a carry)
//   f + s < 0      : coarse - 1 and fine f + s + F_cal                (a borrow)
// so that D(c + 1, f + s - F_cal) = D(c, f + s): the step in delay is s fine steps across the
// boundary as inside it. At the ends of the range (c = 63 going up, c = 0 going down) the fine
// code saturates at 63 or 0 and at_end reports it.
//
// Kinds of update (architecture, section 3; design review D4, P2). Every update is exactly one
// of: no change; a fine move of at most F_MAX codes with the coarse select unchanged; one update
// of a coarse move of one tap (below) with the fine code unchanged; one update of a carry or a
// borrow, whose net change in delay is 1-2 fine steps. Never mixed. dll_kind_chk asserts it in
// simulation on every update.
//
// Why a coarse change takes two updates. The coarse selects are one-hot, and code_reg moves a
// select only make-before-break: it turns the new tap on before the old one off, each inside the
// window where both taps are high. While two adjacent selects {c, c+1} are on, the tap tree
// passes the OR of the two taps (its leaf gates hold unselected taps at the non-controlling
// level), so its rising edge follows the earlier tap c and its falling edge the later tap c+1.
// Hence:
//   up,   c -> c+1 : update 1 sends two-hot {c, c+1} with the fine code unchanged (the rising
//                    edge still follows tap c, so the delay the detector sees is unchanged);
//                    update 2 sends one-hot {c+1}: with the fine code unchanged for a coarse
//                    move, or with the fine code dropped by F_cal - s for a carry (the rising
//                    edge moves to c+1 and the fine code changes in the same update, net +s).
//   down, c -> c-1 : update 1 sends two-hot {c-1, c}: with the fine code unchanged for a coarse
//                    move, or raised by F_cal + s for a borrow (the rising edge moves to c-1 and
//                    the fine code changes in the same update, net s); update 2 drops c (the
//                    rising edge is unchanged, the fine code too).
// In both directions the code the detector sees changes once, in one update, and the other
// update changes nothing on the rising edge. During the two-hot update the falling edge is one
// coarse step late: each high phase of that update grows by Dc and each low phase shrinks by Dc
// (design review D5: about 503 ps at ss, 800 MHz, against the 500 ps runt limit); architecture
// section 5 has code_reg make and break a select inside one both-high window instead, which is
// not built yet (code_reg still holds the two-hot state for the update). In either direction
// the two-hot state is {c, c+1} with c the tap the rising edge follows, so
// csel = onehot(c) | (two_hot ? onehot(c+1) : 0). A move in progress always completes at the
// next update, whatever the controls say (busy = 1 meanwhile).
//
// Walks. With walk = 1 the codes go to (w_c, w_f): first the fine code, in moves of at most
// F_MAX codes with the coarse select unchanged; then the coarse code, one tap per coarse move
// (two updates) with the fine code unchanged. Jumping between far-apart taps is never
// glitch-free (the window where both taps are high closes as they move apart), and a fine jump
// of more than F_MAX codes moves one reference edge by more than the section 5 budget, so every
// target (override, search, calibration trial, return, restart) is reached this way. The target
// may change at any update; the walk follows it from the present codes. at_tgt = 1 when the
// codes stand at (w_c, w_f) with no move in progress.
//
// Priority at an update: completion of a move in progress, then a walk, then a tracking step,
// else no change.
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
  output logic [63:0]       csel,      // coarse select, one-hot or adjacent two-hot
  output logic [5:0]        fcode,     // fine code
  output logic [5:0]        coarse,    // tap the rising edge follows
  output logic              busy,      // two-hot: a coarse move completes at the next slot
  output logic              at_end,    // code at an end of its range: (0, 0) or (63, 63)
  output logic              at_tgt     // codes at (w_c, w_f), no move in progress
);

  localparam logic signed [7:0] FMX = 8'(F_MAX);

  logic [5:0]  c_q, f_q, fp_q;   // coarse, fine, fine to load at update 2 of an up move
  logic        two_q, up_q;      // two-hot state and its direction
  logic [63:0] sel_q;

  logic [5:0]  c_d, f_d, fp_d;
  logic        two_d, up_d;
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

  function automatic logic [63:0] sel_of(input logic [5:0] c, input logic two);
    sel_of = (64'd1 << c) | (two ? (64'd2 << c) : 64'd0);
  endfunction

  always_comb begin
    c_d   = c_q;
    f_d   = f_q;
    fp_d  = fp_q;
    two_d = 1'b0;
    up_d  = 1'b0;
    if (two_q) begin
      // update 2 of a move: up lands on c+1 with the pending fine code; down drops the old tap
      if (up_q) begin
        c_d = c_q + 6'd1;
        f_d = fp_q;
      end
    end else if (walk) begin
      if (f_q != w_f) begin
        f_d   = f_w;
      end else if (w_c > c_q) begin
        two_d = 1'b1;
        up_d  = 1'b1;
        fp_d  = f_q;
      end else if (w_c < c_q) begin
        two_d = 1'b1;
        c_d   = c_q - 6'd1;
      end
    end else if (step_en) begin
      if (sum > 8'sd63) begin
        if (c_q != 6'd63) begin
          two_d = 1'b1;
          up_d  = 1'b1;
          fp_d  = f_up;
        end else begin
          f_d   = 6'd63;
        end
      end else if (sum < 8'sd0) begin
        if (c_q != 6'd0) begin
          two_d = 1'b1;
          c_d   = c_q - 6'd1;
          f_d   = f_dn;
        end else begin
          f_d   = 6'd0;
        end
      end else begin
        f_d = f_in;
      end
    end
  end

  always_ff @(posedge clk_log or negedge rst_n) begin
    if (!rst_n) begin
      c_q   <= C_RST;
      f_q   <= F_RST;
      fp_q  <= F_RST;
      two_q <= 1'b0;
      up_q  <= 1'b0;
      sel_q <= 64'd1 << C_RST;
    end else if (slot) begin
      c_q   <= c_d;
      f_q   <= f_d;
      fp_q  <= fp_d;
      two_q <= two_d;
      up_q  <= up_d;
      sel_q <= sel_of(c_d, two_d);
    end
  end

  assign csel   = sel_q;
  assign fcode  = f_q;
  assign coarse = c_q;
  assign busy   = two_q;
  assign at_end = ((c_q == 6'd63) && (f_q == 6'd63)) || ((c_q == 6'd0) && (f_q == 6'd0));
  assign at_tgt = !two_q && (c_q == w_c) && (f_q == w_f);

endmodule
