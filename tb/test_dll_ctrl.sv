`timescale 1ps/1ps
// Self-checking bench of the deskew DLL logic (dll_ctrl) and of its co-simulation wrapper
// (dll_cosim), in Icarus. Build and run from the repository root:
//   iverilog -g2012 -o build/test_dll_ctrl.vvp tb/test_dll_ctrl.sv tb/dll_cosim.sv rtl/*.sv
//   vvp -N build/test_dll_ctrl.vvp
// This file comes first so that every module takes its timescale. The last line printed is
// "N passed, N failed"; the reset check prints "reset_unknowns = N". With vvp -N the exit code
// is 1 when anything failed, 0 otherwise.
//
// Checks
//   reset    every output bit, during reset and after its release, is neither X nor Z
//   regs     reset values and readback of the register map, F_cal clamp, W1C of LOL_SEEN
//   track    stand-in line (below) from presets off lock: converges, dithers within
//            +-(L + 1) fine steps around the crossing, visits both sides, raises lock, no lol
//   carry    carry up, borrow down and multi-tap override walks: the exact sequence of
//            one-hot / two-hot selects and fine codes, update by update
//   average  K = 2, 4, 8: majority per window, ties give no step
//   lol      range end and 40 same-sign results raise lol; freeze holds the codes
//   upd      protocol monitor over the whole run (codes change only at clk_log rising edges,
//            where upd falls; upd low in the first half of every cycle and high in the second,
//            csel always one-hot or adjacent two-hot)
//   cosim    dll_cosim preset phase timing and tracking with the stand-in line
//
// Stand-in line: the delay in fine steps is pos = c * FC + f, with c the lowest selected tap
// (the tap the rising edge follows) and FC fine steps per coarse step. code_reg is modelled as
// taking the codes just after the falling edge (upd high, codes still), the detector as dec = 1
// while 2 * pos < target2 (target2 = twice the crossing, odd: the crossing lies between two
// codes), the retimer as two flops on clk_log, then lx more updates (clk_log cycles) of delay.
// A code written at slot k is then first acted on at slot k + 3 + lx: the loop's latency in
// updates is L = 2 + lx.
// Sampling convention: the bench reads the codes 1 ps after a falling edge of clk_log, inside
// the upd-high half of the cycle.

module dll_line_standin #(parameter int FC = 23) (
  input  logic        clk_log,
  input  logic [63:0] csel,
  input  logic [5:0]  fcode,
  input  logic        upd,
  output logic        dec
);
  int   target2 = 0;     // twice the crossing position, in fine steps
  int   lx      = 0;     // extra decision latency in updates
  int   pos     = 0;     // position applied by the modelled code_reg
  logic pd = 1'b0;
  logic r1 = 1'b0, r2 = 1'b0;
  logic [31:0] hist = '0;

  function automatic int low_tap(input logic [63:0] s);
    low_tap = -1;
    for (int i = 63; i >= 0; i--) if (s[i] === 1'b1) low_tap = i;
  endfunction

  always @(negedge clk_log) begin
    #1;
    if (upd === 1'b1) begin
      pos = low_tap(csel) * FC + int'(fcode);
      pd  = (2 * pos < target2);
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
  input logic        upd
);
  int   errors = 0, cycles = 0, changes = 0, twohot = 0;
  time  t_edge = 0;
  logic have = 1'b0;
  logic [63:0] p_csel;
  logic [5:0]  p_fcode;

  always @(posedge clk_log) t_edge = $time;

  always @(csel or fcode) if (en && $time != t_edge) begin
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
        changed = (csel !== p_csel) || (fcode !== p_fcode);
        cycles++;
        if (changed) changes++;
        if (upd !== 1'b1) begin
          errors++;
          $display("  upd monitor: upd not high after a falling edge, %0t", $time);
        end
      end
      if ($countones(csel) == 2 && (csel & (csel >> 1)) != 64'd0) twohot++;
      else if (!($countones(csel) == 1)) begin
        errors++;
        $display("  upd monitor: csel %h neither one-hot nor adjacent two-hot, %0t", csel, $time);
      end
      p_csel  = csel;
      p_fcode = fcode;
      have    = 1'b1;
    end
  end
endmodule

module test_dll_ctrl;
  localparam int  TCLK = 10000;   // clk_log period, ps (100 MHz)
  localparam int  FC   = 23;      // stand-in line: fine steps per coarse step (= F_cal default)
  localparam int  LL   = 4;       // lock band parameter of the logic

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
  logic        upd, lock, lol, dec, line_dec;
  logic        mon_en = 1'b0;

  int n_pass = 0, n_fail = 0;

  always #(TCLK / 2) clk = ~clk;

  assign dec = use_line ? line_dec : dec_force;

  dll_ctrl #(.C_RST(6'd10), .F_RST(6'd32), .FCAL_RST(6'd23), .KSEL_RST(2'd2), .L_LOCK(LL)) dut (
    .clk_log(clk), .rst_n(rst_n), .dec(dec),
    .addr(addr), .wdata(wdata), .we(we), .re(re), .rdata(rdata),
    .csel(csel), .fcode(fcode), .upd(upd), .lock(lock), .lol(lol)
  );

  dll_line_standin #(.FC(FC)) line (.clk_log(clk), .csel(csel), .fcode(fcode), .upd(upd), .dec(line_dec));
  dll_proto_mon mon (.clk_log(clk), .en(mon_en), .csel(csel), .fcode(fcode), .upd(upd));

  // ------------------------------------------------------- tasks and functions
  task automatic check(input bit ok, input string what);
    if (ok) begin n_pass++; $display("PASS %s", what); end
    else    begin n_fail++; $display("FAIL %s", what); end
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
    logic [88:0] v;
    unknown_bits = 0;
    v = {csel, fcode, upd, lock, lol, rdata};
    for (int i = 0; i < 89; i++) if (v[i] === 1'bx || v[i] === 1'bz) unknown_bits++;
  endfunction

  // wait for the next upd-high half cycle and sample just inside it (codes as code_reg applies
  // them)
  task automatic next_upd();
    @(negedge clk); #1;
    while (upd !== 1'b1) begin @(negedge clk); #1; end
  endtask

  // walk to the given codes under override with tracking off, then let the decisions flush
  task automatic preset(input int c, input int f);
    wr(4'h0, 16'h0004 | (16'(dut.ksel) << 4));
    wr(4'h1, 16'(c) << 8 | 16'(f));
    repeat (200) begin
      next_upd();
      if (low_tap(csel) == c && $countones(csel) == 1 && int'(fcode) == f) break;
    end
    repeat (4) next_upd();
  endtask

  // --------------------------------------------------------------- (b) track
  task automatic track_case(input string name, input int lx, input int ksel, input int c0,
                            input int f0, input int target2, input int n_settle_max,
                            input int n_run, input bit need_move);
    int L, pos, dev2, dev2_0, settle, n_cross, maxdev2, lo_seen, hi_seen, lock_at, lol_seen, sum2;
    int n_two;
    int posv[0:511];
    L = 2 + lx;
    use_line = 1'b0;
    preset(c0, f0);
    line.target2 = target2;
    line.lx      = lx;
    use_line     = 1'b1;
    repeat (lx + 3) next_upd();            // the stand-in's pipeline reflects the preset codes
    wr(4'h0, 16'(ksel) << 4 | 16'h0001);   // tracking on, override off
    lock_at = -1; lol_seen = 0; n_two = 0;
    for (int k = 0; k < n_run; k++) begin
      next_upd();
      if ($countones(csel) == 2) n_two++;
      posv[k] = low_tap(csel) * FC + int'(fcode);
      if (lock === 1'b1 && lock_at < 0) lock_at = k;
      if (lol === 1'b1) lol_seen = 1;
    end
    // first crossing: first update on the other side of the crossing from the preset
    dev2_0 = 2 * (c0 * FC + f0) - target2;
    n_cross = -1;
    for (int k = 0; k < n_run && n_cross < 0; k++)
      if ((2 * posv[k] - target2 > 0) != (dev2_0 > 0)) n_cross = k + 1;
    // settle: first update after which the position stays inside +-(L + 1) of the crossing
    settle = -1;
    for (int k = n_run - 1; k >= 0; k--) begin
      dev2 = 2 * posv[k] - target2;
      if (dev2 < 0) dev2 = -dev2;
      if (dev2 > 2 * (L + 1)) begin settle = k + 1; break; end
    end
    if (settle < 0) settle = 0;
    maxdev2 = 0; lo_seen = 0; hi_seen = 0; sum2 = 0;
    for (int k = n_run - 32; k < n_run; k++) begin
      dev2 = 2 * posv[k] - target2;
      sum2 += dev2;
      if (dev2 < 0) lo_seen = 1; else hi_seen = 1;
      if (dev2 < 0) dev2 = -dev2;
      if (dev2 > maxdev2) maxdev2 = dev2;
    end
    $display("  %s: L = %0d K = %0d start (%0d, %0d) %0.1f steps off, crossed at update %0d, inside +-(L+1) from update %0d, last 32 updates: dev max %0.1f, mean %0.2f steps, lock at update %0d, %0d two-hot updates",
             name, L, 1 << ksel, c0, f0, dev2_0 / 2.0, n_cross, settle,
             maxdev2 / 2.0, sum2 / 64.0, lock_at, n_two);
    if (need_move)
      check(n_two > 0, $sformatf("track %s: the dither crosses the coarse boundary", name));
    check(n_cross > 0 && n_cross <= n_settle_max && settle <= n_settle_max,
          $sformatf("track %s: crosses and settles within %0d updates", name, n_settle_max));
    check(maxdev2 <= 2 * (L + 1) && lo_seen && hi_seen,
          $sformatf("track %s: dithers within +-%0d steps on both sides of the crossing", name, L + 1));
    check(lock_at >= 0 && lol_seen == 0, $sformatf("track %s: lock rises, no lol", name));
    use_line = 1'b0;
  endtask

  // --------------------------------------------------------------- (c) carry
  logic [69:0] e[0:7];   // expected {csel, fcode}, update by update

  function automatic logic [69:0] cd(input int c, input bit two, input int f);
    cd = {(64'd1 << c) | (two ? (64'd2 << c) : 64'd0), 6'(f)};
  endfunction

  // from the codes (c0, f0), after the action already started, compare the codes of the next n
  // updates that differ from (c0, f0) with e[0 .. n-1], then check that nothing else moves
  // before the next decision could
  task automatic expect_seq(input string name, input int c0, input int f0, input int n);
    logic [69:0] got[0:7];
    int k, ok;
    k = 0;
    for (int i = 0; i < 12 && k < n; i++) begin
      next_upd();
      if (!(k == 0 && low_tap(csel) == c0 && $countones(csel) == 1 && int'(fcode) == f0)) begin
        got[k] = {csel, fcode}; k++;
      end
    end
    ok = (k == n);
    for (int i = 0; i < n; i++) begin
      $display("  %s update %0d: csel taps %0d%s fine %0d (expected taps %0d%s fine %0d)", name, i + 1,
               low_tap(got[i][69:6]), ($countones(got[i][69:6]) == 2) ? "+1" : "", got[i][5:0],
               low_tap(e[i][69:6]), ($countones(e[i][69:6]) == 2) ? "+1" : "", e[i][5:0]);
      if (got[i] !== e[i]) ok = 0;
    end
    check(ok, $sformatf("carry %s: select and fine code sequence", name));
  endtask

  // constant decision with K = 1 from the preset (c0, f0)
  task automatic seq_case(input string name, input logic d, input int c0, input int f0, input int n);
    use_line = 1'b0;
    dec_force = d;
    preset(c0, f0);
    wr(4'h0, 16'h0001);                    // K = 1, tracking on, override off
    expect_seq(name, c0, f0, n);
    wr(4'h0, 16'h0004);
  endtask

  // override walk from the current codes (c0, f0) to (c1, f1)
  task automatic walk_case(input string name, input int c0, input int f0, input int c1,
                           input int f1, input int n);
    wr(4'h1, 16'(c1) << 8 | 16'(f1));
    expect_seq(name, c0, f0, n);
    begin
      int stays = 1;
      repeat (3) begin next_upd(); if ({csel, fcode} !== e[n - 1]) stays = 0; end
      check(stays, $sformatf("carry %s: stays at the target", name));
    end
  endtask

  // --------------------------------------------------------------- (e) averaging
  // drive one decision per slot from the pattern and count the fine steps taken
  task automatic avg_case(input int ksel, input logic [15:0] pat, input int n,
                          input int exp_delta);
    int f_start;
    use_line = 1'b0;
    dec_force = 1'b0;
    preset(10, 32);
    f_start = int'(fcode);
    // the write lands on the next rising edge; the first decision of the pattern is taken at
    // the slot after it, and each decision is set half a cycle before its slot
    @(negedge clk); addr = 4'h0; wdata = 16'(ksel) << 4 | 16'h0001; we = 1'b1;
    @(negedge clk); we = 1'b0;
    for (int i = 0; i < n; i++) begin
      dec_force = pat[i];
      @(negedge clk);
    end
    #1;
    check(int'(fcode) - f_start == exp_delta,
          $sformatf("average K = %0d decisions %b (first on the right): %0d fine steps (got %0d)",
                    1 << ksel, pat[7:0], exp_delta, int'(fcode) - f_start));
    wr(4'h0, 16'h0004);
  endtask

  // ------------------------------------------------------------ cosim wrapper
  logic        c_rst_n = 1'b0;
  wire  [70:0] code_bus;    // as the SPICE nodes see it: upd, fcode[5:0], csel[63:0]
  logic        c_dec;
  wire  [63:0] c_csel  = code_bus[63:0];
  wire  [5:0]  c_fcode = code_bus[69:64];
  wire         c_upd   = code_bus[70];
  logic        cos_done = 1'b0, cos_ok_preset = 1'b1, cos_ok_track = 1'b0;
  int          cos_first_change = -1;

  dll_cosim #(.C0(6'd20), .F0(6'd28), .KSEL(2'd0), .FCAL(6'd23)) cos (
    .clk_log(clk), .rst_n(c_rst_n), .dec(c_dec),
    .code_upd_fcode(code_bus[70:64]), .code_csel_hi(code_bus[63:32]), .code_csel_lo(code_bus[31:0]));
  dll_line_standin #(.FC(FC)) cline (.clk_log(clk), .csel(c_csel), .fcode(c_fcode), .upd(c_upd), .dec(c_dec));
  dll_proto_mon cmon (.clk_log(clk), .en(cos.u_dll.rst_i), .csel(c_csel), .fcode(c_fcode), .upd(c_upd));

  // --------------------------------------------------------------- main
  int n_unk, n_unk2;
  logic [15:0] r;

  initial begin
    // (a) reset: dec unknown, every output must still be known
    #(TCLK * 2 + 1234);
    n_unk = unknown_bits();
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    n_unk2 = unknown_bits();
    rd(4'h2, r);
    n_unk2 += unknown_bits();
    $display("reset_unknowns = %0d", n_unk + n_unk2);
    check(n_unk + n_unk2 == 0, "reset: no output bit X or Z during and after reset");
    check(low_tap(csel) == 10 && $countones(csel) == 1 && fcode == 6'd32,
          "reset: codes are the reset override values (10, 32)");
    mon_en = 1'b1;

    // regs: reset values and readback
    rd(4'h0, r); check(r == 16'h0024, $sformatf("regs: CTRL reset 0x%04h (0x0024)", r));
    rd(4'h1, r); check(r == 16'h0A20, $sformatf("regs: OVR_CODE reset 0x%04h (0x0A20)", r));
    rd(4'h2, r); check(r == 16'h0A20, $sformatf("regs: CODE reset 0x%04h (0x0A20)", r));
    rd(4'h3, r); check(r == 16'd23,   $sformatf("regs: FCAL reset %0d (23)", r));
    rd(4'h4, r); check(r == 16'h0000, $sformatf("regs: STATUS reset 0x%04h (0)", r));
    rd(4'h7, r); check(r == 16'h0000, $sformatf("regs: unmapped address reads 0x%04h (0)", r));
    wr(4'h3, 16'd1); rd(4'h3, r); check(r == 16'd2, $sformatf("regs: FCAL write 1 reads %0d (2)", r));
    wr(4'h3, 16'd23);
    wr(4'h0, 16'h0034); rd(4'h0, r); check(r == 16'h0034, $sformatf("regs: CTRL readback 0x%04h", r));
    wr(4'h0, 16'h0004);

    // (c) carry up, borrow down, override walks
    e[0] = cd(10, 0, 63); e[1] = cd(10, 1, 63); e[2] = cd(11, 0, 41); e[3] = cd(11, 0, 42);
    seq_case("up", 1'b1, 10, 62, 4);
    e[0] = cd(10, 0, 0); e[1] = cd(9, 1, 22); e[2] = cd(9, 0, 22); e[3] = cd(9, 0, 21);
    seq_case("down", 1'b0, 10, 1, 4);
    wr(4'h3, 16'd20);
    e[0] = cd(10, 1, 63); e[1] = cd(11, 0, 44); e[2] = cd(11, 0, 45);
    seq_case("up F_cal 20", 1'b1, 10, 63, 3);
    e[0] = cd(9, 1, 19); e[1] = cd(9, 0, 19); e[2] = cd(9, 0, 18);
    seq_case("down F_cal 20", 1'b0, 10, 0, 3);
    wr(4'h3, 16'd23);
    use_line = 1'b0;
    preset(10, 32);
    e[0] = cd(10, 1, 32); e[1] = cd(11, 0, 5); e[2] = cd(11, 1, 5); e[3] = cd(12, 0, 5);
    e[4] = cd(12, 1, 5);  e[5] = cd(13, 0, 5);
    walk_case("walk 10 -> 13", 10, 32, 13, 5, 6);
    e[0] = cd(12, 1, 40); e[1] = cd(12, 0, 40); e[2] = cd(11, 1, 40); e[3] = cd(11, 0, 40);
    walk_case("walk 13 -> 11", 13, 5, 11, 40, 4);

    // (e) averaging
    avg_case(1, 16'b0101_0101, 8, 0);     // K = 2, alternating: ties, no step
    avg_case(1, 16'b1111_1111, 8, 4);     // K = 2, all ones: 4 steps up
    avg_case(2, 16'b1011_1101, 8, 2);     // K = 4: 1101 (up), 1011 (up) -> +2 (LSB first)
    avg_case(2, 16'b0100_0010, 8, -2);    // K = 4: 0100, 0010 -> -2
    avg_case(3, 16'b0111_0001, 8, 0);     // K = 8: four ones: tie, no step
    avg_case(3, 16'b1101_0111, 8, 1);     // K = 8: six ones -> +1

    // (b) tracking against the stand-in line
    // crossing between codes (20, 30) and (20, 31): target2 = 2 * (20 * 23 + 30) + 1
    track_case("L2 +2", 0, 0, 20, 28, 2 * (20 * FC + 30) + 1, 8, 80, 0);
    track_case("L2 -2", 0, 0, 20, 33, 2 * (20 * FC + 30) + 1, 8, 80, 0);
    track_case("L4 +2", 2, 0, 20, 28, 2 * (20 * FC + 30) + 1, 16, 80, 0);
    track_case("L4 -2", 2, 0, 20, 33, 2 * (20 * FC + 30) + 1, 16, 80, 0);
    track_case("L2 +12", 0, 0, 20, 18, 2 * (20 * FC + 30) + 1, 16, 80, 0);
    track_case("L2 carry", 0, 0, 20, 60, 2 * (20 * FC + 62) + 1, 12, 80, 1);
    track_case("L2 borrow", 0, 0, 20, 3, 2 * (20 * FC + 0) + 1, 12, 80, 1);
    track_case("L2 K4 +2", 0, 2, 20, 28, 2 * (20 * FC + 30) + 1, 24, 120, 0);

    // lol: range end and same-sign runs; freeze
    use_line = 1'b0;
    dec_force = 1'b1;
    preset(63, 61);
    wr(4'h0, 16'h0001);
    repeat (6) next_upd();
    rd(4'h4, r);
    check(fcode == 6'd63 && low_tap(csel) == 63 && r[3:1] == 3'b111 && lol === 1'b1,
          $sformatf("lol: at the end of the range (63, 63): STATUS 0x%04h", r));
    wr(4'h0, 16'h0004);                   // override: flags clear
    wr(4'h4, 16'h0004);                   // W1C LOL_SEEN
    rd(4'h4, r);
    check(r[2:0] == 3'b000, $sformatf("lol: LOL_SEEN clears by W1C: STATUS 0x%04h", r));
    begin
      int lol_at;
      dec_force = 1'b1;
      preset(10, 0);
      wr(4'h0, 16'h0001);
      lol_at = -1;
      for (int k = 0; k < 60 && lol_at < 0; k++) begin
        next_upd();
        if (lol === 1'b1) lol_at = int'(fcode);
      end
      check(lol_at == 40, $sformatf("lol: 40 same-sign decisions (rises at fine %0d, 40)", lol_at));
    end
    begin
      logic [63:0] s0; logic [5:0] f0; int moved;
      use_line = 1'b0;
      dec_force = 1'b1;
      wr(4'h0, 16'h0003);                 // tracking on, frozen
      s0 = csel; f0 = fcode; moved = 0;
      repeat (20) begin next_upd(); if (csel !== s0 || fcode !== f0) moved = 1; end
      check(!moved, "freeze: codes hold under constant decisions");
      wr(4'h0, 16'h0004);
    end

    // (d) upd protocol over the whole run
    $display("  upd monitor: %0d cycles, %0d code changes, %0d two-hot cycles, %0d errors",
             mon.cycles, mon.changes, mon.twohot, mon.errors);
    check(mon.errors == 0 && mon.cycles > 1000 && mon.changes > 100 && mon.twohot > 10,
          "upd: codes never change while upd is high, cadence and select pattern kept");

    // cosim wrapper
    wait (cos_done);
    check(cos_ok_preset, "cosim: preset codes C0/F0 up to the first tracking slot, upd low until the falling edge after edge 2");
    check(cos_first_change == 7, $sformatf("cosim: first tracked code change at edge %0d after reset release (7)", cos_first_change));
    check(cos_ok_track, "cosim: tracks the stand-in line within +-3 steps (L = 2), lock rises");
    check(cmon.errors == 0 && cmon.changes > 5, "cosim: upd protocol on code_bus");

    $display("%0d passed, %0d failed", n_pass, n_fail);
    if (n_fail != 0) $stop(0);   // with vvp -N: exit code 1, nothing printed after the count
    $finish(0);
  end

  initial begin
    int edge_n, maxdev2, dev2;
    cline.target2 = 2 * (20 * FC + 30) + 1;
    cline.lx = 0;
    #(TCLK * 3 + 2345);
    c_rst_n = 1'b1;
    edge_n = 0;
    while (edge_n < 40) begin
      @(posedge clk); edge_n++;
      #1;
      if (c_upd !== 1'b0) cos_ok_preset = 0;
      if (cos_first_change < 0 && !(low_tap(c_csel) == 20 && $countones(c_csel) == 1 && c_fcode == 6'd28))
        cos_first_change = edge_n;
      @(negedge clk); #1;
      if (edge_n < 2 && c_upd !== 1'b0) cos_ok_preset = 0;
      if (edge_n >= 2 && c_upd !== 1'b1) cos_ok_preset = 0;
    end
    maxdev2 = 0;
    repeat (64) begin
      @(negedge clk); #1;
      dev2 = 2 * (low_tap(c_csel) * FC + int'(c_fcode)) - cline.target2;
      if (dev2 < 0) dev2 = -dev2;
      if (dev2 > maxdev2) maxdev2 = dev2;
    end
    cos_ok_track = (maxdev2 <= 6) && (cos.lock === 1'b1);   // +-(L + 1) with L = 2
    $display("  cosim: first tracked change at edge %0d, dev max %0.1f steps, lock %b",
             cos_first_change, maxdev2 / 2.0, cos.lock);
    cos_done = 1'b1;
  end

endmodule
