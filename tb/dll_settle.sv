`timescale 1fs/1fs
// dll_settle: the deskew DLL's line and code register as a behavioural block, with the logic
// (dll_ctrl), for the loop's settling run in ngspice (d_cosim, Icarus). Not synthesised.
// The loop in two runs (design document, Benches and the loop in two runs): the line (coarse
// line, tap tree, fine line and code_reg) is behavioural, fitted at the corner; rx, the spine,
// both feeders, the detector, the divider and the retimer are transistors in the deck
// (benches/settle.py).
//
// Ports, in d_cosim order, one bit each: clk_log (the divider's output), dec (the retimer's
// output), rx (rx_out; logged only) through adc_bridges at vdd/2; line_out onto the spine's
// input (fine_out) through a dac_bridge.
//
// Time. All times are in femtoseconds (the timescale's unit and precision). ngspice's Icarus
// bridge advances Icarus to each SPICE time point and hands back each output change with its
// own Icarus time; d_cosim then puts it out at that time plus its delay parameter, so an output
// lands to the femtosecond (benches/settle.py checks every far-leaf edge against the table).
//
// Reference edges. Edge n is rx_out's n-th rising crossing of vdd/2, at
//     r(n) = R0 + n T
// (the source is periodic and rx a fixed circuit; the deck measures R0 in its short run, and the
// bench checks every r(n) against rx_out). The blocks below take their edges from r(n), never
// from the sensed rx input: an adc_bridge reports a crossing at the first time point after it,
// up to one time step late (6.25 ps at T/200 of 800 MHz, more than a fine step). The sensed
// edges are logged so that the bench can show that error.
//
// The line. Edge n reaches the far leaf at
//     leaf(n) = r(n) + D(c, f, s),   D(c, f, s) = coarse[c] + fine[f] + s1 sub[0] + s0 sub[1]
// with (c, f, s) the code that code_reg holds when edge n passes the fine line's last node, and
// coarse, fine, sub the rows of the model's table document (model/line.py) at the corner, read
// from TABLE in fs: coarse[0..63], fine[0..63], sub[0..1]. line_out rises OUT before leaf(n) (OUT:
// from an output change here to the far leaf's vdd/2 crossing, through d_cosim's delay, the
// dac_bridge's ramp and the spine, as the deck's short run measured it) and falls half a period
// later. Each edge is one delayed assignment, scheduled LEAD before node 4's clock rises, when
// its code is known.
//
// code_reg (spice/gen/code_reg_header.txt). The logic's upd rises at a falling edge of clk_log
// with the codes still, and reaches code_reg's upd pin UPD later (d_cosim's delay, the
// dac_bridge and the kit buffer of the transistor loop); code_reg's request rises REQ after that.
// The selected tap pair's capture takes it at the first rise of its level-1 tree node h1 after
// the request; h1 rises when edge m has passed the pair, H1 before that edge's far leaf:
//     h1(m) = r(m) + D(code of edge m) - H1
// Edge m carries the write (its rising edge the old code), edge m + 1 is the first with the
// whole new code: the select and every bank change for that one edge (one capture, one edge:
// design document, Code changes).
//
// Parameters: C0, F0 the preset, the logic's reset codes, which code_reg holds from the start
// (as under the logic's reset: design review D9); RST the logic's reset release (after the
// detector has decided on the far leaf's first edge, so that no decision that the logic acts on
// predates the line's first edge). MODE 0: the codes
// come from the logic, whose CTRL comes out of reset as EN | TRACK_ONLY with KSEL = 0 (fine
// tracking at K = 1 straight from the preset); MODE 1: the codes come from SCHEDULE (from edge
// index, code) and the logic's codes are ignored (the check against fixed delays).
//
// Log (LOG), times in fs: "E n r(n) c f s leaf(n)" for every edge; "U t c f s first setup ahead
// behind" for every update (first: the first edge with the new code; ahead / behind: the h1
// rise that takes the code after the request's rise, and the one before it, before the request); "D t dec" at every rising edge of clk_log (the decision
// that the logic takes there); "R t" for every sensed rx rising edge.
module dll_settle #(
  parameter logic [5:0] C0       = 6'd18,
  parameter logic [5:0] F0       = 6'd22,
  parameter int         MODE     = 0,
  // defaults: the typical corner's at 800 MHz (benches/settle.py passes the corner's)
  parameter longint     T_REF    = 64'd1250000,
  parameter longint     R0       = 64'd1230000,
  parameter longint     RST      = 64'd5730000,
  parameter longint     OUT      = 64'd467000,
  parameter longint     LEAD     = 64'd300000,
  parameter longint     UPD      = 64'd135000,
  parameter longint     REQ      = 64'd300000,
  parameter longint     H1       = 64'd1000000,
  parameter string      TABLE    = "settle_table.hex",
  parameter string      SCHEDULE = "settle_schedule.hex",
  parameter string      LOG      = "settle_line.log"
) (
  input  logic clk_log,
  input  logic dec,
  input  logic rx,
  output logic line_out
);

  // ---- the table: coarse[0..63], fine[0..63], sub[0..1], fs
  logic [31:0] tab [0:129];
  // frozen codes (MODE 1): {edge[15:0], 2'b0, s[1:0], c[5:0], f[5:0]} from that edge on;
  // all ones ends the list
  logic [31:0] sched [0:63];

  function automatic longint delay_of(input logic [5:0] c, input logic [5:0] f,
                                      input logic [1:0] s);
    delay_of = longint'(tab[c]) + longint'(tab[64 + f]) + (s[1] ? longint'(tab[128]) : 0)
               + (s[0] ? longint'(tab[129]) : 0);
  endfunction

  // the smallest i >= 0 with base + i T > t
  function automatic longint first_after(input longint t, input longint base);
    first_after = (t < base) ? 0 : (t - base) / T_REF + 1;
  endfunction

  // ---- the logic's reset
  logic rst_n;

  initial begin
    #1 rst_n = 1'b0;          // asserted once every process waits on it
    #(RST - 1) rst_n = 1'b1;
  end

  // ---- the logic
  logic [63:0] csel;
  logic [5:0]  fcode;
  logic [1:0]  fsub;
  logic        upd, lock, lol;
  logic [15:0] rdata;

  dll_ctrl #(.C_RST(C0), .F_RST(F0), .CTRL_RST(16'h0081)) u_dll (
    .clk_log(clk_log), .rst_n(rst_n), .dec(dec),
    .addr(4'h0), .wdata(16'h0000), .we(1'b0), .re(1'b0), .rdata(rdata),
    .csel(csel), .fcode(fcode), .fsub(fsub), .upd(upd), .lock(lock), .lol(lol)
  );

  // the tap the rising edge follows: the lowest selected one (64: none)
  function automatic logic [6:0] lowest(input logic [63:0] sel);
    lowest = 7'd64;
    for (int i = 63; i >= 0; i--)
      if (sel[i]) lowest = 7'(i);
  endfunction

  // ---- code_reg: the code it holds
  logic [5:0] held_c = C0, held_f = F0;
  logic [1:0] held_s = 2'b00;
  integer     fd;
  longint     sample;        // edge n's code is read at r(n) + sample, LEAD before h1(n)

  initial begin
    $readmemh(TABLE, tab);
    if (MODE == 1) $readmemh(SCHEDULE, sched);
    fd = $fopen(LOG, "w");
    if (fd == 0) $fatal(1, "dll_settle: cannot open %s", LOG);
    for (int i = 0; i < 130; i++)
      if (^tab[i] === 1'bx) $fatal(1, "dll_settle: table %s missing or short", TABLE);
    sample = delay_of(C0, F0, 2'b00) - H1 - LEAD;
    if (sample <= 0) $fatal(1, "dll_settle: LEAD and H1 leave no time to read an edge's code");
  end

  // an update (MODE 0): upd rises with the codes still
  always @(posedge upd) begin : take
    longint t_cr, t_req, dh, m, t_sw;
    logic [6:0] c_new;
    if (MODE == 0) begin
      c_new  = lowest(csel);
      if (c_new == 7'd64) $fatal(1, "dll_settle: no coarse select at %0t", $time);
      t_cr   = $time + UPD;                                     // upd at code_reg's pin
      t_req  = t_cr + REQ;                                      // code_reg's request rises
      dh     = delay_of(held_c, held_f, held_s) - H1;           // h1(m) = r(m) + dh
      m      = first_after(t_req, R0 + dh);                     // the first h1 rise after it
      t_sw   = R0 + m * T_REF + sample + T_REF / 2;             // between edges m and m + 1
      if (t_sw <= $time) $fatal(1, "dll_settle: update at %0t lands in the past", $time);
      held_c <= #(t_sw - $time) c_new[5:0];
      held_f <= #(t_sw - $time) fcode;
      held_s <= #(t_sw - $time) fsub;
      $fdisplay(fd, "U %0d %0d %0d %0d %0d %0d %0d", $time, c_new, fcode, fsub, m + 1,
                R0 + m * T_REF + dh - t_req, t_req - (R0 + (m - 1) * T_REF + dh));
    end
  end

  // the edges
  initial begin : edges
    longint n, d, w, k;
    n = 0;
    k = 0;
    line_out = 1'b0;
    #(R0 + sample);
    forever begin
      if (MODE == 1 && k < 64 && sched[k] !== 32'hffffffff && n >= longint'(sched[k][31:16])) begin
        held_s = sched[k][13:12];
        held_c = sched[k][11:6];
        held_f = sched[k][5:0];
        k = k + 1;
      end
      d = delay_of(held_c, held_f, held_s);
      w = d - OUT - sample;                // from now to the output change
      if (w <= 0) $fatal(1, "dll_settle: edge %0d: delay %0d fs too short to schedule", n, d);
      line_out <= #(w) 1'b1;
      line_out <= #(w + T_REF / 2) 1'b0;
      $fdisplay(fd, "E %0d %0d %0d %0d %0d %0d", n, R0 + n * T_REF, held_c, held_f, held_s,
                R0 + n * T_REF + d);
      n = n + 1;
      #(T_REF);
    end
  end

  always @(posedge clk_log) $fdisplay(fd, "D %0d %0d", $time, dec);
  always @(posedge rx) $fdisplay(fd, "R %0d", $time);

endmodule
