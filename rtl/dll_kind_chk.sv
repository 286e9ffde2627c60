// dll_kind_chk: simulation checker of the kind of every code update of the deskew DLL
// (architecture, section 3; design review D4, P2). Not synthesised: the whole module lies inside
// `ifndef SYNTHESIS, and dll_ctrl instantiates it only there.
//
// It watches the codes that code_reg receives (csel, fcode) once per clk_log cycle, at the
// falling edge, where they stand still, and compares each update with the one before. With
// r the tap the rising edge follows (the lowest selected tap) and F = max(2, fcal) taken when a
// move starts, every update must be exactly one of:
//   none          csel and fcode unchanged
//   fine move     one-hot csel unchanged, 1 <= |delta f| <= F_MAX
//   coarse up     update 1: one-hot {c} -> two-hot {c, c+1}, fine unchanged;
//                 update 2: -> one-hot {c+1}, fine unchanged (coarse move) or with a net change
//                 F + delta f of +1 or +2 fine steps (carry)
//   coarse down   update 1: one-hot {c} -> two-hot {c-1, c}, fine unchanged (coarse move) or
//                 with a net change -F + delta f of -1 or -2 fine steps (borrow);
//                 update 2: -> one-hot {c-1}, fine unchanged
// The calibration banks (fsub) may change only in an update where csel and fcode stand still
// (a sub-step trial of the calibration: under a quarter and a half fine step).
// A two-hot select must be completed at the very next update in the direction it started; a
// select that is neither one-hot nor adjacent two-hot, a jump of more than one tap, a coarse
// move mixed with a fine move, or a fine move of more than F_MAX codes is flagged. Each flag
// prints a line and counts in `errors`, which a bench reads and counts as failures.
`ifndef SYNTHESIS
module dll_kind_chk #(
  parameter int F_MAX = 8
) (
  input logic        clk_log,
  input logic        rst_n,     // the logic's reset (checking restarts after it)
  input logic [63:0] csel,
  input logic [5:0]  fcode,
  input logic [1:0]  fsub,
  input logic [5:0]  fcal
);

  int   errors  = 0;   // updates that break the rule
  int   updates = 0;   // updates checked
  int   moves   = 0;   // coarse moves and carries/borrows completed
  logic have    = 1'b0;
  logic p_two, p_up;
  int   p_r, p_f, p_fc;
  logic [1:0] p_s;

  function automatic int low_tap(input logic [63:0] s);
    low_tap = -1;
    for (int i = 63; i >= 0; i--) if (s[i] === 1'b1) low_tap = i;
  endfunction

  task automatic flag(input string why);
    errors++;
    $display("  kind check: %s at %0t (taps %0d%s -> %h, fine %0d -> %0d, F_cal %0d)", why, $time,
             p_r, p_two ? "+1" : "", csel, p_f, fcode, p_fc);
  endtask

  always @(negedge clk_log or negedge rst_n) begin
    if (!rst_n) begin
      have = 1'b0;
    end else begin
      int  r, f, n, df, net;
      logic two, ok;
      n   = $countones(csel);
      r   = low_tap(csel);
      f   = int'(fcode);
      two = (n == 2);
      ok  = (n == 1) || (n == 2 && ((csel & (csel >> 1)) != 64'd0));
      if (!ok || $isunknown(csel) || $isunknown(fcode) || $isunknown(fsub)) begin
        errors++;
        $display("  kind check: select %h fine %b banks %b neither one-hot nor adjacent two-hot, or unknown, at %0t",
                 csel, fcode, fsub, $time);
        have = 1'b0;
      end else begin
        if (have) begin
          updates++;
          df = f - p_f;
          if (fsub != p_s && (r != p_r || two != p_two || df != 0))
            flag("calibration banks changed with the codes");
          if (!p_two && !two) begin
            if (r != p_r) flag("one-hot select jumped");
            else if (df > F_MAX || df < -F_MAX) flag("fine move larger than F_MAX");
          end else if (!p_two && two) begin
            p_fc = (fcal < 6'd2) ? 2 : int'(fcal);
            if (r == p_r) begin
              p_up = 1'b1;
              if (df != 0) flag("coarse move up mixed with a fine move");
            end else if (r == p_r - 1) begin
              p_up = 1'b0;
              net  = df - p_fc;
              if (df != 0 && !(net == -1 || net == -2)) flag("borrow whose net change is not 1-2 fine steps");
            end else flag("two-hot select not adjacent to the one-hot before it");
          end else if (p_two && !two) begin
            moves++;
            if (p_up) begin
              net = df + p_fc;
              if (r != p_r + 1) flag("coarse move up not completed on tap c+1");
              else if (df != 0 && !(net == 1 || net == 2)) flag("carry whose net change is not 1-2 fine steps");
            end else begin
              if (r != p_r) flag("coarse move down not completed on tap c-1");
              else if (df != 0) flag("coarse move down completed with a fine move");
            end
          end else begin
            flag("two-hot select held for more than one update");
          end
        end
        have  = 1'b1;
        p_two = two;
        p_r   = r;
        p_f   = f;
        p_s   = fsub;
      end
    end
  end

endmodule
`endif
