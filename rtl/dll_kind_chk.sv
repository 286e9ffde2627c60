// dll_kind_chk: simulation checker of the kind of every code update of the deskew DLL
// (design document, Code changes; design review D4, P2). Not synthesised: the whole module lies
// inside `ifndef SYNTHESIS, and dll_ctrl instantiates it only there.
//
// It watches the codes that code_reg receives (csel, fcode) once per clk_log cycle, at the
// falling edge, where they stand still, and compares each update with the one before. csel must
// be one-hot at every update (code_reg makes and breaks a select inside one window where both
// taps are high, so a coarse move is one update). With r the selected tap and F = max(2, fcal)
// as it stood before the update (the value dll_carry used at that slot edge), every update must
// be exactly one of:
//   none          csel and fcode unchanged
//   fine move     csel unchanged, 1 <= |delta f| <= F_MAX
//   coarse move   r -> r +- 1, fine unchanged
//   carry         r -> r + 1 with a net change F + delta f of +1 or +2 fine steps
//   borrow        r -> r - 1 with a net change -F + delta f of -1 or -2 fine steps
// The calibration banks (fsub) may change only in an update where csel and fcode stand still
// (a sub-step trial of the calibration: under a quarter and a half fine step).
// A select that is not one-hot (none, two or more taps) or holds an unknown bit, a jump of more
// than one tap, a coarse move mixed with any other fine move, or a fine move of more than F_MAX
// codes is flagged. Each flag prints a line and counts in `errors`, which a bench reads and
// counts as failures.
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
  int   moves   = 0;   // coarse moves, carries and borrows
  int   carries = 0;   // carries and borrows among them
  logic have    = 1'b0;
  int   p_r, p_f, p_fc;
  logic [1:0] p_s;

  function automatic int low_tap(input logic [63:0] s);
    low_tap = -1;
    for (int i = 63; i >= 0; i--) if (s[i] === 1'b1) low_tap = i;
  endfunction

  task automatic flag(input string why);
    errors++;
    $display("  kind check: %s at %0t (tap %0d -> %h, fine %0d -> %0d, F_cal %0d)", why, $time,
             p_r, csel, p_f, fcode, p_fc);
  endtask

  always @(negedge clk_log or negedge rst_n) begin
    if (!rst_n) begin
      have = 1'b0;
    end else begin
      int r, f, df, dr, net;
      r = low_tap(csel);
      f = int'(fcode);
      if ($isunknown(csel) || $isunknown(fcode) || $isunknown(fsub) || $countones(csel) != 1) begin
        errors++;
        $display("  kind check: select %h fine %b banks %b not one-hot, or unknown, at %0t",
                 csel, fcode, fsub, $time);
        have = 1'b0;
      end else begin
        if (have) begin
          updates++;
          df = f - p_f;
          dr = r - p_r;
          if (fsub != p_s && (dr != 0 || df != 0))
            flag("calibration banks changed with the codes");
          if (dr == 0) begin
            if (df > F_MAX || df < -F_MAX) flag("fine move larger than F_MAX");
          end else if (dr == 1 || dr == -1) begin
            moves++;
            net = df + dr * p_fc;
            if (df != 0) begin
              carries++;
              if (dr == 1 && !(net == 1 || net == 2))
                flag("coarse move up mixed with a fine move: not a carry of net 1-2 fine steps");
              else if (dr == -1 && !(net == -1 || net == -2))
                flag("coarse move down mixed with a fine move: not a borrow of net 1-2 fine steps");
            end
          end else begin
            flag("select jumped more than one tap");
          end
        end
        have = 1'b1;
        p_r  = r;
        p_f  = f;
        p_s  = fsub;
      end
      p_fc = (fcal < 6'd2) ? 2 : int'(fcal);
    end
  end

endmodule
`endif
