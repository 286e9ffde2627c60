// dll_track: bang-bang fine tracking of the deskew DLL.
//
// One detector decision is taken at each update slot (the clk_log edge at which the codes may
// change). dec = 1 means the far leaf is early: add delay, fine code + 1.
//
// Averaging: K = 1 << ksel decisions (K in {1, 2, 4, 8}) make one window. At the slot edge that
// completes a window the step is the majority of its K decisions: more ones than zeros gives
// +1, more zeros than ones gives -1, a tie (K even) gives no step. With K = 1 each decision acts
// at the slot where it is taken, with no added latency. No decision is taken while a coarse move
// finishes (hold) or while tracking is not running (the window restarts from empty).
//
// What this first cut holds and what it does not:
//  - K is the plain register value at all times.
//  - The gear is not built yet: K = 1 until lock and K from the register after it; one full
//    window of the same sign dropping K to 1, a sign change restoring it.
//  - The 2-code step is not built yet: after 8 same-sign decisions at K = 1 the step becomes 2
//    fine codes until the sign changes. The step port is already a signed 3-bit value so that
//    dll_carry takes steps of -2..+2 without change.
module dll_track (
  input  logic              clk_log,
  input  logic              rst_n,   // asynchronous assert, released synchronously upstream
  input  logic              slot,    // this clk_log edge is an update slot
  input  logic              run,     // tracking enabled, not frozen, no override
  input  logic              hold,    // a coarse move completes at this slot: no decision
  input  logic              dec,     // retimed detector decision, 1 = leaf early
  input  logic [1:0]        ksel,    // K = 1 << ksel
  output logic              res,     // a window completes at this slot edge
  output logic signed [2:0] step     // fine step of the completed window: -1, 0, +1
);

  logic [3:0] n_q, s_q;   // decisions taken and ones counted in the open window (0..8)
  logic [3:0] k, n_d, s_d;
  logic [4:0] twice_s;
  logic       take;

  always_comb begin
    k       = 4'd1 << ksel;
    take    = slot & run & ~hold;
    n_d     = n_q + 4'd1;
    s_d     = s_q + {3'd0, dec};
    twice_s = {s_d, 1'b0};
    res     = take & (n_d >= k);   // >= also closes a window that K shrank under
    // majority over the decisions actually in the window (n_d = K unless K changed mid-window)
    if (!res)                       step = 3'sd0;
    else if (twice_s > {1'b0, n_d}) step = 3'sd1;
    else if (twice_s < {1'b0, n_d}) step = -3'sd1;
    else                            step = 3'sd0;
  end

  always_ff @(posedge clk_log or negedge rst_n) begin
    if (!rst_n) begin
      n_q <= 4'd0;
      s_q <= 4'd0;
    end else if (!run) begin
      n_q <= 4'd0;
      s_q <= 4'd0;
    end else if (take) begin
      if (res) begin
        n_q <= 4'd0;
        s_q <= 4'd0;
      end else begin
        n_q <= n_d;
        s_q <= s_d;
      end
    end
  end

endmodule
