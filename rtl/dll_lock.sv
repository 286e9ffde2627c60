// dll_lock: lock and loss-of-lock flags of the deskew DLL.
//
// Lock. The position of the line is followed in fine steps relative to the start of an
// observation window (rel, the sum of the steps that dll_track applied; a carry or borrow is one
// step like any other), with its lowest and highest values in the window. A bang-bang loop with
// L updates of latency dithers over L + 1/2 fine steps either side of its crossing; the window
// restarts at the current position whenever its span (highest - lowest) exceeds 2 (L + 1), that
// is, whenever the position leaves +-(L + 1) around the centre of the window. After N_LOCK update
// slots in a row without a restart, lock rises.
//
// Loss of lock (first cut): the code at an end of its range (at_end from dll_carry), or N_LOL
// window results of the same sign in a row (a tie breaks the run). Either one drops lock, raises
// lol and restarts the window; lol stays high until lock rises again. The run criterion will
// count only steps at the largest step size once the 2-code step of dll_track exists (not built
// yet).
//
// Modes: while tracking runs, the flags follow the rules above. While frozen, every counter and
// both flags hold. Otherwise (tracking off or override) both flags and all counters clear.
module dll_lock #(
  parameter int L      = 4,    // loop latency budget in updates: lock band +-(L + 1) fine steps
  parameter int N_LOCK = 32,   // update slots inside the band before lock rises
  parameter int N_LOL  = 40    // same-sign window results in a row that declare loss of lock
) (
  input  logic              clk_log,
  input  logic              rst_n,
  input  logic              slot,     // this clk_log edge is an update slot
  input  logic              run,      // tracking enabled, not frozen, no override
  input  logic              frz,      // frozen: hold
  input  logic              res,      // a dll_track window completes at this slot
  input  logic signed [2:0] step,     // its step
  input  logic              at_end,   // code at an end of its range
  output logic              lock,
  output logic              lol
);

  localparam int RW = $clog2(2 * L + 4) + 2;      // rel, lo, hi: -(2L+3)..(2L+3) and spans
  localparam int CW = $clog2(N_LOCK + 1);
  localparam int SW = $clog2(N_LOL + 1);

  localparam logic signed [RW-1:0] SPAN = RW'(2 * L + 2);

  logic signed [RW-1:0] rel_q, rel_d, step_w, lo_q, lo_d, hi_q, hi_d;
  logic [CW-1:0]        cnt_q;
  logic [SW-1:0]        run_q, run_d;   // same-sign results in a row
  logic                 pos_q;          // sign of the last non-zero result, 1 = up
  logic                 out_band, loss;

  assign step_w = res ? {{(RW-3){step[2]}}, step} : '0;

  always_comb begin
    rel_d    = rel_q + step_w;
    lo_d     = (rel_d < lo_q) ? rel_d : lo_q;
    hi_d     = (rel_d > hi_q) ? rel_d : hi_q;
    out_band = (hi_d - lo_d) > SPAN;
    if (!res)                                   run_d = run_q;
    else if (step == 3'sd0)                     run_d = '0;
    else if ((step > 3'sd0) == pos_q && run_q != '0)
                                                run_d = (run_q == SW'(N_LOL)) ? run_q : run_q + 1'b1;
    else                                        run_d = SW'(1);
    loss     = at_end || (run_d >= SW'(N_LOL));
  end

  always_ff @(posedge clk_log or negedge rst_n) begin
    if (!rst_n) begin
      rel_q <= '0;
      lo_q  <= '0;
      hi_q  <= '0;
      cnt_q <= '0;
      run_q <= '0;
      pos_q <= 1'b0;
      lock  <= 1'b0;
      lol   <= 1'b0;
    end else if (run) begin
      if (slot) begin
        if (res && step != 3'sd0) pos_q <= (step > 3'sd0);
        if (loss) begin
          rel_q <= '0;
          lo_q  <= '0;
          hi_q  <= '0;
          cnt_q <= '0;
          run_q <= '0;
          lock  <= 1'b0;
          lol   <= 1'b1;
        end else begin
          run_q <= run_d;
          if (out_band) begin
            rel_q <= '0;
            lo_q  <= '0;
            hi_q  <= '0;
            cnt_q <= '0;
          end else begin
            rel_q <= rel_d;
            lo_q  <= lo_d;
            hi_q  <= hi_d;
            if (cnt_q != CW'(N_LOCK)) cnt_q <= cnt_q + 1'b1;
            if (cnt_q == CW'(N_LOCK - 1)) begin
              lock <= 1'b1;
              lol  <= 1'b0;
            end
          end
        end
      end
    end else if (!frz) begin
      rel_q <= '0;
      lo_q  <= '0;
      hi_q  <= '0;
      cnt_q <= '0;
      run_q <= '0;
      pos_q <= 1'b0;
      lock  <= 1'b0;
      lol   <= 1'b0;
    end
  end

endmodule
