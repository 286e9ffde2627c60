// dll_lock: lock and loss-of-lock flags of the deskew DLL (design document, The loop; design
// review D6, P1, R7). Lock rises when the line's position has stayed within +-(L + 1) fine steps
// for 32 update slots with steps of both signs; loss of lock is a code at an end of its range or
// a long run of same-sign 2-code steps.
//
// Lock. The position of the line is followed in fine steps relative to the start of an
// observation window (rel, the sum of the steps that dll_track applied; a carry or borrow counts
// as its step, a 2-code step as 2), with its lowest and highest values in the window, and the
// signs of the steps taken in it. A bang-bang loop with L updates of latency dithers over
// L + 1/2 fine steps either side of its crossing. The window restarts (position, extremes, signs
// and count cleared) whenever its span (highest - lowest) exceeds 2 (L + 1), that is, whenever
// the position leaves +-(L + 1) around the centre of the window. Lock rises at the update slot
// where the window has lasted N_LOCK = 32 slots and has held steps of both signs; a window that
// has lasted 32 slots with steps of one sign only waits, in the band, for a step of the other
// sign. A slew, at any K and any speed, never holds both signs inside the band, so it never
// locks: at K = 1 it leaves the band within 2 (L + 1) + 1 steps, and at K > 1 its steps are all
// of one sign.
//
// Loss of lock (loss = 1 for one slot, which restarts the sequencer): the code at an end of its
// range (at_end from dll_carry), or N_LOL = 40 steps in a row of the largest size (2 fine codes)
// and of the same sign (any smaller step, a tie or a step of the other sign ends the run). Loss
// drops lock, raises lol and restarts the window; lol stays high until lock rises again.
//
// Modes, in priority order:
//   run   (fine tracking: acquisition or track, not frozen): the rules above
//   hold  (frozen): every counter and both flags hold
//   clr   (idle or override): both flags and every counter clear
//   else  (search or calibration: the loop is open): lock and every counter clear, lol holds
// Lock and lol change only at update slots.
module dll_lock #(
  parameter int L      = 2,    // loop latency in updates: lock band +-(L + 1) fine steps
  parameter int N_LOCK = 32,   // update slots inside the band before lock rises
  parameter int N_LOL  = 40    // same-sign 2-code steps in a row that declare loss of lock
) (
  input  logic              clk_log,
  input  logic              rst_n,
  input  logic              slot,     // this clk_log edge is an update slot
  input  logic              run,      // fine tracking, not frozen
  input  logic              hold,     // frozen: hold
  input  logic              clr,      // idle or override: clear
  input  logic              res,      // dll_track takes a step at this slot
  input  logic signed [2:0] step,     // its step
  input  logic              at_end,   // code at an end of its range
  output logic              lock,
  output logic              lol,
  output logic              loss      // loss of lock at this slot
);

  localparam int RW = $clog2(2 * L + 6) + 2;      // rel, lo, hi: -(2L+4)..(2L+4) and spans
  localparam int CW = $clog2(N_LOCK + 1);
  localparam int SW = $clog2(N_LOL + 1);

  localparam logic signed [RW-1:0] SPAN = RW'(2 * L + 2);

  logic signed [RW-1:0] rel_q, rel_d, step_w, lo_q, lo_d, hi_q, hi_d;
  logic [CW-1:0]        cnt_q, cnt_d;
  logic [SW-1:0]        run_q, run_d;   // same-sign 2-code steps in a row
  logic                 pos_q;          // sign of the last 2-code step, 1 = up
  logic                 up_q, dn_q, up_d, dn_d;
  logic                 out_band, big, loss_c;

  assign step_w = res ? {{(RW-3){step[2]}}, step} : '0;
  assign big    = res && (step == 3'sd2 || step == -3'sd2);

  always_comb begin
    rel_d    = rel_q + step_w;
    lo_d     = (rel_d < lo_q) ? rel_d : lo_q;
    hi_d     = (rel_d > hi_q) ? rel_d : hi_q;
    up_d     = up_q | (res && step > 3'sd0);
    dn_d     = dn_q | (res && step < 3'sd0);
    cnt_d    = (cnt_q == CW'(N_LOCK)) ? cnt_q : cnt_q + 1'b1;
    out_band = (hi_d - lo_d) > SPAN;
    if (!res)                                     run_d = run_q;
    else if (!big)                                run_d = '0;
    else if ((step > 3'sd0) == pos_q && run_q != '0)
                                                  run_d = (run_q == SW'(N_LOL)) ? run_q : run_q + 1'b1;
    else                                          run_d = SW'(1);
    loss_c   = at_end || (run_d >= SW'(N_LOL));
  end

  assign loss = slot && run && loss_c;

  always_ff @(posedge clk_log or negedge rst_n) begin
    if (!rst_n) begin
      rel_q <= '0;
      lo_q  <= '0;
      hi_q  <= '0;
      cnt_q <= '0;
      run_q <= '0;
      pos_q <= 1'b0;
      up_q  <= 1'b0;
      dn_q  <= 1'b0;
      lock  <= 1'b0;
      lol   <= 1'b0;
    end else if (slot) begin
      if (run) begin
        if (big) pos_q <= (step > 3'sd0);
        if (loss_c) begin
          rel_q <= '0;
          lo_q  <= '0;
          hi_q  <= '0;
          cnt_q <= '0;
          run_q <= '0;
          up_q  <= 1'b0;
          dn_q  <= 1'b0;
          lock  <= 1'b0;
          lol   <= 1'b1;
        end else begin
          run_q <= run_d;
          if (out_band) begin
            rel_q <= '0;
            lo_q  <= '0;
            hi_q  <= '0;
            cnt_q <= '0;
            up_q  <= 1'b0;
            dn_q  <= 1'b0;
          end else begin
            rel_q <= rel_d;
            lo_q  <= lo_d;
            hi_q  <= hi_d;
            cnt_q <= cnt_d;
            up_q  <= up_d;
            dn_q  <= dn_d;
            if (cnt_d == CW'(N_LOCK) && up_d && dn_d && !lock) begin
              lock <= 1'b1;
              lol  <= 1'b0;
            end
          end
        end
      end else if (hold) begin
        // frozen: everything holds
      end else begin
        rel_q <= '0;
        lo_q  <= '0;
        hi_q  <= '0;
        cnt_q <= '0;
        run_q <= '0;
        pos_q <= 1'b0;
        up_q  <= 1'b0;
        dn_q  <= 1'b0;
        lock  <= 1'b0;
        if (clr) lol <= 1'b0;
      end
    end
  end

endmodule
