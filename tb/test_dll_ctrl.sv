`timescale 1ps/1ps
// Self-checking bench of the deskew DLL logic (dll_ctrl) and of its co-simulation wrapper
// (dll_cosim), in Icarus. Build and run with `make -C tb test`, or from the repository root:
//   iverilog -g2012 -o build/test_dll_ctrl.vvp tb/test_dll_ctrl.sv tb/dll_cosim.sv rtl/*.sv
//   vvp -N build/test_dll_ctrl.vvp
// This file comes first so that every module takes its timescale. The last line printed is
// "N passed, N failed"; the line before it counts the known misses ("known misses = N"; each
// is printed as KNOWN MISS with its figures and does not fail the run). The reset check prints
// "reset_unknowns = N". With vvp -N the exit code is 1 when anything failed, 0 otherwise.
// Every flag of the update-kind checker (dll_kind_chk, inside dll_ctrl) counts as one failure.
//
// Checks
//   reset    every output bit, during reset and after its release, is neither X nor Z; the codes
//            out of reset; the register map's reset values
//   regs     readback of every register, CAL reads 0, F_cal clamp, read-only registers, W1C
//   kinds    the checker itself flags each kind of illegal update that it is shown, and takes
//            a carry's F_cal as it stood before the update
//   walk     override walks, update by update (fine first, F_MAX = 8 a move, then one tap an
//            update with the fine code unchanged), D4's fine 63 -> 0 at one coarse code
//   carry    carry up and borrow down at K = 1, with steps of 1 and of 2 and two values of
//            F_cal: the exact sequence of one-hot selects and fine codes, each carry and borrow
//            one update that lands on fine f + s -+ F_cal
//   gear     dll_track alone: majority windows at K = 2, 4, 8, decisions ignored for L_WAIT
//            after a step, K -> 1 when the next full window repeats the step's sign, a sign
//            change restoring K, the 2-code step after 9 same-sign decisions at K = 1
//   track    stand-in line from presets off the crossing (TRACK_ONLY starts): converges,
//            dithers within +-(L + 1) fine steps on both sides, lock rises (L = 2), no lol;
//            at L = 3 the dither (+-3.5) is wider than the lock band of L = 2 and lock stays
//            low; at L = 4 the dither's same-sign runs (2 L + 1 = 9) stay short of the
//            2-code step (from the 10th) and the dither within +-(L + 1)
//   search   from reset, with a periodic stand-in: the stable crossing, never the false point,
//            whether C_LO starts early or late, whether the reset code lies below or above;
//            calibration and lock follow; a crossing above 63 - C_HI fails the search and holds
//   cal      F_cal from the register's CAL bit at several fractional coarse steps and phases:
//            the exact answer of the stand-in, the stated bound |F_cal - F| < 1, the return to
//            the code it left, R6 (start at every phase of the limit cycle); the calibration's
//            aim of +-0.5 is checked and printed as a known miss where unmet
//   trim     a fine line shorter than a coarse step: trim_fail within the bound of dll_cal,
//            F_cal kept, the sequencer goes on
//   gear2    the whole logic locked at K = 4 and a 30-step jump of the crossing: K = 4 first,
//            then K = 1 and the 2-code step, back to K = 4 at the crossing, lock held
//   slew     lock stays low during a slew from 30 steps off: at K = 1 on the whole logic, at
//            K = 4 on dll_lock alone (the logic runs K = 1 until lock, so a K = 4 slew without
//            lock exists only there), with a dithering control that locks
//   lol      a code at the end of its range and 40 same-sign 2-code steps raise lol; restart
//            through the search to a new lock
//   freeze   codes, state and flags hold whether EN is set or clear (acquire, search, a sub-unit
//            trial of the calibration, track at lock); clearing FREEZE with EN set goes on from
//            the held state (in track: tracking from the held codes, lock held), with EN clear
//            to idle; OVR wins over FREEZE
//   upd      protocol monitor over the whole run (codes change only at clk_log rising edges,
//            where upd falls; upd low in the first half of every cycle and high in the second,
//            csel one-hot at every update, coarse moves among the updates)
//   cosim    dll_cosim from reset: the reset codes until the first slot (edge 3), tracking at K = 1
//            from there with the stand-in line
//
// Stand-in line: positions in 1/Q fine steps (Q = 8). pos = c * fcq + f * Q + sub, with sub the
// calibration banks (Q / 2 for the half unit, Q / 4 for the quarter unit), with c the selected
// tap and fcq = Q times the fine steps per coarse step
// (any value: fractional coarse steps, or longer than the fine span). code_reg is modelled as
// taking the codes just after the falling edge (upd high, codes still), the detector on
// e = pos - target (target odd, pos even: never equal): without a period (per = 0) dec = 1 while
// e < 0; with a period per (a multiple of 4), dec = 1 while e mod per lies in [per/2, per) (the
// leaf early by less than half a period): stable crossings at target + k per, false points half a
// period away. Then the retimer as two flops on clk_log, then lx more updates of delay. A code
// written at slot k is first acted on at slot k + 3 + lx: the loop's latency in updates is
// L = 2 + lx. The bench reads the codes 1 ps after a falling edge of clk_log, inside the
// upd-high half of the cycle.

module dll_line_standin (
  input  logic        clk_log,
  input  logic [63:0] csel,
  input  logic [5:0]  fcode,
  input  logic [1:0]  fsub,
  input  logic        upd,
  output logic        dec
);
  localparam int Q = 8;
  int   fcq     = 23 * Q;   // Q x fine steps per coarse step
  int   target  = 1;        // crossing, in 1/Q fine steps (odd)
  int   per     = 0;        // period in 1/Q fine steps (0: one crossing)
  int   lx      = 0;        // extra decision latency in updates
  int   pos     = 0;        // position applied by the modelled code_reg
  logic pd = 1'b0;
  logic r1 = 1'b0, r2 = 1'b0;
  logic [31:0] hist = '0;

  function automatic int low_tap(input logic [63:0] s);
    low_tap = -1;
    for (int i = 63; i >= 0; i--) if (s[i] === 1'b1) low_tap = i;
  endfunction

  function automatic logic early(input int p);
    int e, m;
    e = p - target;
    if (per == 0) early = (e < 0);
    else begin
      m = e % per;
      if (m < 0) m += per;
      early = (m >= per / 2);
    end
  endfunction

  always @(negedge clk_log) begin
    #1;
    if (upd === 1'b1) begin
      pos = low_tap(csel) * fcq + int'(fcode) * Q + int'(fsub[1]) * (Q / 2) + int'(fsub[0]) * (Q / 4);
      pd  = early(pos);
    end
  end
  always @(posedge clk_log) begin
    r1   <= pd;
    r2   <= r1;
    hist <= {hist[30:0], r2};
  end
  assign dec = (lx == 0) ? r2 : hist[lx - 1];
endmodule

// Protocol monitor of the code update cadence and of the select pattern.
module dll_proto_mon (
  input logic        clk_log,
  input logic        en,
  input logic [63:0] csel,
  input logic [5:0]  fcode,
  input logic [1:0]  fsub,
  input logic        upd
);
  int   errors = 0, cycles = 0, changes = 0, coarse = 0;
  time  t_edge = 0;
  logic have = 1'b0;
  logic [63:0] p_csel;
  logic [5:0]  p_fcode;
  logic [1:0]  p_fsub;

  always @(posedge clk_log) t_edge = $time;

  always @(csel or fcode or fsub) if (en && $time != t_edge) begin
    errors++;
    $display("  upd monitor: codes changed off a clk_log edge at %0t", $time);
  end

  always @(posedge clk_log) begin
    #1;
    if (en && upd !== 1'b0) begin
      errors++;
      $display("  upd monitor: upd not low after a rising edge, %0t", $time);
    end
  end

  always @(negedge clk_log) begin
    #1;
    if (!en) have = 1'b0;
    else begin
      if (have) begin
        logic changed;
        changed = (csel !== p_csel) || (fcode !== p_fcode) || (fsub !== p_fsub);
        cycles++;
        if (changed) changes++;
        if (csel !== p_csel) coarse++;
        if (upd !== 1'b1) begin
          errors++;
          $display("  upd monitor: upd not high after a falling edge, %0t", $time);
        end
      end
      if ($countones(csel) != 1) begin
        errors++;
        $display("  upd monitor: csel %h not one-hot, %0t", csel, $time);
      end
      p_csel  = csel;
      p_fcode = fcode;
      p_fsub  = fsub;
      have    = 1'b1;
    end
  end
endmodule

module test_dll_ctrl;
  localparam int TCLK = 10000;   // clk_log period, ps (100 MHz)
  localparam int Q    = 8;       // stand-in: position units per fine step
  localparam int LL   = 2;       // loop latency of the stand-in with lx = 0, and the lock band's L
  localparam int LW   = 4;       // L_WAIT of the logic
  localparam int CAL_BOUND = 14 * (LW + 27);   // dll_cal: trim_fail within this many updates

  // register addresses and CTRL bits
  localparam logic [3:0]  A_CTRL = 4'h0, A_OVR = 4'h1, A_CODE = 4'h2, A_FCAL = 4'h3,
                          A_STAT = 4'h4, A_SRCH = 4'h5, A_CRES = 4'h6;
  localparam logic [15:0] EN = 16'h0001, FRZ = 16'h0002, OVR = 16'h0004, CAL = 16'h0040,
                          TRK = 16'h0080;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        dec_force = 1'bx;
  logic        use_line = 1'b0;
  logic [3:0]  addr = 4'h0;
  logic [15:0] wdata = 16'h0000;
  logic        we = 1'b0, re = 1'b0;
  logic [15:0] rdata;
  logic [63:0] csel;
  logic [5:0]  fcode;
  logic [1:0]  fsub;
  logic        upd, lock, lol, dec, line_dec;
  logic        mon_en = 1'b0;

  int n_pass = 0, n_fail = 0, n_known = 0;

  always #(TCLK / 2) clk = ~clk;

  assign dec = use_line ? line_dec : dec_force;

  // the product's CTRL reset value (EN = 1, KSEL = 2): the search starts out of reset
  dll_ctrl #(.C_RST(6'd10), .F_RST(6'd32), .FCAL_RST(6'd23), .L_LOCK(LL), .L_WAIT(LW)) dut (
    .clk_log(clk), .rst_n(rst_n), .dec(dec),
    .addr(addr), .wdata(wdata), .we(we), .re(re), .rdata(rdata),
    .csel(csel), .fcode(fcode), .fsub(fsub), .upd(upd), .lock(lock), .lol(lol)
  );

  dll_line_standin line (.clk_log(clk), .csel(csel), .fcode(fcode), .fsub(fsub), .upd(upd), .dec(line_dec));
  dll_proto_mon mon (.clk_log(clk), .en(mon_en), .csel(csel), .fcode(fcode), .fsub(fsub), .upd(upd));

  // ------------------------------------------------------- tasks and functions
  task automatic check(input bit ok, input string what);
    if (ok) begin n_pass++; $display("PASS %s", what); end
    else    begin n_fail++; $display("FAIL %s", what); end
  endtask

  // a check whose failure is a known miss: printed, counted apart, not failing the run
  task automatic check_known(input bit ok, input string what);
    if (ok) begin n_pass++; $display("PASS %s", what); end
    else    begin n_known++; $display("KNOWN MISS %s", what); end
  endtask

  task automatic wr(input logic [3:0] a, input logic [15:0] d);
    @(negedge clk); addr = a; wdata = d; we = 1'b1;
    @(negedge clk); we = 1'b0;
  endtask

  task automatic rd(input logic [3:0] a, output logic [15:0] d);
    @(negedge clk); addr = a; re = 1'b1;
    @(negedge clk); re = 1'b0; d = rdata;
  endtask

  function automatic int low_tap(input logic [63:0] s);
    low_tap = -1;
    for (int i = 63; i >= 0; i--) if (s[i] === 1'b1) low_tap = i;
  endfunction

  function automatic int unknown_bits();
    logic [90:0] v;
    unknown_bits = 0;
    v = {csel, fcode, fsub, upd, lock, lol, rdata};
    for (int i = 0; i < 91; i++) if (v[i] === 1'bx || v[i] === 1'bz) unknown_bits++;
  endfunction

  // stand-in position of the present codes, and its offset from the crossing, in 1/Q steps
  function automatic int pos_now();
    pos_now = low_tap(csel) * line.fcq + int'(fcode) * Q + int'(fsub[1]) * (Q / 2) + int'(fsub[0]) * (Q / 4);
  endfunction

  function automatic int dev_now();
    dev_now = pos_now() - line.target;
  endfunction

  function automatic int iabs(input int x);
    iabs = (x < 0) ? -x : x;
  endfunction

  // wait for the next upd-high half cycle and sample just inside it (codes as code_reg applies
  // them)
  task automatic next_upd();
    @(negedge clk); #1;
    while (upd !== 1'b1) begin @(negedge clk); #1; end
  endtask

  // largest distance of the line's position from the stand-in's nearest crossing, over the
  // next 32 updates
  task automatic dev_max32(output int devm);
    int dev;
    devm = 0;
    for (int k = 0; k < 32; k++) begin
      next_upd();
      dev = dev_now() % line.per;
      if (dev > line.per / 2) dev -= line.per;
      if (dev < -line.per / 2) dev += line.per;
      if (iabs(dev) > devm) devm = iabs(dev);
    end
  endtask

  // wait until the sequencer's state is s; the number of updates waited, -1 after n_max
  task automatic wait_state(input int s, input int n_max, output int n);
    n = 0;
    while (int'(dut.state) != s && n <= n_max) begin next_upd(); n++; end
    if (int'(dut.state) != s) n = -1;
  endtask

  // from the codes as they stand (selects, fine code, calibration banks, returned): whether
  // they and the sequencer's state s hold over the next n updates
  task automatic hold_for(input int n, input int s, output logic [63:0] c0, output logic [5:0] f0,
                          output logic [1:0] b0, output int moved);
    c0 = csel; f0 = fcode; b0 = fsub; moved = 0;
    repeat (n) begin
      next_upd();
      if (csel !== c0 || fcode !== f0 || fsub !== b0 || int'(dut.state) != s) moved = 1;
    end
  endtask

  task automatic set_line(input int fcq, input int target, input int per, input int lx);
    line.fcq    = fcq;
    line.target = target;
    line.per    = per;
    line.lx     = lx;
  endtask

  // walk to the given codes under override (ksel kept), then let the decisions flush
  task automatic preset(input int c, input int f);
    wr(A_CTRL, OVR | (16'(dut.ksel) << 4));
    wr(A_OVR, 16'(c) << 8 | 16'(f));
    repeat (300) begin
      next_upd();
      if (low_tap(csel) == c && $countones(csel) == 1 && int'(fcode) == f) break;
    end
    repeat (4) next_upd();
  endtask

  // reset the logic (with the product's CTRL reset value: the search starts)
  task automatic reset_dut();
    @(negedge clk); mon_en = 1'b0; rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    mon_en = 1'b1;
  endtask

  // --------------------------------------------------------------- walks and carries
  logic [69:0] e[0:15];   // expected {csel, fcode}, update by update

  // {csel, fcode} of the code (c, f): csel one-hot at c
  function automatic logic [69:0] cd(input int c, input int f);
    cd = {64'd1 << c, 6'(f)};
  endfunction

  // from the codes (c0, f0), after the action already started, compare the codes of the next n
  // updates that differ from (c0, f0) with e[0 .. n-1]
  task automatic expect_seq(input string name, input int c0, input int f0, input int n);
    logic [69:0] got[0:15];
    int k, ok;
    k = 0;
    for (int i = 0; i < 24 && k < n; i++) begin
      next_upd();
      if (!(k == 0 && low_tap(csel) == c0 && $countones(csel) == 1 && int'(fcode) == f0)) begin
        got[k] = {csel, fcode}; k++;
      end
    end
    ok = (k == n);
    for (int i = 0; i < n; i++) begin
      $display("  %s update %0d: csel tap %0d (%0d selected) fine %0d (expected tap %0d fine %0d)",
               name, i + 1, low_tap(got[i][69:6]), $countones(got[i][69:6]), got[i][5:0],
               low_tap(e[i][69:6]), e[i][5:0]);
      if (got[i] !== e[i]) ok = 0;
    end
    check(ok, $sformatf("%s: select and fine code sequence", name));
  endtask

  // constant decision with K = 1 from the preset (c0, f0), started with TRACK_ONLY
  task automatic seq_case(input string name, input logic d, input int c0, input int f0, input int n);
    use_line = 1'b0;
    dec_force = d;
    preset(c0, f0);
    wr(A_CTRL, EN | TRK);
    expect_seq(name, c0, f0, n);
    wr(A_CTRL, OVR);
  endtask

  // override walk from the current codes (c0, f0) to (c1, f1)
  task automatic walk_case(input string name, input int c0, input int f0, input int c1,
                           input int f1, input int n);
    wr(A_OVR, 16'(c1) << 8 | 16'(f1));
    expect_seq(name, c0, f0, n);
    begin
      int stays = 1;
      repeat (3) begin next_upd(); if ({csel, fcode} !== e[n - 1]) stays = 0; end
      check(stays, $sformatf("%s: stays at the target", name));
    end
  endtask

  // --------------------------------------------------------------- track
  task automatic track_case(input string name, input int lx, input int ksel, input int c0,
                            input int f0, input int target, input int n_settle_max,
                            input int n_run, input bit need_move, input bit need_lock,
                            input bit band_known);
    int L, dev, dev0, settle, n_cross, maxdev, lo_seen, hi_seen, lock_at, lol_seen, sum;
    int n_cm, c_prev;
    int devv[0:511];
    L = 2 + lx;
    use_line = 1'b0;
    preset(c0, f0);
    set_line(23 * Q, target, 0, lx);
    use_line = 1'b1;
    repeat (lx + 3) next_upd();            // the stand-in's pipeline reflects the preset codes
    wr(A_CTRL, EN | TRK | (16'(ksel) << 4));
    lock_at = -1; lol_seen = 0; n_cm = 0; c_prev = low_tap(csel);
    for (int k = 0; k < n_run; k++) begin
      next_upd();
      if (low_tap(csel) != c_prev) n_cm++;
      c_prev = low_tap(csel);
      devv[k] = dev_now();
      if (lock === 1'b1 && lock_at < 0) lock_at = k;
      if (lol === 1'b1) lol_seen = 1;
    end
    dev0 = (c0 * 23 + f0) * Q - target;
    n_cross = -1;
    for (int k = 0; k < n_run && n_cross < 0; k++)
      if ((devv[k] > 0) != (dev0 > 0)) n_cross = k + 1;
    settle = 0;
    for (int k = n_run - 1; k >= 0; k--)
      if (iabs(devv[k]) > (L + 1) * Q) begin settle = k + 1; break; end
    maxdev = 0; lo_seen = 0; hi_seen = 0; sum = 0;
    for (int k = n_run - 32; k < n_run; k++) begin
      sum += devv[k];
      if (devv[k] < 0) lo_seen = 1; else hi_seen = 1;
      if (iabs(devv[k]) > maxdev) maxdev = iabs(devv[k]);
    end
    $display("  %s: L = %0d K = %0d start (%0d, %0d) %0.1f steps off, crossed at update %0d, inside +-(L+1) from update %0d, last 32 updates: dev max %0.1f, mean %0.2f steps, lock at update %0d, %0d carries and borrows",
             name, L, 1 << ksel, c0, f0, dev0 / 8.0, n_cross, settle,
             maxdev / 8.0, sum / 256.0, lock_at, n_cm);
    if (need_move)
      check(n_cm > 0, $sformatf("track %s: the dither crosses the coarse boundary", name));
    check(n_cross > 0 && n_cross <= n_settle_max,
          $sformatf("track %s: crosses within %0d updates", name, n_settle_max));
    check(lo_seen && hi_seen, $sformatf("track %s: dithers on both sides of the crossing", name));
    if (band_known)
      check_known(settle <= n_settle_max && maxdev <= (L + 1) * Q,
                  $sformatf("track %s: settles within %0d updates and dithers within +-%0d steps (dev max %0.1f; same-sign runs of 2 L + 1 = %0d decisions)",
                            name, n_settle_max, L + 1, maxdev / 8.0, 2 * L + 1));
    else
      check(settle <= n_settle_max && maxdev <= (L + 1) * Q,
            $sformatf("track %s: settles within %0d updates and dithers within +-%0d steps", name, n_settle_max, L + 1));
    if (need_lock)
      check(lock_at >= 0 && lol_seen == 0, $sformatf("track %s: lock rises, no lol", name));
    else
      check(lock_at < 0 && lol_seen == 0,
            $sformatf("track %s: a dither wider than the lock band (L = %0d) never locks, no lol", name, LL));
    use_line = 1'b0;
  endtask

  // --------------------------------------------------------------- search from reset
  // reset with the stand-in connected; expect the search to stop at c_exp, then calibration,
  // acquisition and lock on a stable crossing
  task automatic search_case(input string name, input int target, input int c_exp,
                             input bit start1);
    int n, n_srch, c_found, n_lock, dev, devm, k;
    logic [15:0] st;
    set_line(23 * Q, target, 416 * Q, 0);
    use_line = 1'b1;
    reset_dut();
    wait_state(2, 2000, n_srch);
    c_found = int'(dut.u_cal.c0_q);
    $display("  search %s: crossing at %0.2f steps (coarse %0.2f at fine 32), period %0d steps; decision at C_LO %0b; search stopped at coarse %0d after %0d updates",
             name, target / 8.0, (target / 8.0 - 32) / 23.0, 416, line.early(3 * 23 * Q + 32 * Q), c_found, n_srch);
    check(line.early(3 * 23 * Q + 32 * Q) == start1,
          $sformatf("search %s: the stand-in's decision at C_LO is %0b", name, start1));
    check(n_srch > 0 && c_found == c_exp,
          $sformatf("search %s: stops at the stable crossing, coarse %0d (got %0d)", name, c_exp, c_found));
    wait_state(4, 1500, n_lock);
    dev_max32(devm);
    rd(A_STAT, st);
    $display("  search %s: lock (state 4) %0d updates after the calibration started, F_cal %0d, codes (%0d, %0d), offset from the stable crossing up to %0.1f steps, STATUS 0x%04h",
             name, n_lock, dut.fcal, low_tap(csel), fcode, devm / 8.0, st);
    check(n_lock > 0 && lock === 1'b1 && devm <= (LL + 1) * Q && st[5:4] == 2'b00,
          $sformatf("search %s: calibration, acquisition and lock on the stable crossing (within +-%0d steps)", name, LL + 1));
    check(dut.fcal == 6'd23, $sformatf("search %s: F_cal 23 from the calibration (got %0d)", name, dut.fcal));
  endtask

  // --------------------------------------------------------------- calibration
  // lock on the stand-in (aperiodic, fcq), then start a calibration by the CAL bit after `phase`
  // more updates; results through refs
  task automatic cal_run(input int fcq, input int target, input int phase,
                         output int fcal, output int f0, output int f1, output int c0, output int c1,
                         output bit returned, output int n_cal);
    int n, cs, fs;
    logic [15:0] r;
    use_line = 1'b0;
    wr(A_FCAL, 16'd23);
    preset(20, 30);
    set_line(fcq, target, 0, 0);
    use_line = 1'b1;
    repeat (3) next_upd();
    wr(A_CTRL, EN | TRK | (16'd2 << 4));
    wait_state(4, 400, n);
    repeat (phase) next_upd();
    @(negedge clk); addr = A_CTRL; wdata = EN | TRK | CAL | (16'd2 << 4); we = 1'b1;
    @(negedge clk); we = 1'b0; #1;
    n = 0;
    while (int'(dut.state) != 2 && n < 20) begin next_upd(); n++; end
    cs = low_tap(csel); fs = int'(fcode);
    n_cal = 0;
    while (int'(dut.state) == 2 && n_cal < 1000) begin next_upd(); n_cal++; end
    returned = (low_tap(csel) == cs && int'(fcode) == fs && $countones(csel) == 1 && fsub == 2'b00);
    fcal = int'(dut.fcal);
    rd(A_CRES, r);
    f0 = int'(r[7:0]); f1 = int'(r[15:8]);
    c0 = int'(dut.u_cal.c0_q); c1 = int'(dut.u_cal.c1_q);
  endtask

  // the stand-in's crossing at coarse c in quarter steps: the largest fine code and calibration
  // banks (4 f + sub, sub in quarters) that are early
  function automatic int fx(input int c);
    int q;
    q = -1;
    for (int i = 0; i < 256; i++) if (c * line.fcq + i * (Q / 4) < line.target) q = i;
    fx = q;
  endfunction

  task automatic cal_case(input int fcq, input int off);
    int fcal, f0, f1, c0, c1, n_cal, e0, e1, efc, err8;
    bit returned;
    real F;
    F = fcq / 8.0;
    cal_run(fcq, 20 * fcq + 30 * Q + off, 7, fcal, f0, f1, c0, c1, returned, n_cal);
    e0 = fx(c0); e1 = fx(c1);
    efc = (((e0 > e1) ? e0 - e1 : e1 - e0) + 2) / 4;
    err8 = fcal * Q - fcq;
    $display("  cal F = %0.3f, crossing %0d/8 into a fine step: codes %0d/%0d, q0 %0d, q1 %0d quarter steps (line: %0d, %0d), F_cal %0d (error %0.3f), %0d updates, returned %0b",
             F, off, c0, c1, f0, f1, e0, e1, fcal, err8 / 8.0, n_cal, returned);
    check(f0 == e0 && f1 == e1 && fcal == efc && returned,
          $sformatf("cal F = %0.3f phase %0d/8: crossings and F_cal as the line gives them, codes and banks returned", F, off));
    check(4 * iabs(err8) < 3 * Q, $sformatf("cal F = %0.3f phase %0d/8: |F_cal - F| < 3/4 (the stated bound)", F, off));
    check_known(2 * iabs(err8) <= Q,
                $sformatf("cal F = %0.3f phase %0d/8: |F_cal - F| <= 0.5 (the calibration's aim): F_cal %0d", F, off, fcal));
  endtask

  // --------------------------------------------------------------- dll_track alone (gear)
  logic       tr_rst_n = 1'b0, tr_run = 1'b0, tr_geared = 1'b0, tr_dec = 1'b0;
  logic [1:0] tr_ksel = 2'd2;
  logic       tr_res;
  logic signed [2:0] tr_step;

  dll_track #(.L_WAIT(LW)) u_tr (
    .clk_log(clk), .rst_n(tr_rst_n), .slot(1'b1), .run(tr_run), .hold(1'b0),
    .geared(tr_geared), .dec(tr_dec), .ksel(tr_ksel), .res(tr_res), .step(tr_step)
  );

  // feed the decisions of pat (one character a slot, '0' or '1') and compare the steps taken
  // with exp ('.' none, '0' a tie, '+'/'-' one code, 'P'/'M' two codes)
  task automatic gear_case(input string name, input bit geared, input int ksel,
                           input string pat, input string exp);
    string got;
    got = "";
    @(negedge clk); tr_run = 1'b0; tr_geared = geared; tr_ksel = 2'(ksel);
    @(negedge clk); tr_run = 1'b1;
    for (int i = 0; i < pat.len(); i++) begin
      tr_dec = (pat[i] == "1");
      #1;
      if (!tr_res)                 got = {got, "."};
      else if (tr_step == 3'sd0)   got = {got, "0"};
      else if (tr_step == 3'sd1)   got = {got, "+"};
      else if (tr_step == -3'sd1)  got = {got, "-"};
      else if (tr_step == 3'sd2)   got = {got, "P"};
      else if (tr_step == -3'sd2)  got = {got, "M"};
      else                         got = {got, "?"};
      @(negedge clk);
    end
    tr_run = 1'b0;
    $display("  gear %s: decisions %s", name, pat);
    $display("  gear %s: steps     %s", name, got);
    $display("  gear %s: expected  %s", name, exp);
    check(got == exp, $sformatf("gear %s", name));
  endtask

  // --------------------------------------------------------------- dll_lock alone (K = 4 slew)
  logic       lk_rst_n = 1'b0, lk_run = 1'b0, lk_res = 1'b0;
  logic signed [2:0] lk_step = 3'sd0;
  logic       lk_lock, lk_lol, lk_loss;

  dll_lock #(.L(LL)) u_lk (
    .clk_log(clk), .rst_n(lk_rst_n), .slot(1'b1), .run(lk_run), .hold(1'b0), .clr(1'b1),
    .res(lk_res), .step(lk_step), .at_end(1'b0), .lock(lk_lock), .lol(lk_lol), .loss(lk_loss)
  );

  // ----------------------------------------------------------- the update-kind checker alone
  logic [63:0] kc_csel = 64'd1 << 10;
  logic [5:0]  kc_f = 6'd32, kc_fcal = 6'd23;
  logic        kc_rst_n = 1'b0;

  logic [1:0]  kc_s = 2'b00;

  dll_kind_chk u_kc (.clk_log(clk), .rst_n(kc_rst_n), .csel(kc_csel), .fcode(kc_f), .fsub(kc_s), .fcal(kc_fcal));

  // one update shown to the checker: csel one-hot at c, fine f, calibration banks sub, F_cal fc
  // (the value standing after the update)
  task automatic kc_upd(input int c, input int f, input logic [1:0] sub = 2'b00,
                        input int fc = 23);
    @(posedge clk); #1;
    kc_csel = 64'd1 << c;
    kc_f = 6'(f);
    kc_s = sub;
    kc_fcal = 6'(fc);
  endtask

  // one update with the select word sel, the fine code f, no banks, F_cal 23
  task automatic kc_sel(input logic [63:0] sel, input int f);
    @(posedge clk); #1;
    kc_csel = sel;
    kc_f = 6'(f);
    kc_s = 2'b00;
    kc_fcal = 6'd23;
  endtask

  // restart the checker (its reset) at the code (c, f), F_cal 23: the next update is compared
  // with this one only
  task automatic kc_at(input int c, input int f);
    @(posedge clk); #1;
    kc_rst_n = 1'b0;
    kc_csel = 64'd1 << c;
    kc_f = 6'(f);
    kc_s = 2'b00;
    kc_fcal = 6'd23;
    #1 kc_rst_n = 1'b1;
  endtask

  task automatic kc_expect(input string what, input int b0, input int n_exp);
    @(negedge clk); #1;
    check(u_kc.errors - b0 == n_exp,
          $sformatf("kinds: %s: %0d flag(s) (got %0d)", what, n_exp, u_kc.errors - b0));
  endtask

  // ------------------------------------------------------------ cosim wrapper
  logic        c_rst_n = 1'b0;
  wire  [72:0] code_bus;    // as the SPICE nodes see it: upd, fsub[1:0], fcode[5:0], csel[63:0]
  logic        c_dec;
  wire  [63:0] c_csel  = code_bus[63:0];
  wire  [5:0]  c_fcode = code_bus[69:64];
  wire  [1:0]  c_fsub  = code_bus[71:70];
  wire         c_upd   = code_bus[72];
  logic        cos_done = 1'b0, cos_ok_preset = 1'b1, cos_ok_track = 1'b0, cos_ok_steps = 1'b1;
  int          cos_first_change = -1;

  dll_cosim #(.C0(6'd20), .F0(6'd28), .KSEL(2'd0), .FCAL(6'd23)) cos (
    .clk_log(clk), .rst_n(c_rst_n), .dec(c_dec),
    .code_upd_fcode(code_bus[72:64]), .code_csel_hi(code_bus[63:32]), .code_csel_lo(code_bus[31:0]));
  dll_line_standin cline (.clk_log(clk), .csel(c_csel), .fcode(c_fcode), .fsub(c_fsub), .upd(c_upd), .dec(c_dec));
  dll_proto_mon cmon (.clk_log(clk), .en(cos.u_dll.rst_i), .csel(c_csel), .fcode(c_fcode), .fsub(c_fsub), .upd(c_upd));

  // --------------------------------------------------------------- main
  int n_unk, n_unk2, n, n2;
  logic [15:0] r;

  initial begin
    // ---------------------------------------------------------------- reset
    // dec unknown during and after reset: every output must still be known
    #(TCLK * 2 + 1234);
    n_unk = unknown_bits();
    check(low_tap(csel) == 10 && $countones(csel) == 1 && fcode == 6'd32,
          "reset: codes during reset are the reset codes (10, 32)");
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    n_unk2 = unknown_bits();
    rd(A_CODE, r);
    n_unk2 += unknown_bits();
    $display("reset_unknowns = %0d", n_unk + n_unk2);
    check(n_unk + n_unk2 == 0, "reset: no output bit X or Z during and after reset");
    check(r[13:8] < 6'd10 && r[13:8] > 6'd3 && r[5:0] == 6'd32,
          $sformatf("reset: the search has started its walk from (10, 32) down to (C_LO, 32): CODE 0x%04h", r));
    dec_force = 1'b0;
    mon_en = 1'b1;

    // register map: reset values (the product's CTRL: the search has started)
    rd(A_CTRL, r); check(r == 16'h0021, $sformatf("regs: CTRL reset 0x%04h (0x0021: EN, KSEL 2)", r));
    rd(A_OVR,  r); check(r == 16'h0A20, $sformatf("regs: OVR_CODE reset 0x%04h (0x0A20)", r));
    rd(A_FCAL, r); check(r == 16'd23,   $sformatf("regs: FCAL reset %0d (23)", r));
    rd(A_STAT, r); check(r == 16'h0100, $sformatf("regs: STATUS after reset 0x%04h (0x0100: state 1, search)", r));
    rd(A_SRCH, r); check(r == 16'h0403, $sformatf("regs: SEARCH reset 0x%04h (0x0403: C_LO 3, C_HI 4)", r));
    rd(A_CRES, r); check(r == 16'h0000, $sformatf("regs: CALRES reset 0x%04h (0)", r));
    begin
      logic [15:0] r7, rf;
      rd(4'h7, r7); rd(4'hF, rf);
      check(r7 == 16'h0000 && rf == 16'h0000, $sformatf("regs: unmapped 0x7, 0xF read 0x%04h, 0x%04h (0)", r7, rf));
    end

    // register map: readback
    wr(A_CTRL, OVR);
    rd(A_STAT, r); check(r[10:8] == 3'd5, $sformatf("regs: OVR gives state 5: STATUS 0x%04h", r));
    wr(A_CTRL, 16'h00F6); rd(A_CTRL, r);
    check(r == 16'h00B6, $sformatf("regs: CTRL write 0x00F6 reads 0x%04h (0x00B6: CAL reads 0)", r));
    wr(A_CTRL, OVR);
    wr(A_OVR, 16'hFF3F); rd(A_OVR, r);
    check(r == 16'h3F3F, $sformatf("regs: OVR_CODE write 0xFF3F reads 0x%04h (0x3F3F)", r));
    wr(A_OVR, 16'h0A20);
    wr(A_FCAL, 16'd1); rd(A_FCAL, r); check(r == 16'd2, $sformatf("regs: FCAL write 1 reads %0d (2)", r));
    wr(A_FCAL, 16'hFFD5); rd(A_FCAL, r); check(r == 16'd21, $sformatf("regs: FCAL write 0xFFD5 reads %0d (21)", r));
    wr(A_FCAL, 16'd23);
    wr(A_SRCH, 16'h0507); rd(A_SRCH, r); check(r == 16'h0507, $sformatf("regs: SEARCH readback 0x%04h (0x0507)", r));
    wr(A_SRCH, 16'h0403);
    begin
      logic [15:0] c1, c2, s1, s2;
      rd(A_CODE, c1); rd(A_CRES, s1);
      wr(A_CODE, 16'h1234); wr(A_CRES, 16'h1234);
      rd(A_CODE, c2); rd(A_CRES, s2);
      check(c1 == c2 && s1 == s2, $sformatf("regs: CODE 0x%04h and CALRES 0x%04h ignore writes", c2, s2));
    end

    // ---------------------------------------------------------------- the checker alone
    begin
      int b;
      kc_rst_n = 1'b1;
      kc_upd(10, 32);
      b = u_kc.errors;
      kc_upd(10, 40); kc_upd(10, 48); kc_upd(10, 56); kc_upd(10, 62);
      kc_upd(10, 63); kc_upd(11, 41);                           // carry of +1 (F_cal 23)
      kc_upd(11, 33); kc_upd(11, 25); kc_upd(11, 17); kc_upd(11, 9); kc_upd(11, 1);
      kc_upd(11, 0);  kc_upd(10, 22);                           // borrow of -1
      kc_upd(10, 30); kc_upd(10, 38); kc_upd(10, 46); kc_upd(10, 54); kc_upd(10, 62);
      kc_upd(11, 41);                                           // carry of +2
      kc_upd(11, 33); kc_upd(11, 25); kc_upd(11, 17); kc_upd(11, 9); kc_upd(11, 1);
      kc_upd(10, 22);                                           // borrow of -2
      kc_upd(11, 22); kc_upd(10, 22);                           // coarse up and down
      kc_upd(10, 22, 2'b10); kc_upd(10, 22, 2'b11); kc_upd(10, 22, 2'b00);
      // F_cal written at a carry's or a borrow's own update: it used the value before it
      kc_upd(10, 30); kc_upd(10, 38); kc_upd(10, 46); kc_upd(10, 54); kc_upd(10, 62);
      kc_upd(10, 63);
      kc_upd(11, 41, 2'b00, 20);                                // +1 with 23 (-2 with 20)
      kc_upd(11, 41, 2'b00, 20);
      kc_upd(10, 60, 2'b00, 20);                                // -1 with 20
      kc_upd(11, 41, 2'b00, 23);                                // +1 with 20 (+4 with 23)
      kc_expect("legal updates (fine moves of 8, carries and borrows of 1 and 2 steps, coarse up and down, calibration banks alone, F_cal from before a carry)", b, 0);
      b = u_kc.errors;
      kc_at(10, 63); kc_upd(11, 42, 2'b00, 20); kc_upd(12, 13, 2'b00, 30);
      kc_expect("a carry checked with the F_cal before it: net -9 with 20 (+1 with the 30 written with it)", b, 1);
      b = u_kc.errors; kc_at(11, 23); kc_upd(11, 24, 2'b10);    kc_expect("calibration banks changed with a fine move", b, 1);
      b = u_kc.errors; kc_at(11, 23); kc_upd(12, 23, 2'b10);    kc_expect("calibration banks changed with a coarse move", b, 1);
      b = u_kc.errors; kc_at(11, 23); kc_upd(11, 32);           kc_expect("a fine move of 9", b, 1);
      b = u_kc.errors; kc_at(11, 23); kc_upd(12, 33);           kc_expect("a coarse move up mixed with a fine move (net +33)", b, 1);
      b = u_kc.errors; kc_at(11, 23); kc_upd(10, 30);           kc_expect("a coarse move down mixed with a fine move (net -16)", b, 1);
      b = u_kc.errors; kc_at(11, 25); kc_sel(64'd3 << 11, 25);  kc_expect("a two-hot select", b, 1);
      b = u_kc.errors; kc_at(11, 25); kc_upd(13, 25);           kc_expect("a jump of two taps", b, 1);
      b = u_kc.errors; kc_at(11, 25); kc_upd(12, 25);           kc_expect("a coarse move up of one tap", b, 0);
      b = u_kc.errors; kc_upd(13, 5);                           kc_expect("a carry of net +3 steps", b, 1);
      b = u_kc.errors; kc_at(12, 5); kc_upd(11, 25);            kc_expect("a borrow of net -3 steps", b, 1);
      b = u_kc.errors; kc_at(12, 5); kc_upd(11, 0);             kc_expect("a move down with the fine code down (net -28)", b, 1);
      b = u_kc.errors; kc_at(11, 8); kc_sel(64'd0, 8);          kc_expect("no select", b, 1);
      b = u_kc.errors; kc_at(11, 8); kc_sel(64'h5 << 3, 8);     kc_expect("a select of two taps apart", b, 1);
      b = u_kc.errors; kc_at(11, 8); kc_sel('x, 8);             kc_expect("an unknown select", b, 1);
      kc_rst_n = 1'b0;
    end

    // ---------------------------------------------------------------- override walks
    dec_force = 1'b0;
    use_line = 1'b0;
    preset(10, 32);
    e[0] = cd(10, 24); e[1] = cd(10, 16); e[2] = cd(10, 8);  e[3] = cd(10, 5);
    e[4] = cd(11, 5);  e[5] = cd(12, 5);  e[6] = cd(13, 5);
    walk_case("walk (10, 32) -> (13, 5)", 10, 32, 13, 5, 7);
    e[0] = cd(13, 13); e[1] = cd(13, 21); e[2] = cd(13, 29); e[3] = cd(13, 37);
    e[4] = cd(13, 40); e[5] = cd(12, 40); e[6] = cd(11, 40);
    walk_case("walk (13, 5) -> (11, 40)", 13, 5, 11, 40, 7);
    e[0] = cd(11, 48); e[1] = cd(11, 56); e[2] = cd(11, 63);
    walk_case("walk (11, 40) -> (11, 63)", 11, 40, 11, 63, 3);
    for (int i = 0; i < 8; i++) e[i] = cd(11, (i == 7) ? 0 : 55 - 8 * i);
    walk_case("walk fine 63 -> 0 at one coarse code (D4)", 11, 63, 11, 0, 8);
    begin
      int nw, ok;
      // long walks: every update's kind is checked by dll_kind_chk; here the count
      wr(A_OVR, 16'h3F3F);
      nw = 0; ok = 0;
      while (nw < 200 && !ok) begin next_upd(); nw++; ok = (low_tap(csel) == 63 && fcode == 6'd63 && $countones(csel) == 1); end
      check(ok && nw == 8 + 52, $sformatf("walk (11, 0) -> (63, 63): %0d updates (8 fine + 52 coarse)", nw));
      wr(A_OVR, 16'h0000);
      nw = 0; ok = 0;
      while (nw < 200 && !ok) begin next_upd(); nw++; ok = (low_tap(csel) == 0 && fcode == 6'd0 && $countones(csel) == 1); end
      check(ok && nw == 8 + 63, $sformatf("walk (63, 63) -> (0, 0): %0d updates (8 fine + 63 coarse)", nw));
    end

    // ---------------------------------------------------------------- carry and borrow at K = 1
    // each carry and borrow is one update, csel one-hot on both sides, fine f + s - F_cal or
    // f + s + F_cal (dll_carry's rules)
    e[0] = cd(10, 63); e[1] = cd(11, 41); e[2] = cd(11, 42);
    seq_case("carry up: (10, 63) + 1 -> (11, 64 - 23)", 1'b1, 10, 62, 3);
    e[0] = cd(10, 0); e[1] = cd(9, 22); e[2] = cd(9, 21);
    seq_case("borrow down: (10, 0) - 1 -> (9, 23 - 1)", 1'b0, 10, 1, 3);
    for (int i = 0; i < 9; i++) e[i] = cd(10, 53 + i);
    e[9] = cd(10, 63); e[10] = cd(11, 42); e[11] = cd(11, 44);
    seq_case("carry up of a 2-code step: (10, 63) + 2 -> (11, 65 - 23)", 1'b1, 10, 52, 12);
    for (int i = 0; i < 9; i++) e[i] = cd(10, 10 - i);
    e[9] = cd(10, 0); e[10] = cd(9, 21); e[11] = cd(9, 19);
    seq_case("borrow down of a 2-code step: (10, 0) - 2 -> (9, 23 - 2)", 1'b0, 10, 11, 12);
    wr(A_FCAL, 16'd20);
    e[0] = cd(11, 44); e[1] = cd(11, 45);
    seq_case("carry up, F_cal 20: (10, 63) + 1 -> (11, 64 - 20)", 1'b1, 10, 63, 2);
    e[0] = cd(9, 19); e[1] = cd(9, 18);
    seq_case("borrow down, F_cal 20: (10, 0) - 1 -> (9, 20 - 1)", 1'b0, 10, 0, 2);
    wr(A_FCAL, 16'd23);
    // 2-code step: from (10, 40), decisions 1: nine steps of 1, then steps of 2
    for (int i = 0; i < 9; i++) e[i] = cd(10, 41 + i);
    e[9] = cd(10, 51); e[10] = cd(10, 53);
    seq_case("2-code step after 9 same-sign decisions", 1'b1, 10, 40, 11);

    // ---------------------------------------------------------------- gear (dll_track alone)
    tr_rst_n = 1'b1;
    gear_case("K = 1 before lock, 2-code step from the 10th same-sign decision", 1'b0, 2,
              "11111111111010000000000",
              "+++++++++PP-+---------M");
    gear_case("K = 2: majority windows, ties give no step, 4 ignored after a step", 1'b1, 1,
              "0101111110101011",
              ".0.0.+.....0.0.+");
    gear_case("K = 4: window, 4 ignored, the next window of the other sign or a tie keeps K", 1'b1, 2,
              "110100000001000000110111",
              "...+.......-.......0...+");
    gear_case("K = 4: next window repeats the sign: K = 1, 2-code step, a sign change restores K", 1'b1, 2,
              {"1011", "0000", "1111", "111111111111", "0", "0001", "1110"},
              {"...+", "....", "...+", "+++++++++PPP", "-", "....", "...+"});
    gear_case("K = 8: six ones of eight give +1, four give a tie", 1'b1, 3,
              "110101110000111001000000",
              ".......+...........0....");
    gear_case("K = 1 after lock (KSEL = 0): as before lock", 1'b1, 0,
              "1111111111100",
              "+++++++++PP--");

    // ---------------------------------------------------------------- tracking
    // crossing between codes (20, 30) and (20, 31)
    track_case("L2 +2", 0, 0, 20, 28, (20 * 23 + 30) * Q + Q / 2 + 1, 8, 80, 0, 1, 0);
    track_case("L2 -2", 0, 0, 20, 33, (20 * 23 + 30) * Q + Q / 2 + 1, 8, 80, 0, 1, 0);
    track_case("L3 +2", 1, 0, 20, 28, (20 * 23 + 30) * Q + Q / 2 + 1, 12, 80, 0, 0, 0);
    track_case("L4 +2", 2, 0, 20, 28, (20 * 23 + 30) * Q + Q / 2 + 1, 16, 80, 0, 0, 0);
    track_case("L4 -2", 2, 0, 20, 33, (20 * 23 + 30) * Q + Q / 2 + 1, 16, 80, 0, 0, 0);
    track_case("L2 +12", 0, 0, 20, 18, (20 * 23 + 30) * Q + Q / 2 + 1, 16, 80, 0, 1, 0);
    track_case("L2 carry", 0, 0, 20, 60, (20 * 23 + 62) * Q + Q / 2 + 1, 12, 80, 1, 1, 0);
    track_case("L2 borrow", 0, 0, 20, 3, (20 * 23 + 0) * Q + Q / 2 + 1, 12, 80, 1, 1, 0);
    track_case("L2 K4 +2", 0, 2, 20, 28, (20 * 23 + 30) * Q + Q / 2 + 1, 24, 120, 0, 1, 0);

    // ---------------------------------------------------------------- slews and lock (D6)
    begin
      int lock_at, cross_at, d0, k;
      // K = 1 on the whole logic, from 30 steps below the crossing
      use_line = 1'b0;
      preset(20, 0);
      set_line(23 * Q, (20 * 23 + 30) * Q + Q / 2 + 1, 0, 0);
      use_line = 1'b1;
      repeat (3) next_upd();
      wr(A_CTRL, EN | TRK | (16'd2 << 4));
      lock_at = -1; cross_at = -1;
      for (k = 0; k < 120; k++) begin
        next_upd();
        if (cross_at < 0 && dev_now() > 0) cross_at = k;
        if (lock_at < 0 && lock === 1'b1) lock_at = k;
      end
      $display("  slew K = 1 from 30 steps off: crosses at update %0d, lock at update %0d", cross_at, lock_at);
      check(cross_at > 0 && lock_at > cross_at,
            "slew K = 1 from 30 steps off: lock stays low until the crossing, then rises");
    end
    begin
      int k, lk_hi;
      // K = 4 on dll_lock alone: one step of +1 every K + L_WAIT = 8 updates, 30 steps
      lk_rst_n = 1'b1;
      @(negedge clk); lk_run = 1'b1;
      lk_hi = 0;
      for (k = 0; k < 240; k++) begin
        lk_res = (k % 8 == 7); lk_step = 3'sd1;
        @(negedge clk);
        if (lk_lock) lk_hi = 1;
      end
      lk_res = 1'b0;
      check(!lk_hi, "slew K = 4 (dll_lock alone, 30 steps of +1, one per 8 updates): lock stays low");
      // the same cadence dithering about the crossing (+1, -1): locks
      for (k = 0; k < 80; k++) begin
        lk_res = (k % 8 == 7); lk_step = ((k / 8) % 2) ? -3'sd1 : 3'sd1;
        @(negedge clk);
        if (lk_lock) lk_hi = 1;
      end
      lk_res = 1'b0;
      check(lk_hi, "K = 4 dither (dll_lock alone, +1 and -1 alternating, one per 8 updates): lock rises");
      // K = 1 slew, 2-code steps: 40 in a row give loss of lock
      @(negedge clk); lk_run = 1'b0;
      @(negedge clk); lk_run = 1'b1;
      lk_hi = 0; n = -1;
      for (k = 0; k < 60; k++) begin
        lk_res = 1'b1; lk_step = 3'sd2;
        #1; if (lk_loss && n < 0) n = k + 1;
        @(negedge clk);
        if (lk_lock) lk_hi = 1;
      end
      lk_res = 1'b0; lk_run = 1'b0;
      check(!lk_hi && n == 40, $sformatf("slew of 2-code steps (dll_lock alone): no lock, loss at the 40th step (%0d)", n));
    end

    // ---------------------------------------------------------------- search from reset
    // periodic stand-in: 23 steps a coarse step, period 416 steps (about 18 coarse steps)
    search_case("late at C_LO, crossing above the reset code", (14 * 23 + 40) * Q + 1, 15, 1'b0);
    search_case("early at C_LO, crossing at the reset code", (9 * 23 + 40) * Q + 1, 10, 1'b1);
    search_case("early at C_LO, crossing below the reset code", (6 * 23 + 40) * Q + 1, 7, 1'b1);
    search_case("late at C_LO, false point above it, crossing of the next period",
                (2 * 23 + 20) * Q + 1, 20, 1'b0);
    begin
      int k, moved, c_hold, f_hold;
      // one crossing only, at coarse 61: no acceptable code (C_HI = 4)
      set_line(23 * Q, (61 * 23 + 40) * Q + 1, 0, 0);
      use_line = 1'b1;
      reset_dut();
      n = 0;
      while (dut.search_fail !== 1'b1 && n < 2000) begin next_upd(); n++; end
      c_hold = low_tap(csel); f_hold = int'(fcode);
      moved = 0;
      for (k = 0; k < 40; k++) begin next_upd(); if (low_tap(csel) != c_hold || int'(fcode) != f_hold) moved = 1; end
      rd(A_STAT, r);
      $display("  search fail: after %0d updates, codes (%0d, %0d), STATUS 0x%04h", n, c_hold, f_hold, r);
      check(r[5] && r[10:8] == 3'd1 && !moved && c_hold == 63 - 4 && f_hold == 32,
            "search: crossing above 63 - C_HI: SEARCH_FAIL, state holds in search, codes still at (59, 32)");
      check(n <= 1 + 4 + 63 + (64 - 3 - 4) * (1 + LW + 8),
            $sformatf("search: failure within the search's bound, %0d updates (%0d)", 1 + 4 + 63 + (64 - 3 - 4) * (1 + LW + 8), n));
      wr(A_CTRL, OVR);
      rd(A_STAT, r);
      check(r[5] && r[10:8] == 3'd5, $sformatf("search: SEARCH_FAIL stays readable under override: STATUS 0x%04h", r));
      // a new start searches again (C_HI = 1 now accepts coarse 62) and clears SEARCH_FAIL
      wr(A_SRCH, 16'h0103);
      wr(A_CTRL, EN | (16'd2 << 4));
      wait_state(2, 2000, n);
      rd(A_STAT, r);
      check(n > 0 && !r[5] && int'(dut.u_cal.c0_q) == 62,
            $sformatf("search: with C_HI = 1 a new start finds coarse 62 and clears SEARCH_FAIL (%0d)", dut.u_cal.c0_q));
    end

    // ---------------------------------------------------------------- calibration accuracy
    reset_dut();
    wr(A_CTRL, OVR | (16'd2 << 4));
    begin
      int fv[0:6];
      fv[0] = 176; fv[1] = 178; fv[2] = 180; fv[3] = 182; fv[4] = 184; fv[5] = 124; fv[6] = 224;
      for (int i = 0; i < 7; i++)
        for (int o = 1; o < 8; o += 2)
          cal_case(fv[i], o);
    end
    begin
      int fcal, f0, f1, c0, c1, n_cal, fc_first, same, maxn;
      bit returned;
      // R6: a calibration started at every phase of the limit cycle (period 2 (L + 1) = 6)
      same = 1; maxn = 0; fc_first = -1;
      for (int ph = 0; ph < 6; ph++) begin
        cal_run(180, 20 * 180 + 30 * Q + 3, ph, fcal, f0, f1, c0, c1, returned, n_cal);
        $display("  cal R6: started %0d updates into the limit cycle: F_cal %0d, f0 %0d, f1 %0d, %0d updates, returned %0b",
                 ph, fcal, f0, f1, n_cal, returned);
        if (fc_first < 0) fc_first = fcal;
        if (fcal != fc_first || !returned) same = 0;
        if (n_cal > maxn) maxn = n_cal;
      end
      check(same && iabs(fc_first * Q - 180) < Q,
            "cal R6: the same F_cal from every phase of the limit cycle, within the bound, codes returned");
      check(maxn <= 18 * (LW + 27) + 12 + LW + 1,
            $sformatf("cal: a calibration takes at most the stated %0d updates (longest %0d)", 18 * (LW + 27) + 12 + LW + 1, maxn));
    end

    // ---------------------------------------------------------------- trim_fail (R8)
    begin
      int n_cal, n_tf;
      // fine span 63 steps, coarse step 70: crossing inside the fine range at coarse 10
      set_line(70 * Q, (10 * 70 + 30) * Q + 1, 0, 0);
      use_line = 1'b1;
      reset_dut();
      wait_state(2, 2000, n);
      n_tf = 0;
      while (dut.trim_fail !== 1'b1 && int'(dut.state) == 2 && n_tf < 2000) begin next_upd(); n_tf++; end
      $display("  trim: fine line 63 steps, coarse step 70, crossing at (10, 30.1): search %0d updates, trim_fail %0d updates into the calibration (bound %0d)",
               n, n_tf, CAL_BOUND);
      check(dut.trim_fail === 1'b1 && n_tf <= CAL_BOUND,
            $sformatf("trim: a fine line shorter than a coarse step gives trim_fail within %0d updates (%0d)", CAL_BOUND, n_tf));
      wait_state(4, 1000, n2);
      rd(A_STAT, r);
      check(dut.fcal == 6'd23 && r[4] && n2 > 0 && lock === 1'b1,
            $sformatf("trim: F_cal keeps 23, the sequencer goes on to lock at the crossing inside the range: STATUS 0x%04h", r));
      // crossing in the gap between (10, 63) and (11, 0): the stride test fails at 11, and
      // again after the move to 10
      set_line(70 * Q, (10 * 70 + 66) * Q + 1, 0, 0);
      reset_dut();
      wait_state(2, 2000, n);
      n_tf = 0;
      while (dut.trim_fail !== 1'b1 && int'(dut.state) == 2 && n_tf < 2000) begin next_upd(); n_tf++; end
      $display("  trim: crossing in the gap at (10, 66.1): search %0d updates, trim_fail %0d updates into the calibration (bound %0d)",
               n, n_tf, CAL_BOUND);
      check(dut.trim_fail === 1'b1 && n_tf <= CAL_BOUND,
            $sformatf("trim: crossing in the gap gives trim_fail within %0d updates (%0d)", CAL_BOUND, n_tf));
      wait_state(3, 200, n2);
      n = 0;
      repeat (300) begin next_upd(); if (lock === 1'b1) n++; end
      rd(A_STAT, r);
      check(n2 >= 0 && r[4] && dut.fcal == 6'd23 && n == 0,
            $sformatf("trim: F_cal keeps 23, TRIM_FAIL stays, the loop goes on and never locks across the gap: STATUS 0x%04h", r));
    end

    // ---------------------------------------------------------------- gear on the whole logic
    begin
      int k, t_slew, t_back, n_big, lk_low, lol_hi, cross_at, maxdev, pp, n_pre;
      use_line = 1'b0;
      wr(A_FCAL, 16'd23);
      preset(20, 28);
      set_line(23 * Q, (20 * 23 + 30) * Q + Q / 2 + 1, 0, 0);
      use_line = 1'b1;
      repeat (3) next_upd();
      wr(A_CTRL, EN | TRK | (16'd2 << 4));
      wait_state(4, 200, n);
      repeat (40) next_upd();
      // the crossing jumps 30 steps up
      line.target = line.target + 30 * Q;
      t_slew = -1; t_back = -1; n_big = 0; lk_low = 0; lol_hi = 0; cross_at = -1; n_pre = 0;
      pp = pos_now();
      for (k = 0; k < 160; k++) begin
        next_upd();
        if (t_slew < 0 && dut.u_track.slew_q) t_slew = k;
        if (t_slew < 0 && pos_now() != pp) n_pre++;
        if (t_slew >= 0 && t_back < 0 && !dut.u_track.slew_q) t_back = k;
        if (pos_now() - pp == 2 * Q) n_big++;
        pp = pos_now();
        if (cross_at < 0 && dev_now() > 0) cross_at = k;
        if (lock !== 1'b1) lk_low = 1;
        if (lol !== 1'b0) lol_hi = 1;
      end
      maxdev = 0;
      for (k = 0; k < 48; k++) begin next_upd(); if (iabs(dev_now()) > maxdev) maxdev = iabs(dev_now()); end
      $display("  gear: jump of 30 steps at K = 4: %0d steps at K = 4, K = 1 from update %0d, %0d 2-code steps, crossed at update %0d, K = 4 again from update %0d, then within %0.1f steps",
               n_pre, t_slew, n_big, cross_at, t_back, maxdev / 8.0);
      check(n_pre >= 1 && n_pre <= 2 && t_slew >= 4 + LW && t_slew <= 3 * 4 + 2 * LW + 3 && n_big > 0 &&
            cross_at > t_slew && t_back > cross_at,
            "gear: a jump: steps at K = 4, K = 1 once a window repeats the step's sign, 2-code steps, K back after the crossing");
      check(!lk_low && !lol_hi && maxdev <= (LL + 1) * Q,
            "gear: lock held through the slew, no lol, back within the band");
    end

    // ---------------------------------------------------------------- loss of lock and restart
    begin
      int k, st_seen;
      use_line = 1'b0;
      dec_force = 1'b1;
      preset(63, 61);
      wr(A_CTRL, EN | TRK);
      n = -1;
      for (k = 0; k < 10 && n < 0; k++) begin next_upd(); if (lol === 1'b1) n = k; end
      st_seen = int'(dut.state);
      n2 = (low_tap(csel) == 63 && fcode == 6'd63) ? 1 : 0;
      rd(A_STAT, r);
      check(n >= 0 && n2 == 1 && st_seen == 1 && r[2:1] == 2'b11,
            $sformatf("lol: at the end of the range (63, 63): LOL, LOL_SEEN, restart to search (state %0d): STATUS 0x%04h", st_seen, r));
      wr(A_CTRL, OVR);                      // override: flags clear
      wr(A_STAT, 16'h0004);                 // W1C LOL_SEEN
      rd(A_STAT, r);
      check(r[2:0] == 3'b000, $sformatf("lol: LOL_SEEN clears by W1C: STATUS 0x%04h", r));
      // 40 same-sign decisions at the largest step: 9 of 1, then 40 of 2
      preset(30, 0);
      wr(A_CTRL, EN | TRK);
      n = -1;
      for (k = 0; k < 80 && n < 0; k++) begin
        next_upd();
        if (lol === 1'b1) n = k + 1;
      end
      check(n == 49 && int'(dut.state) == 1,
            $sformatf("lol: 9 steps of 1 and 40 same-sign 2-code steps, a carry one update like any step (49 updates: %0d), restart to search", n));
      wr(A_CTRL, OVR);
    end
    begin
      int k, n_lol, n_srch, n_lk, dev, devm;
      // restart on the stand-in: lock, then the crossings move so that tracking runs into
      // the bottom of the range; the search finds the next stable crossing and locks again
      use_line = 1'b0;
      preset(6, 20);
      set_line(23 * Q, (6 * 23 + 20) * Q + 1, 416 * Q, 0);
      use_line = 1'b1;
      repeat (3) next_upd();
      wr(A_CTRL, EN | TRK | (16'd2 << 4));
      wait_state(4, 200, n);
      line.target = line.target - 208 * Q + 20 * Q;
      n_lol = -1;
      for (k = 0; k < 300 && n_lol < 0; k++) begin next_upd(); if (lol === 1'b1) n_lol = k; end
      wait_state(4, 3000, n_lk);
      dev_max32(devm);
      $display("  restart: lol %0d updates after the crossings moved, lock again %0d updates later at (%0d, %0d), within %0.1f steps of a stable crossing",
               n_lol, n_lk, low_tap(csel), fcode, devm / 8.0);
      check(n_lol > 0 && n_lk > 0 && lock === 1'b1 && devm <= (LL + 1) * Q,
            "restart: loss of lock at the end of the range, search, calibration and lock on the next stable crossing");
      wr(A_CTRL, OVR);
    end

    // ---------------------------------------------------------------- freeze
    begin
      logic [63:0] s0; logic [5:0] f0; logic [1:0] sb0; int moved, k, lk0, p0, ones, n_up, bad;
      // frozen while tracking: codes, state and lock hold under constant decisions
      use_line = 1'b0;
      dec_force = 1'b1;
      preset(20, 30);
      wr(A_CTRL, EN | TRK);
      repeat (3) next_upd();
      wr(A_CTRL, EN | TRK | FRZ);
      next_upd();
      hold_for(20, 3, s0, f0, sb0, moved);
      check(!moved, "freeze: codes and state hold under constant decisions");
      wr(A_CTRL, EN | TRK);
      next_upd(); next_upd();
      check(fcode != f0, "freeze: released, tracking goes on");
      // FREEZE with EN clear holds acquire too; clearing FREEZE with EN clear goes idle
      wr(A_CTRL, TRK | FRZ);
      next_upd();
      hold_for(20, 3, s0, f0, sb0, moved);
      check(!moved, "freeze: with EN clear, codes and state (acquire) hold");
      wr(A_CTRL, TRK);
      next_upd();
      check(int'(dut.state) == 0 && csel === s0 && fcode === f0,
            "freeze: cleared with EN clear, the sequencer goes idle with the codes held");
      // frozen in the search: the search holds, then goes on
      reset_dut();
      set_line(23 * Q, (14 * 23 + 40) * Q + 1, 416 * Q, 0);
      use_line = 1'b1;
      repeat (30) next_upd();
      wr(A_CTRL, EN | FRZ | (16'd2 << 4));
      next_upd();
      hold_for(40, 1, s0, f0, sb0, moved);
      check(!moved, "freeze: the search holds its codes and state");
      wr(A_CTRL, EN | (16'd2 << 4));
      // frozen with EN clear in a sub-unit trial of the calibration: codes, banks and state hold
      wait_state(2, 2000, n);
      for (k = 0; k < 1000 && fsub == 2'b00; k++) next_upd();
      wr(A_CTRL, FRZ | (16'd2 << 4));
      next_upd();
      hold_for(40, 2, s0, f0, sb0, moved);
      check(n >= 0 && sb0 != 2'b00 && !moved,
            "freeze: with EN clear, the calibration holds its codes, banks and state");
      wr(A_CTRL, EN | (16'd2 << 4));
      wait_state(4, 2000, n);
      check(n > 0 && int'(dut.u_cal.c0_q) == 15, "freeze: released, the search goes on to the stable crossing, the calibration on to lock");
      // locked in track (design review E6): FREEZE with EN clear, then EN | FREEZE, while every
      // decision is 1 (the crossing moved 12 steps up): state, codes and flags hold; then EN
      // alone: tracking goes on from the held codes (no search, no calibration, lock held), the
      // first move one or two fine steps up within 2 K + L + 2 updates (K = 4)
      wr(A_CTRL, FRZ | (16'd2 << 4));
      line.target = line.target + 12 * Q;
      next_upd();
      s0 = csel; f0 = fcode; p0 = pos_now(); moved = 0; ones = 0;
      for (k = 0; k < 48; k++) begin
        if (k == 24) wr(A_CTRL, EN | FRZ | (16'd2 << 4));
        next_upd();
        if (csel !== s0 || fcode !== f0 || int'(dut.state) != 4 || lock !== 1'b1 || lol !== 1'b0) moved = 1;
        if (k >= 3 && dec === 1'b1) ones++;
      end
      check(!moved && ones == 45, $sformatf("freeze: locked in track, FREEZE with EN clear then EN | FREEZE: state, codes, lock and lol hold (%0d of 45 decisions 1)", ones));
      wr(A_CTRL, EN | (16'd2 << 4));
      n = -1; n_up = -1; bad = 0;
      for (k = 0; k < 300 && n_up < 0; k++) begin
        next_upd();
        if ((int'(dut.state) != 3 && int'(dut.state) != 4) || lock !== 1'b1 || lol !== 1'b0) bad = 1;
        if (n < 0 && pos_now() != p0) begin
          n = k;
          if (pos_now() - p0 < Q || pos_now() - p0 > 2 * Q) bad = 1;
        end
        if (dev_now() > 0) n_up = k;
      end
      $display("  freeze: resumed, first move %0d updates after FREEZE cleared, crossing reached after %0d", n, n_up);
      check(!bad && n >= 0 && n <= 2 * 4 + LL + 2 && n_up > 0,
            "freeze: FREEZE cleared with EN: tracking goes on from the held codes (acquire or track, lock held, first move up by 1-2 steps in time) to the moved crossing");
      // frozen and locked: lock holds; OVR wins over FREEZE
      lk0 = lock;
      wr(A_CTRL, EN | FRZ | (16'd2 << 4));
      line.target = line.target + 100 * Q;
      repeat (20) next_upd();
      check(lk0 === 1'b1 && lock === 1'b1 && lol === 1'b0, "freeze: lock held while frozen");
      wr(A_OVR, 16'h0520);
      wr(A_CTRL, OVR | FRZ);
      repeat (30) next_upd();
      check(low_tap(csel) == 5 && fcode == 6'd32 && int'(dut.state) == 5 && lock === 1'b0,
            "freeze: OVR over FREEZE: the codes walk to OVR_CODE, flags clear");
      // EN cleared in a calibration at the update where a coarse move is made with a sub-unit
      // bank on, FREEZE written in the next cycle (back to back): the move is one update with
      // the banks as they stood, the banks clear at the next update, in an update of their own
      // (FREEZE takes effect only after it), and FREEZE then holds the codes in idle
      reset_dut();
      set_line(23 * Q, (14 * 23 + 40) * Q + 1, 416 * Q, 0);
      use_line = 1'b1;
      wait_state(2, 2000, n);
      for (k = 0; k < 2000; k++) begin
        @(negedge clk); #1;
        if (fsub != 2'b00 && dut.walk && fcode == dut.w_f && dut.w_c != dut.live_c) break;
      end
      begin
        logic [63:0] sb, s1, s2; logic [5:0] fb, f1, f2; logic [1:0] b1, b2;
        sb = csel; fb = fcode;
        addr = A_CTRL; wdata = 16'd2 << 4; we = 1'b1;
        @(negedge clk); #1;
        s1 = csel; f1 = fcode; b1 = fsub;
        wdata = FRZ | (16'd2 << 4);
        @(negedge clk); #1;
        we = 1'b0;
        s2 = csel; f2 = fcode; b2 = fsub;
        hold_for(20, 0, s0, f0, sb0, moved);
        $display("  freeze: EN cleared at a coarse move with banks %b: tap %0d -> %0d fine %0d -> %0d, then banks %b, held at tap %0d fine %0d banks %b",
                 b1, low_tap(sb), low_tap(s1), fb, f1, b2, low_tap(s0), f0, sb0);
        check(n >= 0 && k < 2000 && b1 != 2'b00 && $countones(s1) == 1 && f1 == fb &&
              iabs(low_tap(s1) - low_tap(sb)) == 1 && b2 == 2'b00 && s2 === s1 && f2 === f1 &&
              s0 === s1 && f0 === f1 && sb0 == 2'b00 && !moved,
              "freeze: EN cleared a calibration at a coarse move with a bank on: the move in one update, the banks cleared in the next on their own, then FREEZE holds codes and banks in idle");
      end
      wr(A_CTRL, 16'd2 << 4);
      next_upd();
      check(fsub == 2'b00 && csel === s0 && fcode === f0 && int'(dut.state) == 0,
            "freeze: cleared with EN clear, codes and banks hold in idle");
      wr(A_CTRL, OVR);
    end

    // ---------------------------------------------------------------- kinds over the run
    $display("  kind check: %0d updates, %0d coarse moves (%0d carries and borrows), %0d flags",
             dut.u_chk.updates, dut.u_chk.moves, dut.u_chk.carries, dut.u_chk.errors);
    check(dut.u_chk.updates > 10000 && dut.u_chk.moves > 500 && dut.u_chk.carries > 10,
          "kinds: every update of the run checked (walks, search, calibrations, tracking, carries)");
    if (dut.u_chk.errors != 0) begin
      $display("FAIL kinds: %0d updates of the logic break the kind rule (each counted as a failure)", dut.u_chk.errors);
      n_fail += dut.u_chk.errors;
    end else check(1'b1, "kinds: no update of the logic breaks the kind rule");

    // ---------------------------------------------------------------- upd protocol
    $display("  upd monitor: %0d cycles, %0d code changes, %0d select changes, %0d errors",
             mon.cycles, mon.changes, mon.coarse, mon.errors);
    check(mon.errors == 0 && mon.cycles > 1000 && mon.changes > 100 && mon.coarse > 100,
          "upd: codes never change while upd is high, cadence kept, csel one-hot at every update through the coarse moves");

    // ---------------------------------------------------------------- cosim wrapper
    wait (cos_done);
    check(cos_ok_preset, "cosim: reset codes C0/F0 up to the first slot, upd low until the falling edge after edge 2");
    check(cos_first_change == 3, $sformatf("cosim: first tracked code change at edge %0d after reset release (3: tracking from reset)", cos_first_change));
    check(cos_ok_steps, "cosim: from two fine steps off, one step of +-1 a decision");
    check(cos_ok_track, "cosim: tracks the stand-in line within +-3 steps (L = 2), lock rises");
    check(cmon.errors == 0 && cmon.changes > 5, "cosim: upd protocol on code_bus");
    if (cos.u_dll.u_chk.errors != 0) begin
      $display("FAIL cosim kinds: %0d updates break the kind rule", cos.u_dll.u_chk.errors);
      n_fail += cos.u_dll.u_chk.errors;
    end

    $display("known misses = %0d", n_known);
    $display("%0d passed, %0d failed", n_pass, n_fail);
    if (n_fail != 0) $stop(0);   // with vvp -N: exit code 1, nothing printed after the count
    $finish(0);
  end

  initial begin
    int edge_n, maxdev, dev, pp;
    cline.fcq    = 23 * Q;
    cline.target = (20 * 23 + 30) * Q + Q / 2 + 1;
    cline.lx     = 0;
    #(TCLK * 3 + 2345);
    c_rst_n = 1'b1;
    edge_n = 0;
    pp = (20 * 23 + 28) * Q;
    while (edge_n < 40) begin
      @(posedge clk); edge_n++;
      #1;
      if (c_upd !== 1'b0) cos_ok_preset = 0;
      if (cos_first_change < 0 && !(low_tap(c_csel) == 20 && $countones(c_csel) == 1 && c_fcode == 6'd28))
        cos_first_change = edge_n;
      @(negedge clk); #1;
      if (edge_n < 2 && c_upd !== 1'b0) cos_ok_preset = 0;
      if (edge_n >= 2 && c_upd !== 1'b1) cos_ok_preset = 0;
      dev = low_tap(c_csel) * cline.fcq + int'(c_fcode) * Q - pp;
      if (dev != 0 && dev != Q && dev != -Q) cos_ok_steps = 0;
      pp = low_tap(c_csel) * cline.fcq + int'(c_fcode) * Q;
    end
    maxdev = 0;
    repeat (64) begin
      @(negedge clk); #1;
      dev = low_tap(c_csel) * cline.fcq + int'(c_fcode) * Q - cline.target;
      if (dev < 0) dev = -dev;
      if (dev > maxdev) maxdev = dev;
    end
    cos_ok_track = (maxdev <= 3 * Q) && (cos.lock === 1'b1);   // +-(L + 1) with L = 2
    $display("  cosim: first tracked change at edge %0d, dev max %0.1f steps, lock %b",
             cos_first_change, maxdev / 8.0, cos.lock);
    cos_done = 1'b1;
  end

endmodule
