`timescale 1ns/1ps

module training_sequencer #(
  parameter int unsigned SETTLE      = 8,
  parameter int unsigned LEVEL_LIMIT = 110
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        train,
  input  logic [7:0]  bw_target,

  output logic        meter_start,
  output logic [7:0]  meter_window,
  output logic        meter_data,
  output logic [1:0]  meter_channel,
  output logic [2:0]  meter_class_a,
  output logic [2:0]  meter_class_b,
  input  logic        meter_done,
  input  logic [10:0] ones_a,
  input  logic [10:0] ones_b,
  input  logic        error_seen,
  input  logic        error_any,

  output logic        busy,
  output logic [3:0]  state,
  output logic [7:0]  cause,
  output logic [15:0] steps,

  output logic [6:0]  idac,
  output logic [2:0]  bw,
  output logic [1:0]  vga,
  output logic        mute,
  output logic [6:0]  thh,
  output logic [6:0]  thl,
  output logic [7:0]  thm,
  output logic [3:0][4:0] trim_h,
  output logic [3:0][4:0] trim_l,
  output logic [4:0]  trim_m,

  output logic [7:0]  level_top,
  output logic [7:0]  level_bottom,
  output logic [7:0][7:0] h2_fraction,
  output logic [7:0]  h2_valid,
  output logic [7:0]  h2_full,
  output logic [7:0]  upper_first,
  output logic [7:0]  upper_last,
  output logic [7:0]  lower_first,
  output logic [7:0]  lower_last,
  output logic        idac_raises
);

  if (SETTLE < 1 || SETTLE > 31) begin : g_settle_range
    $fatal(1, "SETTLE must lie in 1 to 31, the range of the settle counter");
  end

  // status state codes
  localparam logic [3:0] StIdle      = 4'd0;
  localparam logic [3:0] StOffset    = 4'd1;
  localparam logic [3:0] StDc        = 4'd2;
  localparam logic [3:0] StCentre    = 4'd3;
  localparam logic [3:0] StGain      = 4'd4;
  localparam logic [3:0] StBandwidth = 4'd5;
  localparam logic [3:0] StOuter     = 4'd6;
  localparam logic [3:0] StThreshold = 4'd7;
  localparam logic [3:0] StPrbs      = 4'd8;
  localparam logic [3:0] StLocked    = 4'd9;
  localparam logic [3:0] StFailed    = 4'd15;

  // cause reasons
  localparam logic [3:0] ReasonTimeout = 4'd1;
  localparam logic [3:0] ReasonLowEnd  = 4'd2;
  localparam logic [3:0] ReasonHighEnd = 4'd3;
  localparam logic [3:0] ReasonNoEye   = 4'd4;
  localparam logic [3:0] ReasonLevel   = 4'd5;
  localparam logic [3:0] ReasonErrors  = 4'd6;

  // meter classes
  localparam logic [2:0] ClassAll     = 3'd0;
  localparam logic [2:0] ClassOuterP0 = 3'd3;
  localparam logic [2:0] ClassOuterP1 = 3'd4;

  // windows in ck100 cycles, 127 and 254 hold whole PRBS7 periods
  localparam int WindowOffset    = 128;
  localparam int WindowDc        = 127;
  localparam int WindowSweep     = 16;
  localparam int WindowH2        = 254;
  localparam int WindowThreshold = 64;

  localparam logic [10:0] HalfOffset    = 11'(4 * WindowOffset);
  localparam logic [10:0] DcSamples     = 11'(8 * WindowDc);
  localparam logic [10:0] HalfDc        = DcSamples >> 1;
  localparam int          MinPlateau    = 4;
  localparam logic signed [8:0] SwingLimit = 9'(2 * LEVEL_LIMIT);
  localparam logic [10:0] MinH2Count    = 11'd16;
  localparam logic [10:0] HalfH2        = 11'(4 * WindowH2);
  localparam logic [6:0]  OuterReach    = 7'd16;
  localparam logic [6:0]  TrimTop       = 7'd30;
  localparam logic [3:0]  LastSampler   = 4'd8;
  localparam int          PrbsWords     = 1 << 16;

  // measurements of each search and sweep
  localparam int TrimSearch     = 1 + $clog2(31);
  localparam int DcSearch       = 2 + $clog2(128);
  localparam int MiddleSearch   = $clog2(128);
  localparam int OuterSearch    = $clog2(32);
  localparam int CentrePoints   = 128;
  localparam int GainPoints     = 64;
  localparam int ThresholdSpan  = 65 + 2 * 128;

  // longest good run of each step in cycles. a measurement costs its window, the
  // settling and four cycles of start, done and decision
  localparam int Visit        = SETTLE + 4;
  localparam int DcCycles     = DcSearch * (WindowDc + Visit) + 2;
  localparam int CentreCycles = CentrePoints * (WindowSweep + Visit) + 2;
  localparam int H2Cycles     = (2 + 2 * OuterSearch + MiddleSearch) * (WindowH2 + Visit + 1) + 16;
  localparam int OffsetCycles = 9 * (TrimSearch * (WindowOffset + Visit) + 2);
  localparam int GainCycles   = 4 * (GainPoints * (WindowSweep + Visit) + 2);
  localparam int BwCycles     = 8 * (DcCycles + CentreCycles + H2Cycles) + 8;
  localparam int OuterCycles  = DcCycles + CentreCycles;
  localparam int ThrCycles    = ThresholdSpan * (WindowThreshold + Visit) + 4;
  localparam int PrbsCycles   = PrbsWords + SETTLE + 2;

  // the step timer counts down 256-cycle ticks of the training cycle count, and a step
  // times out at 5/4 of its longest good run. the prbs step allows two passes, so
  // that one error early in the step is retried
  function automatic int ticks(input int cycles);
    return cycles / 256 + 2;
  endfunction

  localparam int LongestTicks = (ticks(2 * PrbsCycles) > ticks(BwCycles * 5 / 4)) ? ticks(2 * PrbsCycles)
                                                                                 : ticks(BwCycles * 5 / 4);
  localparam int TimerBits    = $clog2(LongestTicks + 1);
  localparam logic [TimerBits-1:0] LimitOffset    = TimerBits'(ticks(OffsetCycles * 5 / 4));
  localparam logic [TimerBits-1:0] LimitDc        = TimerBits'(ticks(DcCycles * 5 / 4));
  localparam logic [TimerBits-1:0] LimitCentre    = TimerBits'(ticks(CentreCycles * 5 / 4));
  localparam logic [TimerBits-1:0] LimitGain      = TimerBits'(ticks(GainCycles * 5 / 4));
  localparam logic [TimerBits-1:0] LimitBandwidth = TimerBits'(ticks(BwCycles * 5 / 4));
  localparam logic [TimerBits-1:0] LimitOuter     = TimerBits'(ticks(OuterCycles * 5 / 4));
  localparam logic [TimerBits-1:0] LimitThreshold = TimerBits'(ticks(ThrCycles * 5 / 4));
  localparam logic [TimerBits-1:0] LimitPrbs      = TimerBits'(ticks(2 * PrbsCycles));

  typedef enum logic [4:0] {
    PhIdle,
    PhSettle,
    PhMeasure,
    PhOffsetStart,
    PhOffsetEval,
    PhOffsetCheck,
    PhDcStart,
    PhDcLow,
    PhDcHigh,
    PhDcEval,
    PhSweepStart,
    PhSweepEval,
    PhSweepDone,
    PhH2Start,
    PhH2Count,
    PhH2Eval,
    PhH2Decide,
    PhH2Middle,
    PhH2MiddleDecide,
    PhH2Wait,
    PhBwNext,
    PhThrEval,
    PhThrApply,
    PhPrbs,
    PhHold
  } phase_e;

  phase_e      phase_d, phase_q, return_d, return_q;
  logic [3:0]  step_d, step_q;
  logic [7:0]  cause_d, cause_q;
  logic [TimerBits-1:0] timer_q, timer_limit;
  logic [23:0] cycles_q;
  logic [4:0]  settle_q;
  logic        settle_load, settle_done, timeout, training, retry, timer_restart, restart_q;
  logic        meter_start_d;

  // lane codes
  logic [6:0]  idac_d, idac_q;
  logic [2:0]  bw_d, bw_q;
  logic [1:0]  vga_d, vga_q;
  logic        mute_d, mute_q;
  logic [6:0]  thh_d, thh_q, thl_d, thl_q;
  logic signed [7:0] thm_d, thm_q;
  logic [8:0][4:0] trim_d, trim_q;

  // offset, idac and crossing searches
  logic [3:0]  sampler_d, sampler_q;
  logic [6:0]  search_low_d, search_low_q, search_high_d, search_high_q;
  logic        side_d, side_q;

  // level sweep
  logic        coarse_d, coarse_q;
  logic        upper_found_d, upper_found_q, lower_found_d, lower_found_q;
  logic        top_found_d, top_found_q, bottom_found_d, bottom_found_q;
  logic signed [7:0] upper_first_d, upper_first_q, upper_last_d, upper_last_q;
  logic signed [7:0] lower_first_d, lower_first_q, lower_last_d, lower_last_q;
  logic signed [7:0] top_d, top_q, bottom_d, bottom_q;

  // second post-cursor. the dc search keeps the ones at its two ends in the
  // references, which it never needs at the same time, and the bandwidth step
  // keeps its outer counts and then its crossing codes there
  logic [10:0] reference_a_q, reference_b_q;
  logic        load_references, load_end_low, load_end_high, load_counts, keep_first, keep_second;
  logic        split_d, split_q;
  logic [6:0]  dc_code_d, dc_code_q;
  logic [7:0][7:0] h2_d, h2_q;
  logic [7:0]  h2_valid_d, h2_valid_q, h2_full_d, h2_full_q;
  logic [2:0]  best_code_d, best_code_q;
  logic [7:0]  best_distance_d, best_distance_q, quotient_distance;
  logic        best_valid_d, best_valid_q, faster_seen_d, faster_seen_q;
  logic        divider_start, divider_done;
  logic [6:0]  divider_numerator, divider_denominator;
  logic [7:0]  divider_quotient;

  // threshold sweeps over the swept code, runs kept as their last code and length
  logic [1:0]  mode_d, mode_q;
  logic [6:0]  run_length_d, run_length_q, best_length_d, best_length_q, best_end_d, best_end_q;
  logic        in_run_d, in_run_q, run_found_d, run_found_q;

  // prbs check
  logic [15:0] good_q;
  logic        errors_seen_q, prbs_clear, prbs_pass, prbs_active;

  // comb helpers
  logic        measure;
  phase_e      measure_return;
  logic        middle_start, search_step, outer_start;
  phase_e      search_return;
  logic        fail;
  logic [3:0]  fail_reason;
  logic        dc_finished, dc_failed;
  logic [3:0]  dc_reason;
  logic [11:0] dc_ends;
  logic        dc_above, dc_low_nearer;
  logic        trim_below_half, trim_high_end, trim_low_end;
  logic        sweep_upper, sweep_lower, sweep_top, sweep_bottom, sweep_empty;
  logic        h2_sparse, outer_above, middle_above, search_above;
  logic [4:0]  trim_middle, trim_level;
  logic signed [7:0] upper_centre, lower_centre;
  logic        plateaus_ok, levels_found, levels_ok;
  logic signed [8:0] thm_next;
  logic [7:0]  sweep_count;
  logic [10:0] outer_count, outer_reference;
  logic [6:0]  flip, crossing, outer_low, outer_high, search_middle;
  logic signed [8:0] crossing_gap;
  logic [8:0]  level_spacing;
  logic [6:0]  base_high, first_high;
  logic [7:0]  base_sum;
  logic        shift_end;
  logic [6:0]  swept, centre_code;

  // sign and magnitude of a trim held as trim + 15
  function automatic logic [4:0] trim_code(input logic [4:0] level);
    return (level >= 5'd15) ? {1'b0, 4'(level - 5'd15)} : {1'b1, 4'(5'd15 - level)};
  endfunction

  function automatic logic [7:0] distance_to(input logic [7:0] fraction, input logic [7:0] target);
    return (fraction > target) ? fraction - target : target - fraction;
  endfunction

  fraction_divider u_divider (
    .clk,
    .rst_n,
    .start       (divider_start),
    .numerator   (divider_numerator),
    .denominator (divider_denominator),
    .done        (divider_done),
    .quotient    (divider_quotient)
  );

  // count views, kept apart from the state logic so that Icarus wakes it only when
  // a decision changes and not on every count of a window
  always_comb begin
    // dc density from the monitor at thm 0, above when more than half of the samples
    // fall below zero. the high sampler with thl at full scale folds once an outer
    // level passes the low threshold (ss), the monitor never does
    dc_above      = ones_a < HalfDc;
    // the low end is nearer half when the ones at both ends add up to at least the
    // whole window (low end above) or to at most the whole window (low end below)
    dc_ends       = 12'(ones_a) + 12'((dc_above == side_q) ? reference_b_q : reference_a_q);
    dc_low_nearer = side_q ? (dc_ends >= 12'(DcSamples)) : (dc_ends <= 12'(DcSamples));

    // d is the inverse of the high decision while thl is at full scale
    if (sampler_q < 4'd4) begin
      trim_below_half = ones_a >= HalfOffset;
      trim_high_end   = ones_a < 11'd384;
      trim_low_end    = ones_a > 11'd640;
    end else begin
      trim_below_half = ones_a <= HalfOffset;
      trim_high_end   = ones_a > 11'd640;
      trim_low_end    = ones_a < 11'd384;
    end

    sweep_count  = ones_a[7:0];
    sweep_upper  = sweep_count >= 8'd24 && sweep_count <= 8'd40;
    sweep_lower  = sweep_count >= 8'd88 && sweep_count <= 8'd104;
    sweep_top    = sweep_count < 8'd16;
    sweep_bottom = sweep_count < 8'd112;
    sweep_empty  = sweep_count == '0;

    h2_sparse        = ones_a < MinH2Count || ones_b < MinH2Count;
    outer_count     = split_q ? ones_b : ones_a;
    outer_reference = split_q ? reference_b_q : reference_a_q;
    outer_above      = outer_count > outer_reference;
    middle_above     = ones_a > HalfH2;
  end

  // idac codes of the bandwidth step are taken mirrored where a lower idac raises the
  // levels, so that a lower code always lowers them. the outer search stays within
  // OuterReach of the dc code, where the decoded bits still hold
  always_comb begin
    flip         = side_q ? '0 : '1;
    crossing     = idac_q ^ flip;
    outer_low    = (dc_code_q >= OuterReach) ? dc_code_q - OuterReach : '0;
    outer_high   = (dc_code_q <= 7'd127 - OuterReach) ? dc_code_q + OuterReach - 7'd1 : 7'd127;
    search_above = (phase_q == PhH2Middle) ? middle_above : outer_above;
  end

  // level views
  always_comb begin
    upper_centre = 8'((9'(upper_first_q) + 9'(upper_last_q)) >>> 1);
    lower_centre = 8'((9'(lower_first_q) + 9'(lower_last_q)) >>> 1);
    plateaus_ok  = upper_found_q && lower_found_q
                && (9'(upper_last_q) - 9'(upper_first_q) >= 9'(MinPlateau))
                && (9'(lower_last_q) - 9'(lower_first_q) >= 9'(MinPlateau))
                && (lower_last_q < upper_first_q)
                && (upper_centre > 0) && (lower_centre < 0);
    levels_found = top_found_q && bottom_found_q && (top_q > bottom_q);
    // the swing, not each level, is held to the limit: at ss the front end's transfer lifts the
    // top level to about 116 codes at vga 1 while the bottom one sits at -81, and a limit on
    // each level gave up vga 1 there. both levels must still be found inside the monitor's range
    levels_ok    = levels_found
                && (9'(top_q) - 9'(bottom_q) <= SwingLimit);

    // common shift of thh and thl by at most 32 codes, inside both ranges
    base_high  = 7'(upper_centre);
    base_sum   = 8'(upper_centre) - 8'(lower_centre);
    first_high = (base_high >= 7'd32) ? base_high - 7'd32 : '0;
    if (base_sum > 8'd127 && 7'(base_sum - 8'd127) > first_high) first_high = 7'(base_sum - 8'd127);
    shift_end  = (thh_q == 7'd127) || (thl_q == '0) || (8'(thh_q) == 8'(base_high) + 8'd32);
  end

  always_comb begin
    phase_d         = phase_q;
    return_d        = return_q;
    step_d          = step_q;
    cause_d         = cause_q;
    meter_start_d   = 1'b0;
    idac_d          = idac_q;
    bw_d            = bw_q;
    vga_d           = vga_q;
    mute_d          = mute_q;
    thh_d           = thh_q;
    thl_d           = thl_q;
    thm_d           = thm_q;
    trim_d          = trim_q;
    sampler_d       = sampler_q;
    search_low_d    = search_low_q;
    search_high_d   = search_high_q;
    side_d          = side_q;
    coarse_d        = coarse_q;
    upper_found_d   = upper_found_q;
    lower_found_d   = lower_found_q;
    top_found_d     = top_found_q;
    bottom_found_d  = bottom_found_q;
    upper_first_d   = upper_first_q;
    upper_last_d    = upper_last_q;
    lower_first_d   = lower_first_q;
    lower_last_d    = lower_last_q;
    top_d           = top_q;
    bottom_d        = bottom_q;
    split_d         = split_q;
    dc_code_d        = dc_code_q;
    h2_d            = h2_q;
    h2_valid_d      = h2_valid_q;
    h2_full_d       = h2_full_q;
    best_code_d     = best_code_q;
    best_distance_d = best_distance_q;
    best_valid_d    = best_valid_q;
    faster_seen_d   = faster_seen_q;
    mode_d          = mode_q;
    run_length_d    = run_length_q;
    best_length_d   = best_length_q;
    best_end_d      = best_end_q;
    in_run_d        = in_run_q;
    run_found_d     = run_found_q;

    settle_load       = 1'b0;
    prbs_clear        = 1'b0;
    measure           = 1'b0;
    measure_return    = PhIdle;
    middle_start      = 1'b0;
    search_step       = 1'b0;
    outer_start       = 1'b0;
    search_return     = PhH2Eval;
    fail              = 1'b0;
    retry             = 1'b0;
    fail_reason       = '0;
    dc_finished       = 1'b0;
    dc_failed         = 1'b0;
    dc_reason         = '0;
    divider_start     = 1'b0;
    divider_numerator = '0;
    trim_middle       = '0;
    trim_level        = '0;
    thm_next          = '0;
    load_references   = 1'b0;
    load_end_low      = 1'b0;
    load_end_high     = 1'b0;
    load_counts       = 1'b0;
    keep_first        = 1'b0;
    keep_second       = 1'b0;
    crossing_gap = '0;
    swept             = '0;
    centre_code       = '0;
    quotient_distance = '0;

    unique case (phase_q)
      PhIdle: begin
        step_d    = StOffset;
        sampler_d = '0;
        phase_d   = PhOffsetStart;
      end

      PhSettle: begin
        if (settle_done) begin
          meter_start_d = 1'b1;
          phase_d       = PhMeasure;
        end
      end

      // a done in the cycle of the start belongs to an earlier window
      PhMeasure: begin
        if (meter_done && !meter_start) begin
          phase_d = return_q;
        end
      end

      // offset: binary search of each sampler in turn for the smallest trim at or
      // below half ones. the search registers hold the trim plus 15
      PhOffsetStart: begin
        mute_d = 1'b1;
        thm_d  = '0;
        unique case (sampler_q)
          4'd0, 4'd1, 4'd2, 4'd3: begin thh_d = 7'd0;   thl_d = 7'd127; end
          4'd4, 4'd5, 4'd6, 4'd7: begin thh_d = 7'd127; thl_d = 7'd0;   end
          default:                begin thh_d = 7'd0;   thl_d = 7'd0;   end
        endcase
        search_low_d      = '0;
        search_high_d     = 7'(TrimTop);
        trim_d[sampler_q] = '0;
        measure           = 1'b1;
        measure_return    = PhOffsetEval;
      end

      PhOffsetEval: begin
        trim_middle = 5'((search_low_q + search_high_q) >> 1);
        if (trim_below_half) begin
          search_high_d = 7'(trim_middle);
        end else begin
          search_low_d = 7'(trim_middle) + 7'd1;
        end
        trim_level        = 5'((search_low_d + search_high_d) >> 1);
        trim_d[sampler_q] = trim_code(trim_level);
        measure           = 1'b1;
        if (search_low_d == search_high_d) begin
          measure_return = PhOffsetCheck;
        end else begin
          measure_return = PhOffsetEval;
        end
      end

      PhOffsetCheck: begin
        if (search_low_q == TrimTop && trim_high_end) begin
          fail        = 1'b1;
          fail_reason = ReasonHighEnd;
        end
        if (search_low_q == '0 && trim_low_end) begin
          fail        = 1'b1;
          fail_reason = ReasonLowEnd;
        end
        if (sampler_q == LastSampler) begin
          step_d  = StDc;
          phase_d = PhDcStart;
        end else begin
          sampler_d = sampler_q + 4'd1;
          phase_d   = PhOffsetStart;
        end
      end

      // dc: densities at both ends of idac, then bisection of the crossing
      PhDcStart: begin
        mute_d         = 1'b0;
        thh_d          = 7'd0;
        thl_d          = 7'd127;
        thm_d          = '0;
        idac_d         = 7'd0;
        measure        = 1'b1;
        measure_return = PhDcLow;
      end

      PhDcLow: begin
        side_d            = dc_above;
        load_end_low = 1'b1;
        idac_d         = 7'd127;
        measure        = 1'b1;
        measure_return = PhDcHigh;
      end

      PhDcHigh: begin
        load_end_high = 1'b1;
        if (side_q == dc_above) begin
          // more than half ones at both ends means the middle level stays
          // below the high trip point over the whole idac range (low end)
          dc_failed = 1'b1;
          dc_reason = dc_above ? ReasonLowEnd : ReasonHighEnd;
        end else begin
          search_low_d   = 7'd0;
          search_high_d  = 7'd127;
          idac_d         = 7'd63;
          measure        = 1'b1;
          measure_return = PhDcEval;
        end
      end

      PhDcEval: begin
        if (dc_above == side_q) begin
          search_low_d      = idac_q;
          load_end_low = 1'b1;
        end else begin
          search_high_d      = idac_q;
          load_end_high = 1'b1;
        end
        if (search_high_d - search_low_d == 7'd1) begin
          idac_d      = dc_low_nearer ? search_low_d : search_high_d;
          dc_finished = 1'b1;
        end else begin
          idac_d         = 7'((8'(search_low_d) + 8'(search_high_d)) >> 1);
          measure        = 1'b1;
          measure_return = PhDcEval;
        end
      end

      // monitor sweep: plateaus at 1/4 and 3/4 ones, levels at 1/8 and 7/8
      PhSweepStart: begin
        upper_found_d  = 1'b0;
        lower_found_d  = 1'b0;
        top_found_d    = 1'b0;
        bottom_found_d = 1'b0;
        thm_d          = -8'sd127;
        measure        = 1'b1;
        measure_return = PhSweepEval;
      end

      PhSweepEval: begin
        if (sweep_upper) begin
          if (!upper_found_q) upper_first_d = thm_q;
          upper_found_d = 1'b1;
          upper_last_d  = thm_q;
        end
        if (sweep_lower) begin
          if (!lower_found_q) lower_first_d = thm_q;
          lower_found_d = 1'b1;
          lower_last_d  = thm_q;
        end
        if (!top_found_q && sweep_top) begin
          top_found_d = 1'b1;
          top_d       = thm_q;
        end
        if (!bottom_found_q && sweep_bottom) begin
          bottom_found_d = 1'b1;
          bottom_d       = thm_q;
        end
        // the sweep ends early once every level has been passed
        thm_next = 9'(thm_q) + (coarse_q ? 9'sd4 : 9'sd2);
        if (thm_next > 9'sd127 || (sweep_empty && top_found_d && upper_found_d && lower_found_d)) begin
          phase_d = PhSweepDone;
        end else begin
          thm_d          = 8'(thm_next);
          measure        = 1'b1;
          measure_return = PhSweepEval;
        end
      end

      PhSweepDone: begin
        // levels read at full scale where the sweep did not pass them
        if (!top_found_q) top_d = 8'sd127;
        if (!bottom_found_q) bottom_d = -8'sd128;
        unique case (step_q)
          StCentre: begin
            if (plateaus_ok) begin
              thh_d    = 7'(upper_centre);
              thl_d    = 7'(-lower_centre);
              step_d   = StGain;
              vga_d    = 2'd3;
              coarse_d = 1'b1;
              phase_d  = PhSweepStart;
            end else begin
              fail        = 1'b1;
              fail_reason = ReasonNoEye;
            end
          end
          StGain: begin
            if (levels_ok) begin
              step_d        = StBandwidth;
              bw_d          = 3'd0;
              best_valid_d  = 1'b0;
              faster_seen_d = 1'b0;
              phase_d       = PhDcStart;
            end else if (vga_q != 2'd0) begin
              vga_d   = vga_q - 2'd1;
              phase_d = PhSweepStart;
            end else begin
              fail        = 1'b1;
              fail_reason = ReasonLevel;
            end
          end
          StBandwidth: begin
            if (plateaus_ok && levels_found) begin
              thh_d          = 7'(upper_centre);
              thl_d          = 7'(-lower_centre);
              thm_d          = '0;
              measure        = 1'b1;
              measure_return = PhH2Start;
            end else begin
              phase_d = PhBwNext;
            end
          end
          default: begin
            if (!plateaus_ok) begin
              fail        = 1'b1;
              fail_reason = ReasonNoEye;
            end else if (!levels_ok && vga_q != 2'd0) begin
              // the kept bw code can raise the gain past what the gain step
              // allowed, so the check gives up one vga code and starts again
              vga_d   = vga_q - 2'd1;
              phase_d = PhDcStart;
              retry   = 1'b1;
            end else if (!levels_ok) begin
              fail        = 1'b1;
              fail_reason = ReasonLevel;
            end else begin
              // both thresholds move together first, so thh + thl stays constant
              step_d         = StThreshold;
              mode_d         = 2'd0;
              thh_d          = first_high;
              thl_d          = 7'(base_sum - 8'(first_high));
              in_run_d       = 1'b0;
              run_found_d    = 1'b0;
              measure        = 1'b1;
              measure_return = PhThrEval;
            end
          end
        endcase
      end

      // second post-cursor in idac codes: the bottom level after each previous
      // bit and then the middle level are moved onto the bottom's monitor code
      PhH2Start: begin
        load_references = 1'b1;
        if (h2_sparse) begin
          phase_d = PhBwNext;
        end else if (bottom_q <= -8'sd127) begin
          h2_full_d[bw_q] = 1'b1;
          phase_d         = PhBwNext;
        end else begin
          dc_code_d       = crossing;
          thm_d          = -8'sd127;
          measure        = 1'b1;
          measure_return = PhH2Count;
        end
      end

      PhH2Count: begin
        load_counts = 1'b1;
        thm_d       = bottom_q;
        split_d     = 1'b0;
        outer_start = 1'b1;
      end

      PhH2Eval, PhH2Middle: begin
        if (search_above) begin
          search_high_d = crossing;
        end else begin
          search_low_d = crossing + 7'd1;
        end
        if (phase_q == PhH2Middle) begin
          phase_d = PhH2MiddleDecide;
        end else begin
          phase_d = PhH2Decide;
        end
      end

      // a crossing at either end of the reach was not bracketed, so the code is flagged
      PhH2Decide: begin
        if (search_low_q != search_high_q) begin
          search_step   = 1'b1;
          search_return = PhH2Eval;
        end else if (search_low_q == outer_low || search_low_q == outer_high) begin
          h2_full_d[bw_q] = 1'b1;
          phase_d         = PhBwNext;
        end else if (!split_q) begin
          keep_first  = 1'b1;
          split_d     = 1'b1;
          outer_start = 1'b1;
        end else begin
          keep_second   = 1'b1;
          middle_start  = 1'b1;
          search_return = PhH2Middle;
        end
      end

      PhH2MiddleDecide: begin
        if (search_low_q != search_high_q) begin
          search_step   = 1'b1;
          search_return = PhH2Middle;
        end else if (search_low_q == '0) begin
          h2_full_d[bw_q] = 1'b1;
          phase_d         = PhBwNext;
        end else begin
          crossing_gap = 9'(reference_a_q[6:0]) - 9'(reference_b_q[6:0]);
          if (crossing_gap < 0) crossing_gap = '0;
          divider_start     = 1'b1;
          divider_numerator = crossing_gap[6:0];
          phase_d           = PhH2Wait;
        end
      end

      // nearest fraction to the target, lower code on a tie. codes above the first
      // one faster than the target are passed over, because a peaking front end
      // rings back into the second post-cursor at its top codes
      PhH2Wait: begin
        if (divider_done) begin
          h2_d[bw_q]        = divider_quotient;
          h2_valid_d[bw_q]  = 1'b1;
          quotient_distance = distance_to(divider_quotient, bw_target);
          if (!faster_seen_q && (!best_valid_q || quotient_distance < best_distance_q)) begin
            best_valid_d    = 1'b1;
            best_code_d     = bw_q;
            best_distance_d = quotient_distance;
          end
          if (divider_quotient < bw_target) faster_seen_d = 1'b1;
          phase_d = PhBwNext;
        end
      end

      PhBwNext: begin
        if (bw_q != 3'd7) begin
          bw_d    = bw_q + 3'd1;
          phase_d = PhDcStart;
        end else if (best_valid_q) begin
          bw_d    = best_code_q;
          step_d  = StOuter;
          phase_d = PhDcStart;
        end else begin
          fail        = 1'b1;
          fail_reason = ReasonNoEye;
        end
      end

      // threshold: common shift of both, then thh alone, then thl alone, each
      // for the longest error-free run of the swept code
      PhThrEval: begin
        swept     = (mode_q == 2'd2) ? thl_q : thh_q;
        if (!error_seen) begin
          run_length_d = in_run_q ? run_length_q + 7'd1 : '0;
          in_run_d     = 1'b1;
          if (!run_found_q || run_length_d > best_length_q) begin
            run_found_d   = 1'b1;
            best_length_d = run_length_d;
            best_end_d    = swept;
          end
        end else begin
          in_run_d = 1'b0;
        end
        if ((mode_q == 2'd0) ? shift_end : (swept == 7'd127)) begin
          phase_d = PhThrApply;
        end else begin
          unique case (mode_q)
            2'd0: begin
              thh_d = thh_q + 7'd1;
              thl_d = thl_q - 7'd1;
            end
            2'd1:    thh_d = thh_q + 7'd1;
            default: thl_d = thl_q + 7'd1;
          endcase
          measure        = 1'b1;
          measure_return = PhThrEval;
        end
      end

      PhThrApply: begin
        // middle of the run, rounded down
        centre_code = best_end_q - (best_length_q >> 1) - 7'(best_length_q[0]);
        in_run_d    = 1'b0;
        run_found_d = 1'b0;
        if (!run_found_q) begin
          fail        = 1'b1;
          fail_reason = ReasonNoEye;
        end else begin
          unique case (mode_q)
            2'd0: begin
              thh_d          = '0;
              thl_d          = 7'(base_sum - 8'(centre_code));
              mode_d         = 2'd1;
              measure        = 1'b1;
              measure_return = PhThrEval;
            end
            2'd1: begin
              thh_d          = centre_code;
              thl_d          = '0;
              mode_d         = 2'd2;
              measure        = 1'b1;
              measure_return = PhThrEval;
            end
            default: begin
              thl_d       = centre_code;
              step_d      = StPrbs;
              settle_load = 1'b1;
              prbs_clear  = 1'b1;
              phase_d     = PhPrbs;
            end
          endcase
        end
      end

      // prbs: 2^16 consecutive clean words
      PhPrbs: begin
        if (prbs_pass) begin
          step_d  = StLocked;
          phase_d = PhHold;
        end
      end

      default: ;
    endcase

    // bisection for the lowest idac code that puts the level above the monitor, the
    // outer level near the dc code and the middle level anywhere below it
    if (outer_start) begin
      search_low_d  = outer_low;
      search_high_d = outer_high;
    end
    if (middle_start) begin
      search_low_d  = '0;
      search_high_d = dc_code_q;
    end
    if (outer_start || middle_start || search_step) begin
      search_middle  = 7'((8'(search_low_d) + 8'(search_high_d)) >> 1);
      idac_d         = search_middle ^ flip;
      measure        = 1'b1;
      measure_return = search_return;
    end else begin
      search_middle  = '0;
    end

    // outcome of an idac search, depending on the calling step
    if (dc_finished) begin
      coarse_d = 1'b0;
      phase_d  = PhSweepStart;
      if (step_q == StDc) step_d = StCentre;
    end
    if (dc_failed) begin
      if (step_q == StBandwidth) begin
        phase_d = PhBwNext;
      end else begin
        fail        = 1'b1;
        fail_reason = dc_reason;
      end
    end

    if (measure) begin
      phase_d     = PhSettle;
      return_d    = measure_return;
      settle_load = 1'b1;
    end

    if (timeout) begin
      fail        = 1'b1;
      fail_reason = (step_q == StPrbs && errors_seen_q) ? ReasonErrors : ReasonTimeout;
    end

    // the training clock stops after a failure, and a start left high would hold the
    // meter reloading and its count clock running, so the start is dropped here
    if (fail) begin
      step_d        = StFailed;
      cause_d       = {step_q, fail_reason};
      phase_d       = PhHold;
      meter_start_d = 1'b0;
    end

    // restart
    if (train) begin
      step_d        = StOffset;
      cause_d       = '0;
      sampler_d     = '0;
      idac_d        = '0;
      bw_d          = 3'd3;
      vga_d         = 2'd1;
      h2_valid_d    = '0;
      h2_full_d     = '0;
      phase_d       = PhOffsetStart;
      meter_start_d = 1'b0;
    end

    timer_restart = (step_d != step_q) || retry || train;
  end

  // the window and its classes follow the step that waits for it
  always_comb begin
    meter_data    = 1'b0;
    meter_class_a = ClassAll;
    meter_class_b = ClassAll;
    unique case (return_q)
      PhOffsetEval, PhOffsetCheck: begin
        meter_window = 8'(WindowOffset);
        meter_data   = (sampler_q != LastSampler);
      end
      PhSweepEval: meter_window = 8'(WindowSweep);
      PhH2Start, PhH2Count, PhH2Eval: begin
        meter_window  = 8'(WindowH2);
        meter_class_a = ClassOuterP0;
        meter_class_b = ClassOuterP1;
      end
      PhH2Middle: meter_window = 8'(WindowH2);
      PhThrEval: meter_window = 8'(WindowThreshold);
      default:   meter_window = 8'(WindowDc);
    endcase
  end

  assign meter_channel = sampler_q[1:0];

  // counters are kept out of the state logic, so that it is evaluated only on events
  assign training    = (step_q != StIdle) && (step_q != StLocked) && (step_q != StFailed);
  // the timer reloads a cycle after its step changes, and cannot time out meanwhile
  assign timeout     = training && !restart_q && (timer_q == '0);
  assign settle_done = (settle_q == '0);
  assign prbs_active = (phase_q == PhPrbs) && settle_done;
  assign prbs_pass   = prbs_active && !error_any && (good_q == '1);

  // the step timer ticks on the low byte of cycles_q, which never saturates within
  // one training because the time-outs add up to far less than 2^24 cycles
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      timer_q       <= '0;
      restart_q     <= 1'b0;
      cycles_q      <= '0;
      settle_q      <= '0;
      good_q        <= '0;
      errors_seen_q <= 1'b0;
    end else begin
      restart_q <= timer_restart;
      if (restart_q) begin
        timer_q <= timer_limit;
      end else if (training && cycles_q[7:0] == 8'hff) begin
        timer_q <= timer_q - 1'b1;
      end

      if (train) begin
        cycles_q <= '0;
      end else if (training && cycles_q != '1) begin
        cycles_q <= cycles_q + 24'd1;
      end

      if (settle_load) begin
        settle_q <= 5'(SETTLE);
      end else if (!settle_done) begin
        settle_q <= settle_q - 5'd1;
      end

      if (prbs_clear) begin
        good_q        <= '0;
        errors_seen_q <= 1'b0;
      end else if (prbs_active) begin
        if (error_any) begin
          good_q        <= '0;
          errors_seen_q <= 1'b1;
        end else begin
          good_q <= good_q + 16'd1;
        end
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase_q         <= PhIdle;
      return_q        <= PhIdle;
      step_q          <= StIdle;
      cause_q         <= '0;
      meter_start     <= 1'b0;
      idac_q          <= '0;
      bw_q            <= 3'd3;
      vga_q           <= 2'd1;
      mute_q          <= 1'b1;
      thh_q           <= '0;
      thl_q           <= '0;
      thm_q           <= '0;
      trim_q          <= '0;
      sampler_q       <= '0;
      search_low_q    <= '0;
      search_high_q   <= '0;
      side_q          <= 1'b0;
      coarse_q        <= 1'b0;
      upper_found_q   <= 1'b0;
      lower_found_q   <= 1'b0;
      top_found_q     <= 1'b0;
      bottom_found_q  <= 1'b0;
      upper_first_q   <= '0;
      upper_last_q    <= '0;
      lower_first_q   <= '0;
      lower_last_q    <= '0;
      top_q           <= '0;
      bottom_q        <= '0;
      split_q         <= 1'b0;
      dc_code_q        <= '0;
      h2_q            <= '0;
      h2_valid_q      <= '0;
      h2_full_q       <= '0;
      best_code_q     <= '0;
      best_distance_q <= '0;
      best_valid_q    <= 1'b0;
      faster_seen_q   <= 1'b0;
      mode_q          <= '0;
      run_length_q    <= '0;
      best_length_q   <= '0;
      best_end_q      <= '0;
      in_run_q        <= 1'b0;
      run_found_q     <= 1'b0;
    end else begin
      phase_q         <= phase_d;
      return_q        <= return_d;
      step_q          <= step_d;
      cause_q         <= cause_d;
      meter_start     <= meter_start_d;
      idac_q          <= idac_d;
      bw_q            <= bw_d;
      vga_q           <= vga_d;
      mute_q          <= mute_d;
      thh_q           <= thh_d;
      thl_q           <= thl_d;
      thm_q           <= thm_d;
      trim_q          <= trim_d;
      sampler_q       <= sampler_d;
      search_low_q    <= search_low_d;
      search_high_q   <= search_high_d;
      side_q          <= side_d;
      coarse_q        <= coarse_d;
      upper_found_q   <= upper_found_d;
      lower_found_q   <= lower_found_d;
      top_found_q     <= top_found_d;
      bottom_found_q  <= bottom_found_d;
      upper_first_q   <= upper_first_d;
      upper_last_q    <= upper_last_d;
      lower_first_q   <= lower_first_d;
      lower_last_q    <= lower_last_d;
      top_q           <= top_d;
      bottom_q        <= bottom_d;
      split_q         <= split_d;
      dc_code_q        <= dc_code_d;
      h2_q            <= h2_d;
      h2_valid_q      <= h2_valid_d;
      h2_full_q       <= h2_full_d;
      best_code_q     <= best_code_d;
      best_distance_q <= best_distance_d;
      best_valid_q    <= best_valid_d;
      faster_seen_q   <= faster_seen_d;
      mode_q          <= mode_d;
      run_length_q    <= run_length_d;
      best_length_q   <= best_length_d;
      best_end_q      <= best_end_d;
      in_run_q        <= in_run_d;
      run_found_q     <= run_found_d;
    end
  end

  // time-out of the step just entered
  always_comb begin
    unique case (step_q)
      StOffset:    timer_limit = LimitOffset;
      StDc:        timer_limit = LimitDc;
      StCentre:    timer_limit = LimitCentre;
      StGain:      timer_limit = LimitGain;
      StBandwidth: timer_limit = LimitBandwidth;
      StOuter:     timer_limit = LimitOuter;
      StThreshold: timer_limit = LimitThreshold;
      StPrbs:      timer_limit = LimitPrbs;
      default:     timer_limit = '1;
    endcase
  end

  // references and dc end counts
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reference_a_q <= '0;
      reference_b_q <= '0;
    end else if (load_references) begin
      reference_a_q <= ones_a;
      reference_b_q <= ones_b;
    end else if (load_counts) begin
      // half of the top count and the whole class, the count at which half of the
      // bottom level lies above the monitor
      reference_a_q <= 11'((12'(reference_a_q) + 12'(ones_a)) >> 1);
      reference_b_q <= 11'((12'(reference_b_q) + 12'(ones_b)) >> 1);
    end else if (keep_first) begin
      reference_a_q <= 11'(search_low_q);
    end else if (keep_second) begin
      reference_b_q <= 11'(search_low_q);
    end else begin
      if (load_end_low) reference_a_q <= ones_a;
      if (load_end_high) reference_b_q <= ones_a;
    end
  end

  // level spacing, from the middle crossing to the mean of the two bottom crossings,
  // rounded and steady through the division
  assign level_spacing       = 9'(reference_a_q[6:0]) + 9'(reference_b_q[6:0]) - {1'b0, search_low_q, 1'b0} + 9'd1;
  assign divider_denominator = level_spacing[8] ? '0 : 7'(level_spacing >> 1);

  // outputs
  assign busy          = (step_q != StLocked) && (step_q != StFailed);
  assign state         = step_q;
  assign cause         = cause_q;
  assign steps         = cycles_q[23:8];
  assign idac          = idac_q;
  assign bw            = bw_q;
  assign vga           = vga_q;
  assign mute          = mute_q;
  assign thh           = thh_q;
  assign thl           = thl_q;
  assign thm           = thm_q[7] ? {1'b1, 7'(-thm_q)} : {1'b0, thm_q[6:0]};
  assign trim_m        = trim_q[8];
  assign level_top     = top_q;
  assign level_bottom  = bottom_q;
  assign h2_fraction   = h2_q;
  assign h2_valid      = h2_valid_q;
  assign h2_full       = h2_full_q;
  assign upper_first   = upper_first_q;
  assign upper_last    = upper_last_q;
  assign lower_first   = lower_first_q;
  assign lower_last    = lower_last_q;
  // the dc step saw more samples below zero at idac 0 than at 127
  assign idac_raises   = side_q;

  always_comb begin
    for (int k = 0; k < 4; k++) begin
      trim_h[k] = trim_q[k];
      trim_l[k] = trim_q[k + 4];
    end
  end

`ifndef SYNTHESIS
  // handshake check
  // a measurement may end only on the done of the window that its own start began, which
  // the meter gives the window's length after it takes the start. a done from a window
  // that the tracker started, or from one cut short, stops the simulation. $finish is used
  // rather than $fatal, whose exit status cocotb's runner reports as a run that never started
  bit          window_started_q;
  int unsigned window_age_q, window_length_q;

  always @(posedge clk) begin
    if (meter_start) begin
      window_started_q <= 1'b1;
      window_age_q     <= 0;
      window_length_q  <= int'(meter_window);
    end else begin
      window_age_q <= window_age_q + 1;
    end

    if (phase_q == PhMeasure && phase_d != PhMeasure && !train && !fail
        && !(meter_done && window_started_q && window_age_q == window_length_q)) begin
      $error("%m: a measurement ended %0d cycles into the %0d-cycle window that it started",
             window_age_q, window_length_q);
      $finish;
    end
  end
`endif

endmodule
