// dll_regs: register port of the deskew DLL logic, on clk_log.
//
// Port: addr[3:0], wdata[15:0], we, re, rdata[15:0]. A write takes effect at the clk_log edge
// where we is high. A read latches rdata at the clk_log edge where re is high (rdata is valid in
// the following cycle and holds until the next read). Reads have no side effects. Reserved bits
// read 0; unmapped addresses read 0 and ignore writes.
//
// Register map (reset values in brackets):
//   0x0 CTRL      RW  [0]    TRK_EN  tracking enable                                  [0]
//                     [1]    FREEZE  hold the codes and the lock flags                [0]
//                     [2]    OVR     codes walk to OVR_CODE, tracking stopped         [1]
//                     [5:4]  KSEL    averaging K = 1 << KSEL (1, 2, 4, 8)             [KSEL_RST]
//                     Priority: OVR over FREEZE over TRK_EN.
//   0x1 OVR_CODE  RW  [5:0]  FINE    fine code override                               [F_RST]
//                     [13:8] COARSE  coarse code override                             [C_RST]
//   0x2 CODE      RO  [5:0]  FINE    live fine code
//                     [13:8] COARSE  live coarse code (the tap the rising edge follows)
//                     [15]   MOVE    two-hot select: a coarse move completes at the next update
//   0x3 FCAL      RW  [5:0]  F_CAL   fine steps per coarse step (carry point); a written
//                                    value below 2 is stored as 2                     [FCAL_RST]
//   0x4 STATUS    R/W1C [0]  LOCK    lock flag (RO)
//                     [1]    LOL     loss of lock, high until lock rises again (RO)
//                     [2]    LOL_SEEN  set while LOL is high; write 1 to clear        [0]
//                     [3]    AT_END  code at an end of its range (RO)
//
// F_cal default: F_cal is the number of fine steps in one coarse step. The typical-corner
// budget puts the coarse step at 60-80 ps and the fine step at 2.5-4 ps; their centres,
// 70 ps / 3 ps, give 23.3, so FCAL_RST = 23 (the budgets allow 15..32). The calibration replaces
// it once built; until then a written value serves.
module dll_regs #(
  parameter logic [5:0] C_RST    = 6'd8,
  parameter logic [5:0] F_RST    = 6'd32,
  parameter logic [5:0] FCAL_RST = 6'd23,
  parameter logic [1:0] KSEL_RST = 2'd2    // K = 4, the averaging default of the plan
) (
  input  logic        clk_log,
  input  logic        rst_n,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  input  logic        re,
  output logic [15:0] rdata,
  // controls
  output logic        trk_en,
  output logic        freeze,
  output logic        ovr,
  output logic [1:0]  ksel,
  output logic [5:0]  ovr_c,
  output logic [5:0]  ovr_f,
  output logic [5:0]  fcal,
  // status
  input  logic [5:0]  live_c,
  input  logic [5:0]  live_f,
  input  logic        move,
  input  logic        lock,
  input  logic        lol,
  input  logic        at_end
);

  localparam logic [3:0] A_CTRL = 4'h0, A_OVR = 4'h1, A_CODE = 4'h2, A_FCAL = 4'h3,
                         A_STAT = 4'h4;

  logic lol_seen;
  logic [15:0] rmux;

  always_ff @(posedge clk_log or negedge rst_n) begin
    if (!rst_n) begin
      trk_en   <= 1'b0;
      freeze   <= 1'b0;
      ovr      <= 1'b1;
      ksel     <= KSEL_RST;
      ovr_c    <= C_RST;
      ovr_f    <= F_RST;
      fcal     <= FCAL_RST;
      lol_seen <= 1'b0;
    end else begin
      if (we && addr == A_CTRL) begin
        trk_en <= wdata[0];
        freeze <= wdata[1];
        ovr    <= wdata[2];
        ksel   <= wdata[5:4];
      end
      if (we && addr == A_OVR) begin
        ovr_f <= wdata[5:0];
        ovr_c <= wdata[13:8];
      end
      if (we && addr == A_FCAL)
        fcal <= (wdata[5:0] < 6'd2) ? 6'd2 : wdata[5:0];
      if (lol)
        lol_seen <= 1'b1;
      else if (we && addr == A_STAT && wdata[2])
        lol_seen <= 1'b0;
    end
  end

  always_comb begin
    case (addr)
      A_CTRL:  rmux = {10'd0, ksel, 1'b0, ovr, freeze, trk_en};
      A_OVR:   rmux = {2'd0, ovr_c, 2'd0, ovr_f};
      A_CODE:  rmux = {move, 1'b0, live_c, 2'd0, live_f};
      A_FCAL:  rmux = {10'd0, fcal};
      A_STAT:  rmux = {12'd0, at_end, lol_seen, lol, lock};
      default: rmux = 16'd0;
    endcase
  end

  always_ff @(posedge clk_log or negedge rst_n) begin
    if (!rst_n)  rdata <= 16'd0;
    else if (re) rdata <= rmux;
  end

endmodule
