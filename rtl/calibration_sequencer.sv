`timescale 1ns / 1ps

// This sequencer brings the loop from reset to lock and keeps it there. It
// trims the comparator's offset, searches the band on a DIV count and the
// trim and DTC codes on the comparator's un-chopped sign, then turns
// injection on, flags lock and tracks. A calibration pass fails when its
// trim search ends at code 0 or 31, when the window after that search does
// not count exactly 128, or when the DTC search ends below 8 or above 55.
// One trim step can move the locked sampling instant by nearly the DTC's
// whole range, so a first DTC pass that lands outside 8 to 55 steps the trim
// toward it and searches again, at most twice, before the pass is judged. A
// failed pass straight after a band search raises cal_fail and stops, and
// any other failed pass repeats the band search. In tracking, a long run of
// same-sign decisions restarts from the trim search.
module calibration_sequencer #(
    parameter int TrackThreshold = 4096,
    parameter int RunLimit = 256
) (
    input  logic       clkh,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       injection_enable,
    input  logic       calibration_enable,
    input  logic       tracking_enable,
    input  logic       override,
    input  logic       cmp,
    input  logic       reference_lost,
    input  logic [7:0] window_count,
    input  logic       window_valid,
    output logic       window_restart,
    output logic       window_continuous,
    input  logic       write_band,
    input  logic       write_trim,
    input  logic       write_dtc,
    input  logic       write_cmp_trim,
    input  logic [5:0] write_data,
    output logic [3:0] band,
    output logic [4:0] trim,
    output logic [5:0] dtc,
    output logic [3:0] cmp_trim,
    output logic       inj_en,
    output logic       sw,
    output logic       tie,
    output logic       lock,
    output logic       lol,
    output logic       cal_fail,
    output logic [4:0] state_code
);

  // timing in clkh cycles (20 ns)
  // Loop waits come from the slow corner's loop time constant, 0.23 us. A
  // trial's first decision is made one cycle after its timer runs out, and
  // the band window opens two cycles after it.
  localparam int StartWait = 50;
  localparam int OffsetSettle = 1;
  localparam int BandSettle = 56;
  localparam int LockSettle = 15;

  localparam int OffsetDecisions = 3;
  localparam int TrimDecisions = 2;
  localparam int DtcDecisions = 1;
  localparam int DitherSettle = 2;
  localparam int DitherDecisions = 32;
  localparam int DitherShift = $clog2(DitherDecisions) + 2;

  // The DTC is held half a trim step below mid-code during the band and
  // trim searches, so that the trim search's one-sided residual leaves the
  // flip points inside the DTC's range. At slow and 0.8 Vpp one trim step
  // moves the locked sampling instant by most of that range, and the trim
  // search's dead zone can leave the flip points several codes below this
  // one, hence 16.
  localparam logic [5:0] SearchDtc = 6'd16;
  localparam logic [4:0] SearchTrim = 5'd4;
  localparam logic [7:0] LockedCount = 8'd128;
  // DTC codes that leave tracking room at either end
  localparam logic [5:0] DtcLowest = 6'd8;
  localparam logic [5:0] DtcHighest = 6'd55;

  typedef enum logic [3:0] {
    Idle   = 4'd0,
    Start  = 4'd1,
    Offset = 4'd2,
    Band   = 4'd3,
    Trim   = 4'd4,
    Dtc    = 4'd5,
    Check  = 4'd6,
    Lock   = 4'd7,
    Track  = 4'd8,
    Fail   = 4'd9
  } state_t;

  state_t            state;
  logic        [2:0] bit_index;
  logic        [6:0] timer;
  logic              deciding;
  logic signed [7:0] votes;
  logic        [2:0] taken;
  logic              band_fresh;
  logic              count_seen;
  logic              count_ok;

  logic        [3:0] band_code;
  logic        [4:0] trim_code;
  logic        [5:0] dtc_code;
  logic        [5:0] dtc_searched;
  logic        [3:0] cmp_trim_code;

  logic              dtc_phase;
  logic              dithering;
  logic        [1:0] trim_steps;
  logic        [7:0] dtc_base;
  logic        [7:0] dtc_offset;
  logic        [7:0] position;
  logic        [5:0] dither_count;
  logic       [12:0] position_sum;
  logic       [12:0] first_sum;
  logic        [1:0] dither_phase;

  logic              sw_reg;
  logic              sw_at_decision;
  logic              tie_reg;
  logic              inj_reg;
  logic              lock_reg;
  logic              lol_reg;
  logic              cal_fail_reg;
  logic              tracking;
  logic              reload;

  logic              tracker_sw;
  logic        [5:0] tracker_dtc;

  // trial waits
  function automatic logic [6:0] trim_wait(input logic [2:0] index);
    case (index)
      3'd4: return 7'd47;
      3'd3: return 7'd39;
      3'd2: return 7'd31;
      3'd1: return 7'd23;
      default: return 7'd15;
    endcase
  endfunction

  // The DTC waits follow the size of each trial's step through the
  // samplers' charge sharing and the filter. Each is one cycle longer than
  // the shortest that held the search's mean in a stand-in with a share of
  // 0.5 and a 26 ns pole.
  function automatic logic [6:0] dtc_wait(input logic [2:0] index);
    case (index)
      3'd7, 3'd6: return 7'd4;
      3'd5, 3'd4: return 7'd3;
      default: return 7'd2;
    endcase
  endfunction

  // decisions
  // A tie keeps the trial bit. In the trim search the comparator's dead
  // zone then leaves the DTC target a few codes below SearchDtc rather than up to
  // a whole trim step above it.
  logic              early;
  logic              vote_up;
  logic              vote_counts;
  logic        [2:0] needed;
  logic signed [7:0] votes_next;
  logic              trial_done;
  logic              keep;

  assign early = cmp ^ sw_at_decision;

  always_comb begin
    vote_up     = early;
    vote_counts = deciding;
    needed      = 3'(TrimDecisions);
    case (state)
      Offset: begin
        vote_up = cmp;
        needed  = 3'(OffsetDecisions);
      end
      Dtc: begin
        vote_counts = deciding && (sw_at_decision == dtc_phase);
        needed      = 3'(DtcDecisions);
      end
      Trim, Band: ;
      default: vote_counts = 1'b0;
    endcase
    votes_next = vote_up ? votes + 8'sd1 : votes - 8'sd1;
    trial_done = vote_counts && state != Band && taken == needed - 3'd1;
    keep       = votes_next >= 8'sd0;
  end

  // search results
  // The last trial's bit is cleared when it is not kept.
  logic  [4:0] trim_final;
  logic  [7:0] offset_final;
  logic  [7:0] dtc_value;
  logic  [7:0] position_next;
  logic [12:0] position_sum_next;
  logic  [5:0] first_code;
  logic  [7:0] second_base;
  logic [13:0] flip_sum;
  logic  [5:0] mean_code;

  assign trim_final   = keep ? trim_code : {trim_code[4:1], 1'b0};
  assign offset_final = keep ? dtc_offset : {dtc_offset[7:3], 3'b000};
  assign dtc_value    = dithering ? position : dtc_base + dtc_offset;

  // trim steps toward a first DTC pass that lands outside 8 to 55
  // A higher trim moves the sampling instant earlier, so a late flip point
  // takes the next trim up.
  logic [5:0] binary_code;
  logic       trim_step_up;
  logic       trim_step_down;

  assign binary_code    = dtc_base[7:2] + offset_final[7:2];
  assign trim_step_up   = !dtc_phase && trim_steps != 2'd2 && binary_code > DtcHighest && trim_code != 5'd31;
  assign trim_step_down = !dtc_phase && trim_steps != 2'd2 && binary_code < DtcLowest && trim_code != 5'd0;

  // dithered tracking of the flip point
  // The position moves a quarter code on every decision and sits astride
  // the flip point, so its mean over DitherDecisions decisions is the flip
  // point, with the comparator's noise averaged down.
  always_comb begin
    if (early) position_next = position == 8'd255 ? position : position + 8'd1;
    else position_next = position == 8'd0 ? position : position - 8'd1;
  end

  assign position_sum_next = dither_count >= 6'(DitherSettle) ? position_sum + 13'(position) : position_sum;

  // Phase 1 searches 16 codes either side of phase 0's flip point.
  assign first_code  = position_sum_next[DitherShift+5:DitherShift];
  assign second_base = first_code < 6'd16 ? 8'd0 : first_code > 6'd47 ? 8'd128 : {first_code - 6'd16, 2'b00};

  // mean of the two flip points, rounded to a code
  // Each sum holds DitherDecisions positions in quarter codes, so the code
  // is the total over 8 DitherDecisions.
  assign flip_sum  = {1'b0, first_sum} + {1'b0, position_sum_next};
  assign mean_code = flip_sum >= 14'(127 << DitherShift) ? 6'd63 :
      6'((flip_sum + 14'(1 << DitherShift)) >> (DitherShift + 1));

  // dithered DTC code
  // A quarter-code position is spread over four cycles between two
  // neighbouring codes, with the phase bit reversed so that half a code
  // alternates every cycle, and the samplers and filter average it.
  logic       dither_up;
  logic [5:0] dither_code;

  assign dither_up = {1'b0, dither_phase[0], dither_phase[1]} + {1'b0, dtc_value[1:0]} > 3'd3;
  assign dither_code = (dither_up && dtc_value[7:2] != 6'd63) ? dtc_value[7:2] + 6'd1 : dtc_value[7:2];

  // tracking
  // The tracker is restarted by load whenever it is not tracking, so its
  // asynchronous preset path drops out in synthesis.
  logic       tracker_load;
  logic [5:0] travel;
  logic       travel_limit;

  assign tracker_load = !tracking || reload;

  dtc_tracker #(
      .Threshold(TrackThreshold)
  ) tracker (
      .clkh  (clkh),
      .rst_n (1'b1),
      .load  (tracker_load),
      .en    (tracking),
      .cmp   (cmp),
      .preset(dtc_code),
      .sw    (tracker_sw),
      .dtc   (tracker_dtc)
  );

  assign travel = tracker_dtc > dtc_searched ? tracker_dtc - dtc_searched : dtc_searched - tracker_dtc;
  assign travel_limit = tracking && !tracker_load &&
      (tracker_dtc < DtcLowest || tracker_dtc > DtcHighest || travel >= 6'd16);

  // same-sign run in tracking
  // RunLimit un-chopped decisions of one sign in a row mean that the
  // injection sits far from the crossing (a lock one half-period off, or a
  // drift the tracker cannot follow). The first edge after a tracker load
  // is skipped, as in the tracker.
  localparam int RunWidth = $clog2(RunLimit + 1);

  logic                run_armed;
  logic                run_early;
  logic [RunWidth-1:0] run_length;
  logic                run_same;
  logic                run_limit;

  assign run_same  = run_length != '0 && early == run_early;
  assign run_limit = state == Track && run_armed && run_same && run_length == RunWidth'(RunLimit - 1);

  always_ff @(posedge clkh or negedge rst_n) begin
    if (!rst_n) begin
      run_armed  <= 1'b0;
      run_early  <= 1'b0;
      run_length <= '0;
    end else if (!tracking || tracker_load) begin
      run_armed  <= 1'b0;
      run_length <= '0;
    end else begin
      run_armed <= 1'b1;
      if (run_armed) begin
        run_early  <= early;
        run_length <= run_same ? run_length + RunWidth'(1) : RunWidth'(1);
      end
    end
  end

  // events that drop injection and rerun the calibration
  logic calibrated;
  logic write_restart;
  logic searches_restart;
  logic lost_lock;
  logic restart;

  assign calibrated = state >= Trim;
  assign write_restart = (write_band || write_trim || write_dtc || write_cmp_trim) && !override && calibrated;
  assign searches_restart = write_restart && calibration_enable;
  assign lost_lock = (state == Lock || state == Track) && window_valid && window_count != LockedCount;
  assign restart = write_restart || lost_lock || (state == Track && travel_limit) || run_limit ||
      (reference_lost && calibrated && state != Fail);

  assign window_continuous = state >= Trim && state <= Track;

  // sequencer
  always_ff @(posedge clkh or negedge rst_n) begin
    if (!rst_n) begin
      state          <= Idle;
      bit_index      <= '0;
      timer          <= '0;
      deciding       <= 1'b0;
      votes          <= '0;
      taken          <= '0;
      band_fresh     <= 1'b0;
      count_seen     <= 1'b0;
      count_ok       <= 1'b0;
      band_code      <= 4'd8;
      trim_code      <= 5'd16;
      dtc_code       <= 6'd32;
      dtc_searched   <= 6'd32;
      cmp_trim_code  <= 4'd8;
      dtc_phase      <= 1'b0;
      dithering      <= 1'b0;
      trim_steps     <= '0;
      dtc_base       <= '0;
      dtc_offset     <= '0;
      position       <= '0;
      dither_count   <= '0;
      position_sum   <= '0;
      first_sum      <= '0;
      dither_phase   <= '0;
      sw_reg         <= 1'b0;
      sw_at_decision <= 1'b0;
      tie_reg        <= 1'b0;
      inj_reg        <= 1'b0;
      lock_reg       <= 1'b0;
      lol_reg        <= 1'b0;
      cal_fail_reg   <= 1'b0;
      tracking       <= 1'b0;
      reload         <= 1'b0;
      window_restart <= 1'b0;
      dtc            <= 6'd32;
    end else begin
      window_restart <= 1'b0;
      reload         <= 1'b0;
      sw_at_decision <= sw;
      dither_phase   <= dither_phase + 2'd1;

      // trial bookkeeping
      if (!deciding) begin
        if (timer == 0) begin
          deciding <= 1'b1;
          votes    <= '0;
          taken    <= '0;
        end else timer <= timer - 7'd1;
      end else if (vote_counts) begin
        votes <= votes_next;
        taken <= taken + 3'd1;
      end

      // window results
      if (window_valid) begin
        count_seen <= 1'b1;
        count_ok   <= window_count == LockedCount;
      end

      if (!enable) begin
        state    <= Idle;
        inj_reg  <= 1'b0;
        lock_reg <= 1'b0;
        tracking <= 1'b0;
        tie_reg  <= 1'b0;
      end else if (restart) begin
        inj_reg        <= 1'b0;
        lock_reg       <= 1'b0;
        tracking       <= 1'b0;
        band_fresh     <= 1'b0;
        cal_fail_reg   <= 1'b0;
        window_restart <= 1'b1;
        count_seen     <= 1'b0;
        if (lock_reg && (lost_lock || run_limit || reference_lost)) lol_reg <= 1'b1;
        if (calibration_enable) begin
          state     <= Trim;
          trim_code <= 5'b10000;
          dtc_code  <= SearchDtc;
          bit_index <= 3'd4;
          timer     <= trim_wait(3'd4);
          deciding  <= 1'b0;
        end else state <= Check;
      end else begin
        case (state)
          Idle: begin
            state        <= Start;
            timer        <= 7'(StartWait);
            deciding     <= 1'b0;
            tie_reg      <= 1'b1;
            lol_reg      <= 1'b0;
            cal_fail_reg <= 1'b0;
            band_fresh   <= 1'b0;
          end

          Start: begin
            if (reference_lost) begin
              timer    <= 7'(StartWait);
              deciding <= 1'b0;
            end else if (deciding) begin
              if (calibration_enable) begin
                state         <= Offset;
                cmp_trim_code <= 4'b1000;
                bit_index     <= 3'd3;
                timer         <= 7'(OffsetSettle);
                deciding      <= 1'b0;
              end else begin
                state          <= Check;
                tie_reg        <= 1'b0;
                window_restart <= 1'b1;
                count_seen     <= 1'b0;
              end
            end
          end

          // comparator offset, swap tied
          // A high decision means the threshold is still below zero, so the
          // trial bit is kept.
          Offset: begin
            if (reference_lost) begin
              cmp_trim_code <= 4'b1000;
              bit_index     <= 3'd3;
              timer         <= 7'(OffsetSettle);
              deciding      <= 1'b0;
            end else if (trial_done) begin
              if (!keep) cmp_trim_code[bit_index[1:0]] <= 1'b0;
              deciding <= 1'b0;
              if (bit_index != 0) begin
                cmp_trim_code[bit_index[1:0]-2'd1] <= 1'b1;
                bit_index <= bit_index - 3'd1;
                timer     <= 7'(OffsetSettle);
              end else begin
                state     <= Band;
                tie_reg   <= 1'b0;
                band_code <= 4'b1000;
                trim_code <= SearchTrim;
                dtc_code  <= SearchDtc;
                bit_index <= 3'd3;
                timer     <= 7'(BandSettle);
              end
            end
          end

          // band search
          // A slow band (count below 128) keeps its bit. At exactly 128 the
          // loop holds, and an early injection at the search's DTC code with
          // the trim near its low end keeps it too, because the trim search can
          // move the sampling instant earlier from there.
          Band: begin
            if (reference_lost) begin
              band_code <= 4'b1000;
              bit_index <= 3'd3;
              timer     <= 7'(BandSettle);
              deciding  <= 1'b0;
            end else if (!deciding && timer == 0) window_restart <= 1'b1;
            else if (deciding && window_valid) begin
              deciding <= 1'b0;
              if (!(window_count < LockedCount || (window_count == LockedCount && votes >= 8'sd0)))
                band_code[bit_index[1:0]] <= 1'b0;
              if (bit_index != 0) begin
                band_code[bit_index[1:0]-2'd1] <= 1'b1;
                bit_index <= bit_index - 3'd1;
                timer     <= 7'(BandSettle);
              end else begin
                state          <= Trim;
                band_fresh     <= 1'b1;
                trim_code      <= 5'b10000;
                bit_index      <= 3'd4;
                timer          <= trim_wait(3'd4);
                window_restart <= 1'b1;
                count_seen     <= 1'b0;
              end
            end
          end

          // trim search
          // An early injection means the loop samples late, and a higher
          // trim moves the sampling instant earlier. Every trim change
          // restarts the count window.
          Trim: begin
            if (trial_done) begin
              if (!keep) trim_code[bit_index] <= 1'b0;
              deciding       <= 1'b0;
              window_restart <= 1'b1;
              count_seen     <= 1'b0;
              if (bit_index != 0) begin
                trim_code[bit_index-3'd1] <= 1'b1;
                bit_index <= bit_index - 3'd1;
                timer     <= trim_wait(bit_index - 3'd1);
              end else if (trim_final == 5'd0 || trim_final == 5'd31) fail_pass();
              else begin
                state      <= Dtc;
                dtc_phase  <= 1'b0;
                dithering  <= 1'b0;
                trim_steps <= '0;
                dtc_base   <= '0;
                dtc_offset <= 8'b1000_0000;
                bit_index  <= 3'd7;
                timer      <= dtc_wait(3'd7);
              end
            end
          end

          // DTC search with injection off
          // The swap is held in one phase at a time. A binary search over
          // whole codes (all 64 in phase 0, 16 either side of phase 0's
          // flip point in phase 1) starts the dithered tracking of that
          // phase's flip point. A count other than 128 from the window
          // after the trim search fails the pass at once rather than in
          // Check.
          Dtc: begin
            if (window_valid && !count_seen && window_count != LockedCount) fail_pass();
            else if (dithering) begin
              if (vote_counts) begin
                position     <= position_next;
                position_sum <= position_sum_next;
                dither_count <= dither_count + 6'd1;
                if (dither_count == 6'(DitherSettle + DitherDecisions - 1)) begin
                  dithering <= 1'b0;
                  deciding  <= 1'b0;
                  // Phase 1's first trial sits on phase 0's flip point, so
                  // only the swap moves and the short wait is enough.
                  if (!dtc_phase) begin
                    dtc_phase  <= 1'b1;
                    first_sum  <= position_sum_next;
                    dtc_base   <= second_base;
                    dtc_offset <= 8'b0100_0000;
                    bit_index  <= 3'd6;
                    timer      <= dtc_wait(3'd5);
                  end else begin
                    dtc_code     <= mean_code;
                    dtc_searched <= mean_code;
                    if (mean_code < DtcLowest || mean_code > DtcHighest) fail_pass();
                    else state <= Check;
                  end
                end
              end
            end else if (trial_done) begin
              if (!keep) dtc_offset[bit_index] <= 1'b0;
              deciding <= 1'b0;
              if (bit_index != 3'd2) begin
                dtc_offset[bit_index-3'd1] <= 1'b1;
                bit_index <= bit_index - 3'd1;
                timer     <= dtc_wait(bit_index - 3'd1);
              end else if (trim_step_up || trim_step_down) begin
                // A trim change restarts the count window, as in the trim search.
                trim_code      <= trim_step_up ? trim_code + 5'd1 : trim_code - 5'd1;
                trim_steps     <= trim_steps + 2'd1;
                dtc_offset     <= 8'b1000_0000;
                bit_index      <= 3'd7;
                timer          <= trim_wait(3'd0);
                window_restart <= 1'b1;
                count_seen     <= 1'b0;
              end else begin
                dithering    <= 1'b1;
                deciding     <= 1'b1;
                position     <= dtc_base + offset_final;
                position_sum <= '0;
                dither_count <= '0;
              end
            end
          end

          // count after the trim search
          Check: begin
            if (count_seen) begin
              if (count_ok) begin
                state    <= Lock;
                inj_reg  <= injection_enable;
                timer    <= 7'(LockSettle);
                deciding <= 1'b0;
              end else if (calibration_enable) fail_pass();
              else begin
                window_restart <= 1'b1;
                count_seen     <= 1'b0;
              end
            end
          end

          Lock: begin
            if (deciding && count_ok) begin
              state      <= Track;
              lock_reg   <= 1'b1;
              lol_reg    <= 1'b0;
              band_fresh <= 1'b0;
              tracking   <= tracking_enable;
            end
          end

          // With tracking turned off the DTC stays where the tracker left it.
          Track: begin
            tracking <= tracking_enable;
            if (tracking && !tracking_enable) dtc_code <= tracker_dtc;
          end

          Fail: ;

          default: state <= Idle;
        endcase
      end

      // swap
      if (state == Dtc) sw_reg <= dtc_phase;
      else if (state >= Band && state <= Check) sw_reg <= ~sw_reg;
      else sw_reg <= 1'b0;

      // register writes
      // A write that restarts the trim search loses its trim or DTC preset
      // to that search. Under override a DTC write also moves the travel
      // limit's centre and reloads the tracker on the next edge.
      if (write_band) band_code <= write_data[3:0];
      if (write_cmp_trim) cmp_trim_code <= write_data[3:0];
      if (write_trim && !searches_restart) trim_code <= write_data[4:0];
      if (write_dtc && !searches_restart) begin
        dtc_code     <= write_data;
        dtc_searched <= write_data;
        reload       <= 1'b1;
      end

      // DTC output
      if (tracking) dtc <= tracker_dtc;
      else if (state == Dtc) dtc <= dither_code;
      else dtc <= dtc_code;
    end
  end

  // failed calibration pass
  task automatic fail_pass();
    if (band_fresh) begin
      state        <= Fail;
      cal_fail_reg <= 1'b1;
    end else begin
      state     <= Band;
      band_code <= 4'b1000;
      trim_code <= SearchTrim;
      dtc_code  <= SearchDtc;
      bit_index <= 3'd3;
      timer     <= 7'(BandSettle);
      deciding  <= 1'b0;
    end
  endtask

  assign band       = band_code;
  assign trim       = trim_code;
  assign cmp_trim   = cmp_trim_code;
  assign sw         = tracking ? tracker_sw : sw_reg;
  assign tie        = tie_reg;
  assign inj_en     = inj_reg && injection_enable && !reference_lost;
  assign lock       = lock_reg && !reference_lost;
  assign lol        = lol_reg || reference_lost;
  assign cal_fail   = cal_fail_reg;
  assign state_code = {1'b0, state};

endmodule
