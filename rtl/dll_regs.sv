// dll_regs: register port of the deskew DLL logic, on clk_log.
//
// Port: addr[3:0], wdata[15:0], we, re, rdata[15:0]. A write takes effect at the clk_log edge
// where we is high. A read latches rdata at the clk_log edge where re is high (rdata is valid in
// the following cycle and holds until the next read). Reads have no side effects. Reserved bits
// read 0; unmapped addresses read 0 and ignore writes.
//
// Register map (reset values in brackets):
//   0x0 CTRL      RW  [0]    EN          run the sequencer                          [CTRL_RST]
//                     [1]    FREEZE      hold the state, the codes and the flags    [CTRL_RST]
//                     [2]    OVR         codes walk to OVR_CODE, sequencer held     [CTRL_RST]
//                     [5:4]  KSEL        K after lock = 1 << KSEL (1, 2, 4, 8)      [CTRL_RST]
//                     [6]    CAL         write 1: start a calibration while tracking
//                                        (acquire or track; ignored otherwise); reads 0
//                     [7]    TRACK_ONLY  a start (EN set with OVR clear, or OVR cleared with
//                                        EN set) goes straight to fine tracking from the
//                                        present codes: no search, no calibration [CTRL_RST]
//                     Priority: OVR over FREEZE over EN. The product's CTRL_RST is 0x0021:
//                     EN = 1, KSEL = 2 (K = 4), the rest 0.
//   0x1 OVR_CODE  RW  [5:0]  FINE        fine code override                         [F_RST]
//                     [13:8] COARSE      coarse code override                       [C_RST]
//   0x2 CODE      RO  [5:0]  FINE        live fine code
//                     [7:6]  SUB         live calibration banks ([7] half, [6] quarter unit)
//                     [13:8] COARSE      live coarse code (the selected tap)
//   0x3 FCAL      RW  [5:0]  F_CAL       fine steps per coarse step (carry point); a write
//                                        overrides it, a calibration writes its result (a bus
//                                        write in the same cycle wins); a value below 2 is
//                                        stored as 2                                [FCAL_RST]
//   0x4 STATUS    R/W1C
//                     [0]    LOCK        lock flag
//                     [1]    LOL         loss of lock, high until lock rises again
//                     [2]    LOL_SEEN    set while LOL is high; write 1 to clear    [0]
//                     [3]    AT_END      code at an end of its range
//                     [4]    TRIM_FAIL   the last calibration could not measure F_cal [0]
//                     [5]    SEARCH_FAIL the last search found no acceptable code   [0]
//                     [10:8] STATE       0 idle, 1 search, 2 calibrate, 3 acquire, 4 track,
//                                        5 override
//   0x5 SEARCH    RW  [5:0]  C_LO        first coarse code of the search            [CLO_RST]
//                     [13:8] C_HI        coarse taps the found code must leave above [CHI_RST]
//   0x6 CALRES    RO  [7:0]  Q0          crossing at the first code of the last calibration,
//                                        in quarter fine steps (fine code = Q0 / 4)  [0]
//                     [15:8] Q1          crossing at the second code, the same way   [0]
//
// F_cal default: F_cal is the number of fine steps in one coarse step. The typical-corner
// budget puts the coarse step at 60-80 ps and the fine step at 2.5-4 ps; their centres,
// 70 ps / 3 ps, give 23.3, so FCAL_RST = 23 (the budgets allow 15..32). The calibration
// replaces it; a trim failure keeps it.
module dll_regs #(
  parameter logic [5:0]  C_RST    = 6'd8,
  parameter logic [5:0]  F_RST    = 6'd32,
  parameter logic [5:0]  FCAL_RST = 6'd23,
  parameter logic [15:0] CTRL_RST = 16'h0021,
  parameter logic [5:0]  CLO_RST  = 6'd3,
  parameter logic [5:0]  CHI_RST  = 6'd4
) (
  input  logic        clk_log,
  input  logic        rst_n,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  input  logic        re,
  output logic [15:0] rdata,
  // controls
  output logic        en,
  output logic        freeze,
  output logic        ovr,
  output logic [1:0]  ksel,
  output logic        cal_req,     // CAL written 1 at this edge
  output logic        track_only,
  output logic [5:0]  ovr_c,
  output logic [5:0]  ovr_f,
  output logic [5:0]  fcal,
  output logic [5:0]  c_lo,
  output logic [5:0]  c_hi,
  // calibration result
  input  logic        cal_we,
  input  logic [5:0]  cal_fcal,
  input  logic [7:0]  cal_f0,
  input  logic [7:0]  cal_f1,
  // status
  input  logic [5:0]  live_c,
  input  logic [5:0]  live_f,
  input  logic [1:0]  live_s,
  input  logic        lock,
  input  logic        lol,
  input  logic        at_end,
  input  logic        trim_fail,
  input  logic        search_fail,
  input  logic [2:0]  state
);

  localparam logic [3:0] A_CTRL = 4'h0, A_OVR = 4'h1, A_CODE = 4'h2, A_FCAL = 4'h3,
                         A_STAT = 4'h4, A_SRCH = 4'h5, A_CRES = 4'h6;

  logic        lol_seen;
  logic [15:0] rmux;

  assign cal_req = we && (addr == A_CTRL) && wdata[6];

  // The registers change only at a bus write, a calibration's result or while lol is high, and
  // rdata only at a read: each set clocked through a gate open only then (power row; design
  // review G3).
  logic clk_w, clk_r;
  dll_cg u_cg_w (.clk(clk_log), .en(we || cal_we || lol), .gclk(clk_w));
  dll_cg u_cg_r (.clk(clk_log), .en(re), .gclk(clk_r));

  always_ff @(posedge clk_w or negedge rst_n) begin
    if (!rst_n) begin
      en         <= CTRL_RST[0];
      freeze     <= CTRL_RST[1];
      ovr        <= CTRL_RST[2];
      ksel       <= CTRL_RST[5:4];
      track_only <= CTRL_RST[7];
      ovr_c      <= C_RST;
      ovr_f      <= F_RST;
      fcal       <= (FCAL_RST < 6'd2) ? 6'd2 : FCAL_RST;
      c_lo       <= CLO_RST;
      c_hi       <= CHI_RST;
      lol_seen   <= 1'b0;
    end else begin
      if (we && addr == A_CTRL) begin
        en         <= wdata[0];
        freeze     <= wdata[1];
        ovr        <= wdata[2];
        ksel       <= wdata[5:4];
        track_only <= wdata[7];
      end
      if (we && addr == A_OVR) begin
        ovr_f <= wdata[5:0];
        ovr_c <= wdata[13:8];
      end
      if (we && addr == A_FCAL)
        fcal <= (wdata[5:0] < 6'd2) ? 6'd2 : wdata[5:0];
      else if (cal_we)
        fcal <= (cal_fcal < 6'd2) ? 6'd2 : cal_fcal;
      if (we && addr == A_SRCH) begin
        c_lo <= wdata[5:0];
        c_hi <= wdata[13:8];
      end
      if (lol)
        lol_seen <= 1'b1;
      else if (we && addr == A_STAT && wdata[2])
        lol_seen <= 1'b0;
    end
  end

  always_comb begin
    case (addr)
      A_CTRL:  rmux = {8'd0, track_only, 1'b0, ksel, 1'b0, ovr, freeze, en};
      A_OVR:   rmux = {2'd0, ovr_c, 2'd0, ovr_f};
      A_CODE:  rmux = {2'b00, live_c, live_s, live_f};
      A_FCAL:  rmux = {10'd0, fcal};
      A_STAT:  rmux = {5'd0, state, 2'd0, search_fail, trim_fail, at_end, lol_seen, lol, lock};
      A_SRCH:  rmux = {2'd0, c_hi, 2'd0, c_lo};
      A_CRES:  rmux = {cal_f1, cal_f0};
      default: rmux = 16'd0;
    endcase
  end

  always_ff @(posedge clk_r or negedge rst_n) begin
    if (!rst_n) rdata <= 16'd0;
    else        rdata <= rmux;
  end

endmodule
