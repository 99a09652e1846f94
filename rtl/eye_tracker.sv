`timescale 1ns/1ps

module eye_tracker #(
  parameter int unsigned SETTLE             = 8,
  parameter int unsigned MIN_CLASS          = 64,
  parameter int unsigned TOLERANCE          = 8,
  // idac holds while the middle ones stay close 1/8 of half
  parameter int unsigned DC_TOLERANCE_SHIFT = 2,
  parameter int unsigned DC_SPREAD_SHIFT    = 5,
  parameter int unsigned DC_FOLLOW          = 4,
  parameter int unsigned REACQUIRE_STEP     = 8
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic        start_load,
  input  logic        track_en,

  input  logic [6:0]  start_thh,
  input  logic [6:0]  start_thl,
  input  logic [6:0]  start_idac,
  input  logic        idac_raises,
  input  logic [7:0]  upper_first,
  input  logic [7:0]  upper_last,
  input  logic [7:0]  lower_first,
  input  logic [7:0]  lower_last,

  input  logic [31:0] word,
  input  logic        error_any,

  output logic        meter_start,
  output logic [8:0]  meter_window,
  output logic [2:0]  meter_class_a,
  output logic [2:0]  meter_class_b,
  input  logic        meter_done,
  input  logic [10:0] monitor_ones_a,
  input  logic [10:0] monitor_count_a,
  input  logic [10:0] monitor_ones_b,
  input  logic [10:0] monitor_count_b,

  output logic [6:0]  idac,
  output logic [6:0]  thh,
  output logic [6:0]  thl,
  output logic [7:0]  thm,
  output logic        signal_lost,
  output logic        tracking_lost
);

  localparam logic [2:0] ClassMiddle = 3'd1;
  localparam logic [2:0] ClassOuter  = 3'd2;
  localparam logic [8:0] Window      = 9'd127;
  localparam logic signed [12:0] Tolerance = 13'(TOLERANCE);
  localparam logic signed [12:0] Follow    = 13'(DC_FOLLOW);
  localparam logic signed [12:0] Reacquire = 13'(REACQUIRE_STEP);

  typedef enum logic [4:0] {
    Idle,
    OnesAgree,
    CountsAgree,
    MeasureAgree,
    LevelBefore,
    LevelAfter,
    LeastAfter,
    LevelMeasure,
    LeastMeasure,
    DeviationAfter,
    DeviationTwice,
    DeviationBefore,
    SpreadOnes,
    Zeros,
    SpreadZeros,
    DcDeviation,
    AboveMargin,
    BelowMargin,
    EyeGap,
    OuterGap,
    SpanStart,
    SpanLow,
    Followed,
    Apply
  } step_t;

  logic [7:0]         period_q;
  logic               period_start, period_end, meter_launch;
  logic               ones_seen_q, errors_seen_q;
  // edges: 0 middle upper, 1 top lower, 2 middle lower, 3 bottom upper
  logic [3:0][7:0]    edge_d, edge_q;
  logic [3:0]         side_d, side_q;
  logic [3:0]         fresh_d, fresh_q;
  logic [6:0]         thh_d, thh_q, thl_d, thl_q;
  logic signed [7:0]  thm_d, thm_q;
  logic               meter_start_d, meter_start_q;
  logic               lost_d, lost_q;
  logic [6:0]         idac_d, idac_q;
  logic signed [7:0]  reference_d, reference_q;
  logic [1:0]         dc_last_d, dc_last_q;

  // schedule of twelve periods, kept as the bits that the judgement reads
  logic [1:0]         slot_edge_d, slot_edge_q;
  logic               slot_outer_d, slot_outer_q, slot_plateau_d, slot_plateau_q, slot_dc_d, slot_dc_q;
  logic [1:0]         next_edge;
  logic               next_outer, next_plateau, next_dc;

  // edges whose last inner probe found most of their level on the eye side
  logic [3:0]         missed_d, missed_q;
  logic               tracking_lost_d, tracking_lost_q;

  // counts kept for a later period, each in the one class that it is judged in
  logic [9:0]         before_ones_d, before_ones_q, before_count_d, before_count_q;
  logic [9:0]         measure_ones_d, measure_ones_q, measure_count_d, measure_count_q;
  logic               before_valid_d, before_valid_q, measure_valid_d, measure_valid_q;

  // serial judgement
  step_t              step_d, step_q;
  logic signed [11:0] total_q;
  logic [9:0]         level_q;
  logic               agree_q, above_q, below_q, spread_q, allowed_q, confirmed_q;

  logic               slot_plateau, slot_dc, slot_outer, judge_dc, threshold_period;
  logic [1:0]         slot_edge;
  logic               hold, upper_fresh, lower_fresh, jump, upward_outside;
  logic               outer, centre_up, rising, moving, populated, counted, dc_step, dc_down;
  logic [9:0]         capture_ones, capture_count;
  logic signed [12:0] ones_before, count_before, ones_measure, count_measure;
  logic signed [12:0] ones_after, count_after, source_ones, source_count;
  logic signed [12:0] total, level, margin, gap;
  logic signed [12:0] minuend, subtrahend, difference;
  logic               negative, close;
  logic               ck_judge, judge_enable;
  logic signed [8:0]  upper_sum, lower_sum, thh_twice, low_twice;
  logic signed [8:0]  thh_level, low_level;
  logic signed [8:0]  probe_code, probe_step;

  function automatic logic signed [12:0] edge_code(input logic [7:0] code);
    return 13'(signed'(code));
  endfunction

  // each edge probe sits between two plateaus of its own eye, and a dc window follows
  // the last plateau of each eye. slot_edge is the edge probed in a probe slot and judged
  // in the plateau after it, and slot_outer the class in which the slot's counts are kept
  //
  //   slot     0  1  2  3  4  5  6  7  8  9  10 11
  //   edge     0  0  0  1  1  1  2  2  2  3  3  3
  //   outer    0  0  1  1  0  0  0  0  1  1  0  0
  //   plateau  1  0  1  0  1  0  1  0  1  0  1  0
  //   dc       1  0  0  0  0  1  1  0  0  0  0  1
  assign slot_edge        = slot_edge_q;
  assign slot_outer       = slot_outer_q;
  assign slot_plateau     = slot_plateau_q;
  assign slot_dc          = slot_dc_q && !slot_plateau_q;
  assign judge_dc         = slot_dc_q && slot_plateau_q;
  assign threshold_period = (slot_edge_q == 2'd1 && slot_outer_q && !slot_plateau_q)
                            || (slot_edge_q == 2'd2 && !slot_outer_q && !slot_plateau_q)
                            || (slot_edge_q == 2'd3 && slot_dc_q && !slot_plateau_q);

  always_comb begin
    next_edge    = slot_edge_q;
    next_outer   = 1'b0;
    next_plateau = 1'b1;
    next_dc      = 1'b0;
    unique case ({slot_edge_q[0], slot_outer_q, slot_plateau_q, slot_dc_q})
      4'b0011: next_plateau = 1'b0;
      4'b0000: next_outer = 1'b1;
      4'b0110: begin next_edge[0] = 1'b1; next_outer = 1'b1; next_plateau = 1'b0; end
      4'b1100: ;
      4'b1010: begin next_plateau = 1'b0; next_dc = 1'b1; end
      default: begin next_edge = {!slot_edge_q[1], 1'b0}; next_dc = 1'b1; end
    endcase
  end

  assign hold = lost_q || !track_en;

  // edges 0 and 1 bound the upper eye, 2 and 3 the lower one
  assign upper_fresh = fresh_q[0] && fresh_q[1];
  assign lower_fresh = fresh_q[2] && fresh_q[3];

  // an outer probe moves its edge away from the eye centre
  assign outer     = side_q[slot_edge];
  assign centre_up = (slot_edge == 2'd0 || slot_edge == 2'd3);
  assign rising    = centre_up != outer;

  // operands
  assign ones_before   = 13'(before_ones_q);
  assign count_before  = 13'(before_count_q);
  assign ones_measure  = 13'(measure_ones_q);
  assign count_measure = 13'(measure_count_q);
  assign ones_after    = 13'(slot_edge[0] ? monitor_ones_b : monitor_ones_a);
  assign count_after   = 13'(slot_edge[0] ? monitor_count_b : monitor_count_a);
  assign capture_ones  = 10'(slot_outer ? monitor_ones_b : monitor_ones_a);
  assign capture_count = 10'(slot_outer ? monitor_count_b : monitor_count_a);
  assign total         = 13'(total_q);
  assign level         = 13'(level_q);
  assign margin        = judge_dc ? count_measure >> DC_TOLERANCE_SHIFT : level >> 4;

  always_comb begin
    unique case (step_q)
      LevelBefore: begin source_ones = ones_before; source_count = count_before; end
      LevelAfter:  begin source_ones = ones_after;  source_count = count_after;  end
      default:     begin source_ones = ones_measure; source_count = count_measure; end
    endcase
  end

  // an edge whose inner probe found less than half of its level outside, with the level
  // present on both plateaus, has been overtaken by it, so it jumps to catch up
  assign jump = !outer && missed_q[slot_edge];

  assign upward_outside = slot_edge[0] ^ slot_edge[1];

  // least gap before the move: a moved edge leaves one code of eye, stays on
  // its side of the other eye and inside the code range
  always_comb begin
    if (step_q == EyeGap) begin
      gap = outer ? 13'sd1 : jump ? Reacquire + 13'sd2 : 13'sd3;
    end else if (!slot_edge[0]) begin
      gap = outer ? 13'sd2 : 13'sd0;
    end else begin
      gap = outer ? 13'sd1 : -13'sd1;
    end
  end

  // subtract and compare
  always_comb begin
    minuend    = '0;
    subtrahend = '0;
    unique case (step_q)
      OnesAgree:       begin minuend = ones_before;   subtrahend = ones_after;   end
      CountsAgree:     begin minuend = count_before;  subtrahend = count_after;  end
      MeasureAgree:    begin minuend = count_measure; subtrahend = count_before; end
      // own level: middle or outer count, outer ones above the monitor on the
      // top edge and outer samples below it on the bottom edge
      LevelBefore, LevelAfter: begin
        minuend    = (slot_edge == 2'd1) ? source_ones : source_count;
        subtrahend = (slot_edge == 2'd3) ? source_ones : '0;
      end
      // a dc window's middle count, or the samples of a probe's level on the outer side of
      // the probe, above it for edges 1 and 2 and below it for edges 0 and 3
      LevelMeasure: begin
        minuend    = (judge_dc || !upward_outside) ? source_count : source_ones;
        subtrahend = (judge_dc || upward_outside) ? '0 : source_ones;
      end
      LeastAfter:      begin minuend = total;         subtrahend = level; end
      // the dc window's count takes part in its level, a probe's own level is judged apart
      LeastMeasure: begin
        minuend    = total;
        subtrahend = judge_dc ? level : level >>> 1;
      end
      DeviationAfter:  begin minuend = ones_after;    subtrahend = ones_measure; end
      DeviationTwice, DcDeviation: begin minuend = ones_measure; subtrahend = total; end
      DeviationBefore: begin minuend = total;         subtrahend = ones_before; end
      SpreadOnes:      begin minuend = ones_measure;  subtrahend = count_measure >> DC_SPREAD_SHIFT; end
      Zeros:           begin minuend = count_measure; subtrahend = ones_measure; end
      SpreadZeros:     begin minuend = total;         subtrahend = count_measure >> DC_SPREAD_SHIFT; end
      AboveMargin:     begin minuend = margin;        subtrahend = total; end
      BelowMargin:     begin minuend = total;         subtrahend = -margin; end
      EyeGap: begin
        minuend    = slot_edge[1] ? edge_code(edge_q[2]) : edge_code(edge_q[1]);
        subtrahend = slot_edge[1] ? edge_code(edge_q[3]) : edge_code(edge_q[0]);
      end
      OuterGap: begin
        unique case (slot_edge)
          2'd1:    begin minuend = 13'sd127;            subtrahend = edge_code(edge_q[1]); end
          2'd3:    begin minuend = edge_code(edge_q[3]); subtrahend = -13'sd127; end
          default: begin minuend = edge_code(edge_q[0]); subtrahend = edge_code(edge_q[2]); end
        endcase
      end
      // span of the thresholds less their span at lock, thh - (thl - (start_thl - start_thh)).
      // start_thh and start_thl hold while tracking runs, because the sequencer's clock stops at lock
      SpanStart:       begin minuend = 13'(start_thl); subtrahend = 13'(start_thh); end
      SpanLow:         begin minuend = 13'(thl_q);     subtrahend = total; end
      Followed:        begin minuend = 13'(thh_q);     subtrahend = total; end
      // step of the judged edge
      Apply: begin
        minuend    = edge_code(edge_q[slot_edge]);
        subtrahend = jump ? Reacquire : 13'sd1;
        if (rising) begin
          subtrahend = -subtrahend;
        end
      end
      default: ;
    endcase
  end

  assign difference = minuend - subtrahend;
  assign negative   = difference[12];
  assign close      = difference >= -Tolerance && difference <= Tolerance;

  // the judgement, the edges and the codes change only at the ends of a period, at the
  // meter's launch and result, and through the judging steps, about 20 cycles of each
  // 256, so their clock runs only then; the period counter and traffic flags stay on clk.
  // before the tracker runs its clock follows start_load, so it stops on a failed lane
  assign judge_enable = run ? (period_start || period_end || meter_launch || meter_start_q || meter_done
                               || (step_q != Idle))
                            : start_load;

  clock_gate u_judge_gate (
    .clk,
    .enable (judge_enable),
    .gclk   (ck_judge)
  );

  // total holds a level or the deviation of the probe ones from the plateaus,
  // twice the probe less both plateaus, or of the dc ones from half the count
  always_ff @(posedge ck_judge or negedge rst_n) begin
    if (!rst_n) begin
      total_q     <= '0;
      level_q     <= '0;
      agree_q     <= 1'b0;
      above_q     <= 1'b0;
      below_q     <= 1'b0;
      spread_q    <= 1'b0;
      allowed_q   <= 1'b0;
      confirmed_q <= 1'b0;
    end else if (meter_done) begin
      agree_q   <= 1'b1;
      spread_q  <= 1'b1;
      allowed_q <= 1'b1;
    end else begin
      unique case (step_q)
        OnesAgree, CountsAgree, MeasureAgree: agree_q <= agree_q && close;
        LevelBefore: level_q <= 10'(difference);
        LevelAfter, LevelMeasure, DeviationAfter, DeviationTwice, DeviationBefore,
        Zeros, DcDeviation, SpanStart, SpanLow: total_q <= 12'(difference);
        LeastAfter: if (negative) level_q <= 10'(total_q);
        LeastMeasure: if (negative && judge_dc) level_q <= 10'(total_q);
        SpreadOnes, SpreadZeros: spread_q <= spread_q && !negative;
        AboveMargin: above_q <= negative;
        BelowMargin: below_q <= negative;
        EyeGap, OuterGap: allowed_q <= allowed_q && difference >= gap;
        Followed: confirmed_q <= above_q ? difference >= Follow : difference <= -Follow;
        default: ;
      endcase
    end
  end

  always_comb begin
    unique case (step_q)
      OnesAgree:       step_d = CountsAgree;
      CountsAgree:     step_d = MeasureAgree;
      MeasureAgree:    step_d = LevelBefore;
      LevelBefore:     step_d = LevelAfter;
      LevelAfter:      step_d = LeastAfter;
      LeastAfter:      step_d = LevelMeasure;
      LevelMeasure:    step_d = LeastMeasure;
      LeastMeasure:    if (judge_dc) step_d = SpreadOnes; else step_d = DeviationAfter;
      DeviationAfter:  step_d = DeviationTwice;
      DeviationTwice:  step_d = DeviationBefore;
      DeviationBefore: step_d = AboveMargin;
      SpreadOnes:      step_d = Zeros;
      Zeros:           step_d = SpreadZeros;
      SpreadZeros:     step_d = DcDeviation;
      DcDeviation:     step_d = AboveMargin;
      AboveMargin:     step_d = BelowMargin;
      BelowMargin:     if (judge_dc) step_d = SpanStart; else step_d = EyeGap;
      EyeGap:          step_d = OuterGap;
      OuterGap:        step_d = Apply;
      SpanStart:       step_d = SpanLow;
      SpanLow:         step_d = Followed;
      Followed:        step_d = Apply;
      default:         step_d = Idle;
    endcase

    // only a plateau judges, probe and dc windows are just kept. the steps read
    // the meter's counts directly, which it holds only until its next window
    // starts, and the last step keeps them 16 cycles after the meter is done
    if (meter_done && !slot_plateau) begin
      step_d = Apply;
    end else if (meter_done && judge_dc) begin
      step_d = CountsAgree;
    end else if (meter_done) begin
      step_d = OnesAgree;
    end
    if (!run) begin
      step_d = Idle;
    end
  end

  assign populated = level_q >= 10'(MIN_CLASS);
  assign counted   = agree_q && populated;
  assign moving    = (centre_up ? above_q : below_q) != outer;
  assign dc_step   = agree_q && populated && (spread_q || confirmed_q) && (above_q || below_q);
  // a middle level above the reference needs v lowered
  assign dc_down   = above_q == idac_raises;

  always_comb begin
    edge_d          = edge_q;
    side_d          = side_q;
    fresh_d         = fresh_q;
    thh_d           = thh_q;
    thl_d           = thl_q;
    thm_d           = thm_q;
    meter_start_d   = 1'b0;
    lost_d          = lost_q;
    idac_d          = idac_q;
    reference_d     = reference_q;
    slot_edge_d     = slot_edge_q;
    slot_outer_d    = slot_outer_q;
    slot_plateau_d  = slot_plateau_q;
    slot_dc_d       = slot_dc_q;
    missed_d        = missed_q;
    tracking_lost_d = tracking_lost_q;
    dc_last_d       = dc_last_q;
    before_ones_d   = before_ones_q;
    before_count_d  = before_count_q;
    measure_ones_d  = measure_ones_q;
    measure_count_d = measure_count_q;
    before_valid_d  = before_valid_q;
    measure_valid_d = measure_valid_q;
    upper_sum       = 9'(signed'(edge_q[0])) + 9'(signed'(edge_q[1]));
    lower_sum       = 9'(signed'(edge_q[2])) + 9'(signed'(edge_q[3]));
    thh_level       = 9'(thh_q);
    low_level       = 9'sd0 - signed'(9'(thl_q));
    thh_twice       = 2 * thh_level;
    low_twice       = 2 * low_level;
    probe_code      = '0;
    probe_step      = '0;

    // monitor placement at the start of each period
    if (period_start) begin
      if (slot_dc) begin
        thm_d = reference_q;
      end else if (slot_plateau) begin
        thm_d = slot_edge[1] ? -8'(thl_q) : 8'(thh_q);
      end else begin
        probe_code = 9'(signed'(edge_q[slot_edge]));
        probe_step = (slot_edge == 2'd0 || slot_edge == 2'd3) ? 9'sd1 : -9'sd1;
        probe_code = side_q[slot_edge] ? probe_code - probe_step : probe_code + probe_step;
        if (probe_code > 9'sd127)  probe_code = 9'sd127;
        if (probe_code < -9'sd127) probe_code = -9'sd127;
        thm_d = 8'(probe_code);
      end
    end

    if (meter_launch) begin
      meter_start_d = 1'b1;
    end

    // a probe that misses its level at two visits in a row of the same edge flags a loss
    // of tracking, which holds until training restarts
    if (step_q == LeastMeasure && !judge_dc && measure_valid_q && before_valid_q && !hold && counted) begin
      missed_d[slot_edge] = negative && !outer;
      if (negative && !outer && missed_q[slot_edge]) begin
        tracking_lost_d = 1'b1;
      end
    end

    if (step_q == Apply) begin
      if (slot_plateau) begin
        // a probe that moved its edge is repeated on the same side, one that
        // held switches side, so a drifting edge is followed at every visit
        if (measure_valid_q && before_valid_q && !hold && !judge_dc) begin
          if (counted) begin
            if (moving && allowed_q) begin
              edge_d[slot_edge] = 8'(difference);
            end else begin
              side_d[slot_edge] = !outer;
            end
          end
          fresh_d[slot_edge] = counted;
        end

        // idac moves one code once two dc windows in a row, each with enough
        // middle samples and steady traffic, found the level off the same side
        if (measure_valid_q && before_valid_q && !hold && judge_dc) begin
          if (dc_step) begin
            dc_last_d = {above_q, below_q};
            if (dc_last_q == {above_q, below_q}) begin
              if (dc_down && idac_q != 7'd0) begin
                idac_d = idac_q - 7'd1;
              end else if (!dc_down && idac_q != 7'd127) begin
                idac_d = idac_q + 7'd1;
              end
            end
          end else begin
            dc_last_d = '0;
          end
        end

        before_ones_d   = capture_ones;
        before_count_d  = capture_count;
        before_valid_d  = 1'b1;
        measure_valid_d = 1'b0;
      end else begin
        measure_ones_d  = capture_ones;
        measure_count_d = capture_count;
        measure_valid_d = before_valid_q;
      end
    end

    // end of period: loss of signal, schedule and threshold steps
    if (period_end) begin
      slot_edge_d    = next_edge;
      slot_outer_d   = next_outer;
      slot_plateau_d = next_plateau;
      slot_dc_d      = next_dc;
      if (!ones_seen_q) begin
        lost_d          = 1'b1;
        before_valid_d  = 1'b0;
        measure_valid_d = 1'b0;
        dc_last_d       = '0;
        fresh_d         = '0;
      end else if (lost_q && !errors_seen_q) begin
        lost_d = 1'b0;
      end
      // a threshold moves every fourth period, and only while both edges of its
      // eye were last measured on enough samples of their own levels
      if (threshold_period && !hold && upper_fresh) begin
        if (thh_twice < upper_sum - 9'sd1 && thh_level + 9'sd1 < 9'(signed'(edge_q[1]))
            && thh_q != 7'd127) begin
          thh_d = thh_q + 7'd1;
        end else if (thh_twice > upper_sum + 9'sd1 && thh_level - 9'sd1 > 9'(signed'(edge_q[0]))
                     && thh_q != 7'd0) begin
          thh_d = thh_q - 7'd1;
        end
      end
      if (threshold_period && !hold && lower_fresh) begin
        if (low_twice < lower_sum - 9'sd1 && low_level + 9'sd1 < 9'(signed'(edge_q[2]))
            && thl_q != 7'd0) begin
          thl_d = thl_q - 7'd1;
        end else if (low_twice > lower_sum + 9'sd1 && low_level - 9'sd1 > 9'(signed'(edge_q[3]))
                     && thl_q != 7'd127) begin
          thl_d = thl_q + 7'd1;
        end
      end
    end

    // tracking starts from the trained codes and the plateau ends of the last sweep
    if (!run) begin
      meter_start_d   = 1'b0;
      before_valid_d  = 1'b0;
      measure_valid_d = 1'b0;
      lost_d          = 1'b0;
      side_d          = '0;
      fresh_d         = '0;
      thh_d           = start_thh;
      thl_d           = start_thl;
      thm_d           = 8'(start_thh);
      idac_d          = start_idac;
      reference_d     = 8'((9'(signed'(upper_first)) + 9'(signed'(lower_last))) >>> 1);
      slot_edge_d     = '0;
      slot_outer_d    = 1'b0;
      slot_plateau_d  = 1'b1;
      slot_dc_d       = 1'b1;
      missed_d        = '0;
      tracking_lost_d = 1'b0;
      dc_last_d       = '0;
      edge_d[0]       = upper_first;
      edge_d[1]       = upper_last;
      edge_d[2]       = lower_last;
      edge_d[3]       = lower_first;
    end
  end

  // period counter and traffic flags
  assign period_start = run && (period_q == 8'd0);
  assign meter_launch = run && (period_q == 8'(SETTLE));
  assign period_end   = run && (period_q == 8'hff);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      period_q      <= '0;
      ones_seen_q   <= 1'b0;
      errors_seen_q <= 1'b0;
    end else if (!run || period_end) begin
      period_q      <= '0;
      ones_seen_q   <= 1'b0;
      errors_seen_q <= 1'b0;
    end else begin
      period_q      <= period_q + 8'd1;
      ones_seen_q   <= ones_seen_q || (|word);
      errors_seen_q <= errors_seen_q || error_any;
    end
  end

  always_ff @(posedge ck_judge or negedge rst_n) begin
    if (!rst_n) begin
      slot_edge_q     <= '0;
      slot_outer_q    <= 1'b0;
      slot_plateau_q  <= 1'b1;
      slot_dc_q       <= 1'b1;
      edge_q          <= '0;
      side_q          <= '0;
      fresh_q         <= '0;
      thh_q           <= '0;
      thl_q           <= '0;
      thm_q           <= '0;
      meter_start_q   <= 1'b0;
      lost_q          <= 1'b0;
      idac_q          <= '0;
      reference_q     <= '0;
      missed_q        <= '0;
      tracking_lost_q <= 1'b0;
      dc_last_q       <= '0;
      before_ones_q   <= '0;
      before_count_q  <= '0;
      measure_ones_q  <= '0;
      measure_count_q <= '0;
      before_valid_q  <= 1'b0;
      measure_valid_q <= 1'b0;
      step_q          <= Idle;
    end else begin
      slot_edge_q     <= slot_edge_d;
      slot_outer_q    <= slot_outer_d;
      slot_plateau_q  <= slot_plateau_d;
      slot_dc_q       <= slot_dc_d;
      edge_q          <= edge_d;
      side_q          <= side_d;
      fresh_q         <= fresh_d;
      thh_q           <= thh_d;
      thl_q           <= thl_d;
      thm_q           <= thm_d;
      meter_start_q   <= meter_start_d;
      lost_q          <= lost_d;
      idac_q          <= idac_d;
      reference_q     <= reference_d;
      missed_q        <= missed_d;
      tracking_lost_q <= tracking_lost_d;
      dc_last_q       <= dc_last_d;
      before_ones_q   <= before_ones_d;
      before_count_q  <= before_count_d;
      measure_ones_q  <= measure_ones_d;
      measure_count_q <= measure_count_d;
      before_valid_q  <= before_valid_d;
      measure_valid_q <= measure_valid_d;
      step_q          <= step_d;
    end
  end

  assign meter_start   = meter_start_q;
  assign meter_window  = Window;
  assign meter_class_a = ClassMiddle;
  assign meter_class_b = ClassOuter;
  assign idac          = idac_q;
  assign thh           = thh_q;
  assign thl           = thl_q;
  assign thm           = thm_q[7] ? {1'b1, 7'(-thm_q)} : {1'b0, thm_q[6:0]};
  assign signal_lost   = lost_q;
  assign tracking_lost = tracking_lost_q;

endmodule
