// dll_seq: start-up sequencer and coarse search of the deskew DLL (design document, The loop;
// design review R8). From reset it searches the coarse code for the stable crossing, has dll_cal
// measure F_cal, then tracks (acquire until lock, then track with the gear), and restarts on loss
// of lock; the register's OVR, FREEZE and EN bits override it in that order.
//
// States (STATUS[10:8]): 0 idle, 1 search, 2 calibrate, 3 acquire, 4 track, 5 override.
//   override  OVR set: the codes walk to OVR_CODE; the sequencer is held (search and
//             calibration abort, flags clear).
//   idle      EN clear (OVR and FREEZE clear): the codes hold, the flags clear.
//   start     EN set with OVR and FREEZE clear, entered from idle or override (out of reset when
//             CTRL's reset value has EN set and OVR and FREEZE clear): to search, or with
//             TRACK_ONLY set straight to acquire from the present codes (no search, no
//             calibration). The start acts at the first update slot after the register write
//             that makes it (after OVR cleared with FREEZE set: the write that clears FREEZE).
//   search    below; its first slot only loads C_LO.
//   calibrate dll_cal, with the search's code; afterwards to acquire from the crossing it found.
//   acquire   fine tracking at K = 1 (dll_track) until lock rises, then track.
//   track     fine tracking with the gear (K from the register); the CAL bit starts a
//             calibration from the tracking code (also from acquire), which returns to that code
//             and goes on in acquire (lock is low while the loop is open).
//   restart   loss of lock (dll_lock) in acquire or track: back to search. A frozen loop
//             never loses lock.
// FREEZE (below OVR, above EN) holds the state, the codes and the flags wherever they are,
// whatever EN is (EN set or cleared under FREEZE acts only when FREEZE clears). Clearing FREEZE
// with EN set goes on from the held state: tracking from acquire or track with the lock flag as
// it stood, a search or a calibration where it stood, a start from idle; with EN clear, to
// idle. Priority OVR > FREEZE > EN: OVR aborts a held search or calibration and clears the
// flags as from any state.
//
// Coarse search. The fine code is walked to 32 and the coarse code to C_LO, then stepped up one
// tap at a time (each a coarse move of one update with the fine code unchanged). At each code,
// after the codes stand there, L_WAIT updates pass (L_WAIT >= the loop latency L: every decision
// counted reflects the code), then the majority of the next 8 decisions is taken: early (1) when
// at least 5 are ones, else late (0). The search stops at the first code whose majority is 0
// where the code below gave 1: the stable crossing (1 -> 0 as the delay grows; 0 -> 1 is the false
// point half a period away). When C_LO gives 0, the crossing lies below C_LO, and the search goes
// on up through the false point to the next 1 -> 0. The code c found is accepted only if it
// leaves C_HI taps above it (c + C_HI <= 63); the search stops as soon as no acceptable code is
// left (the code under test reaches 63 - C_HI without a crossing). Then SEARCH_FAIL rises and
// the sequencer holds in search with the codes still (STATUS stays readable); a new start
// (EN or OVR toggled) searches again and clears SEARCH_FAIL. With the crossing between c - 1 and
// c at fine 32, the crossing at c lies between 32 - F and 32 (F fine steps a coarse step): inside
// the fine range when F <= 32, which the calibration's stride test that follows checks.
// Bound: the first slot, walking to (C_LO, 32) in at most 4 + 63 updates (four fine moves, one
// update a coarse tap), then at most 64 - C_LO - C_HI codes tested, each in 1 + L_WAIT + 8
// updates (a coarse move, the wait, the decisions; 13 at L_WAIT = 4): 809 updates with the reset
// values C_LO = 3, C_HI = 4.
module dll_seq #(
  parameter int L_WAIT = 4    // updates waited at each code before counting decisions
) (
  input  logic       clk_log,
  input  logic       rst_n,
  input  logic       slot,         // this clk_log edge is an update slot
  // controls (dll_regs)
  input  logic       en,
  input  logic       freeze,
  input  logic       ovr,
  input  logic       track_only,
  input  logic       cal_req,      // CAL written 1 at this edge
  input  logic [5:0] c_lo,
  input  logic [5:0] c_hi,
  // loop
  input  logic       dec,          // retimed detector decision, 1 = leaf early
  input  logic       at_tgt,       // codes stand at the walk target
  input  logic [5:0] live_c,
  input  logic       lock,
  input  logic       loss,         // loss of lock at this slot (dll_lock)
  input  logic       cal_done,     // calibration ends at this slot (dll_cal)
  // outputs
  output logic [2:0] state,
  output logic [5:0] srch_c,       // search: walk to (srch_c, 32)
  output logic       srch_walk,
  output logic       search_fail,
  output logic       cal_go,       // start dll_cal at this slot
  output logic [5:0] cal_c0,
  output logic       cal_cross,
  output logic       cal_active,
  output logic       cal_run,
  output logic       trk_run,      // fine tracking runs at this slot
  output logic       frz,          // frozen (FREEZE and not OVR)
  output logic       lk_clr        // idle or override: lock flags clear
);

  localparam logic [2:0] S_IDLE = 3'd0, S_SEARCH = 3'd1, S_CAL = 3'd2, S_ACQ = 3'd3,
                         S_TRACK = 3'd4, S_OVR = 3'd5;
  localparam int CW = $clog2(L_WAIT + 9);

  logic [2:0]    st_q;
  logic          was_srch_q, prev1_q, cal_pend_q;
  logic [CW-1:0] cnt_q;
  logic [3:0]    ones_q, ones_d;
  logic          in_srch, in_trk, judge, maj, found_ok, cal_start;
  logic [6:0]    top;

  assign frz = freeze & ~ovr;

  // present state: controls act at once in the order OVR, FREEZE (the stored state held), EN;
  // the stored state otherwise
  always_comb begin
    if (ovr)                 state = S_OVR;
    else if (frz)            state = st_q;
    else if (!en)            state = S_IDLE;
    else if (st_q == S_IDLE) state = track_only ? S_ACQ : S_SEARCH;
    else                     state = st_q;
  end

  assign in_srch   = (state == S_SEARCH);
  assign in_trk    = (state == S_ACQ) || (state == S_TRACK);
  assign srch_walk = in_srch & was_srch_q & ~frz & ~search_fail;
  assign ones_d    = ones_q + {3'd0, dec};
  assign maj       = ones_d >= 4'd5;
  assign judge     = slot & srch_walk & at_tgt & (cnt_q == CW'(L_WAIT + 7));
  assign top       = {1'b0, srch_c} + {1'b0, c_hi};
  assign found_ok  = judge & prev1_q & ~maj & (top <= 7'd63);
  assign cal_start = slot & cal_pend_q & in_trk & ~frz;

  assign cal_go     = found_ok | cal_start;
  assign cal_c0     = found_ok ? srch_c : live_c;
  assign cal_cross  = found_ok;
  assign cal_active = (state == S_CAL);
  assign cal_run    = cal_active & ~frz;
  assign trk_run    = in_trk & ~frz & ~cal_start;
  assign lk_clr     = (state == S_IDLE) || (state == S_OVR);

  always_ff @(posedge clk_log or negedge rst_n) begin
    if (!rst_n) begin
      st_q        <= S_IDLE;
      was_srch_q  <= 1'b0;
      prev1_q     <= 1'b0;
      cal_pend_q  <= 1'b0;
      cnt_q       <= '0;
      ones_q      <= 4'd0;
      srch_c      <= 6'd0;
      search_fail <= 1'b0;
    end else if (slot) begin
      // state
      if (ovr)           st_q <= S_IDLE;
      else if (frz)      st_q <= st_q;
      else if (!en)      st_q <= S_IDLE;
      else begin
        case (state)
          S_SEARCH: st_q <= found_ok ? S_CAL : S_SEARCH;
          S_CAL:    st_q <= cal_done ? S_ACQ : S_CAL;
          S_ACQ, S_TRACK: begin
            if (cal_start)  st_q <= S_CAL;
            else if (loss)  st_q <= S_SEARCH;
            else            st_q <= lock ? S_TRACK : S_ACQ;
          end
          default: st_q <= state;
        endcase
      end
      // calibration request from the register, taken while tracking
      if (!in_trk || cal_start) cal_pend_q <= 1'b0;
      else if (cal_req)         cal_pend_q <= 1'b1;
      // search
      was_srch_q <= in_srch;
      if (in_srch && !was_srch_q) search_fail <= 1'b0;
      if (!in_srch || !was_srch_q) begin
        // out of the search, and at its first slot: start from C_LO
        srch_c  <= c_lo;
        prev1_q <= 1'b0;
        cnt_q   <= '0;
        ones_q  <= 4'd0;
      end else if (srch_walk && at_tgt) begin
        if (cnt_q < CW'(L_WAIT)) begin
          cnt_q <= cnt_q + 1'b1;
        end else if (!judge) begin
          cnt_q  <= cnt_q + 1'b1;
          ones_q <= ones_d;
        end else begin
          cnt_q  <= '0;
          ones_q <= 4'd0;
          if (prev1_q && !maj) begin
            if (!found_ok) search_fail <= 1'b1;   // crossing leaves fewer than C_HI taps above
          end else begin
            prev1_q <= maj;
            if (top >= 7'd63) search_fail <= 1'b1; // no acceptable code left above
            else              srch_c <= srch_c + 6'd1;
          end
        end
      end
    end
  end

endmodule
