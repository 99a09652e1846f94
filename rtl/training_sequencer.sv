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
  output logic [8:0]  meter_window,
  output logic [2:0]  meter_class_a,
  output logic [2:0]  meter_class_b,
  input  logic        meter_done,
  input  logic [3:0][11:0] channel_ones,
  input  logic [12:0] monitor_ones_a,
  input  logic [12:0] monitor_ones_b,
  input  logic [8:0]  error_words,
  input  logic        error_any,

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
  output logic [7:0]  upper_first,
  output logic [7:0]  upper_last,
  output logic [7:0]  lower_first,
  output logic [7:0]  lower_last,
  output logic        idac_raises
);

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
  localparam logic [8:0] WindowOffset    = 9'd128;
  localparam logic [8:0] WindowDc        = 9'd127;
  localparam logic [8:0] WindowSweep     = 9'd16;
  localparam logic [8:0] WindowH2        = 9'd254;
  localparam logic [8:0] WindowThreshold = 9'd64;

  localparam int          WordBits   = 32;
  localparam logic [13:0] DcBits     = 14'(WordBits * WindowDc);
  localparam logic [12:0] HalfOffset = 13'd512;
  localparam logic [13:0] HalfDc     = DcBits >> 1;
  localparam int          MinPlateau = 4;
  localparam logic signed [8:0] LevelLimit = 9'(LEVEL_LIMIT);
  localparam logic [12:0] MinH2Count = 13'd16;

  typedef enum logic [4:0] {
    PhIdle,
    PhSettle,
    PhMeasure,
    PhOffsetSetup,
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
    PhH2Eval,
    PhH2Wait,
    PhH2Skip,
    PhBwNext,
    PhBwSelect,
    PhThrPoint,
    PhThrEval,
    PhThrApply,
    PhPrbs,
    PhHold
  } phase_e;

  phase_e      phase_d, phase_q, return_d, return_q;
  logic [3:0]  step_d, step_q;
  logic [7:0]  cause_d, cause_q;
  logic [18:0] timer_q;
  logic [23:0] cycles_q;
  logic [4:0]  settle_q;
  logic        timer_clear, settle_load, settle_done, timeout, training, retry;
  logic [3:0]  step_last_q;
  logic        retry_q;

  logic        meter_start_d, meter_start_q;
  logic [8:0]  window_d, window_q;
  logic [2:0]  class_a_d, class_a_q, class_b_d, class_b_q;

  logic [6:0]  idac_d, idac_q;
  logic [2:0]  bw_d, bw_q;
  logic [1:0]  vga_d, vga_q;
  logic        mute_d, mute_q;
  logic [6:0]  thh_d, thh_q, thl_d, thl_q;
  logic signed [7:0] thm_d, thm_q;
  logic [3:0][4:0] trim_h_d, trim_h_q, trim_l_d, trim_l_q;
  logic [4:0]  trim_m_d, trim_m_q;

  // offset search, one lane per channel
  logic [1:0]  kind_d, kind_q;
  logic [3:0][4:0] low_d, low_q, high_d, high_q;

  // idac and median searches
  logic [6:0]  search_low_d, search_low_q, search_high_d, search_high_q;
  logic [13:0] density_low_d, density_low_q, density_high_d, density_high_q;
  logic        side_d, side_q;

  // level sweep
  logic [2:0]  sweep_step_d, sweep_step_q;
  logic        upper_found_d, upper_found_q, lower_found_d, lower_found_q;
  logic        top_found_d, top_found_q, bottom_found_d, bottom_found_q;
  logic signed [7:0] upper_first_d, upper_first_q, upper_last_d, upper_last_q;
  logic signed [7:0] lower_first_d, lower_first_q, lower_last_d, lower_last_q;
  logic signed [7:0] top_d, top_q, bottom_d, bottom_q;
  logic [7:0]  level_top_d, level_top_q, level_bottom_d, level_bottom_q;

  // second post-cursor
  logic [12:0] reference_a_d, reference_a_q, reference_b_d, reference_b_q;
  logic        split_d, split_q;
  logic [6:0]  median_d, median_q;
  logic [7:0][7:0] h2_d, h2_q;
  logic [7:0]  h2_valid_d, h2_valid_q;
  logic [2:0]  select_d, select_q, best_code_d, best_code_q;
  logic [7:0]  best_distance_d, best_distance_q;
  logic        best_valid_d, best_valid_q;
  logic        faster_seen_d, faster_seen_q;
  logic        divider_start;
  logic [15:0] divider_numerator, divider_denominator;
  logic        divider_done;
  logic [7:0]  divider_quotient;

  // threshold sweeps
  logic [1:0]  mode_d, mode_q;
  logic signed [8:0] position_d, position_q, position_end_d, position_end_q;
  logic signed [8:0] run_start_d, run_start_q, best_start_d, best_start_q, best_end_d, best_end_q;
  logic        in_run_d, in_run_q, run_found_d, run_found_q;
  logic [6:0]  thh_base_d, thh_base_q, thl_base_d, thl_base_q;

  // prbs check
  logic [15:0] good_q;
  logic        errors_seen_q, prbs_clear, prbs_pass, prbs_active;

  // comb helpers
  logic        measure;
  phase_e      measure_return;
  logic [8:0]  measure_window;
  logic [2:0]  measure_class_a, measure_class_b;
  logic        median_start, median_step;
  logic        fail;
  logic [3:0]  fail_reason;
  logic        dc_finished, dc_failed;
  logic [3:0]  dc_reason;
  logic [18:0] timer_limit;
  logic [13:0] data_ones;
  logic [13:0] dc_ones;
  logic [13:0] dc_distance_q, distance_low, distance_high;
  logic        dc_above_q;
  logic [3:0][12:0] sampler_ones;
  logic        all_converged;
  logic signed [5:0] lane_mid;
  logic signed [4:0] lane_value;
  logic signed [7:0] upper_centre, lower_centre;
  logic        plateaus_ok, levels_found, levels_ok;
  logic signed [8:0] thm_next;
  logic [7:0]  sweep_count;
  logic [12:0] median_count, median_reference;
  logic signed [8:0] code_high, code_low;
  logic signed [8:0] run_length, best_length, run_begin, centre_position;
  logic signed [8:0] start_together, end_together;
  logic signed [8:0] median_difference;
  logic [7:0]  code_distance;
  logic signed [8:0] level_spacing;
  logic        unused_codes;
  logic        point_clean;

  function automatic logic [4:0] trim_code(input logic signed [4:0] value);
    logic [3:0] magnitude;
    magnitude = value[4] ? 4'(-value) : 4'(value);
    return {value[4], magnitude};
  endfunction

  function automatic logic [13:0] distance_dc(input logic [13:0] density);
    return (density > HalfDc) ? density - HalfDc : HalfDc - density;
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

  // measurement views
  always_comb begin
    data_ones = '0;
    for (int k = 0; k < 4; k++) begin
      data_ones = data_ones + 14'(channel_ones[k]);
    end

    // dc density from the monitor at thm 0, scaled to the data count and taken as
    // samples below zero. the high sampler with thl at full scale folds once an
    // outer level passes the low threshold (ss), the monitor never does
    dc_ones = DcBits - {monitor_ones_a[11:0], 2'b00};

    // sampler ones: d is the inverse of the high decision while thl is at full scale
    for (int k = 0; k < 4; k++) begin
      unique case (kind_q)
        2'd0:    sampler_ones[k] = 13'd1024 - 13'(channel_ones[k]);
        2'd1:    sampler_ones[k] = 13'(channel_ones[k]);
        default: sampler_ones[k] = 13'(monitor_ones_a);
      endcase
    end

    upper_centre = 8'((9'(upper_first_q) + 9'(upper_last_q)) >>> 1);
    lower_centre = 8'((9'(lower_first_q) + 9'(lower_last_q)) >>> 1);
    plateaus_ok  = upper_found_q && lower_found_q
                && (9'(upper_last_q) - 9'(upper_first_q) >= 9'(MinPlateau))
                && (9'(lower_last_q) - 9'(lower_first_q) >= 9'(MinPlateau))
                && (lower_last_q < upper_first_q)
                && (upper_centre > 0) && (lower_centre < 0);
    levels_found = top_found_q && bottom_found_q && (top_q > bottom_q);
    levels_ok    = levels_found
                && (9'(top_q) <= LevelLimit)
                && (9'(bottom_q) >= -LevelLimit);

    unique case (step_q)
      StOffset:    timer_limit = 19'd1 << 15;
      StDc:        timer_limit = 19'd1 << 13;
      StCentre:    timer_limit = 19'd1 << 12;
      StGain:      timer_limit = 19'd1 << 13;
      StBandwidth: timer_limit = 19'd1 << 18;
      StOuter:     timer_limit = 19'd1 << 13;
      StThreshold: timer_limit = 19'd1 << 16;
      StPrbs:      timer_limit = 19'd1 << 17;
      default:     timer_limit = '1;
    endcase
  end

  always_comb begin
    phase_d         = phase_q;
    return_d        = return_q;
    step_d          = step_q;
    cause_d         = cause_q;
    meter_start_d   = 1'b0;
    window_d        = window_q;
    class_a_d       = class_a_q;
    class_b_d       = class_b_q;
    idac_d          = idac_q;
    bw_d            = bw_q;
    vga_d           = vga_q;
    mute_d          = mute_q;
    thh_d           = thh_q;
    thl_d           = thl_q;
    thm_d           = thm_q;
    trim_h_d        = trim_h_q;
    trim_l_d        = trim_l_q;
    trim_m_d        = trim_m_q;
    kind_d          = kind_q;
    low_d           = low_q;
    high_d          = high_q;
    search_low_d    = search_low_q;
    search_high_d   = search_high_q;
    density_low_d   = density_low_q;
    density_high_d  = density_high_q;
    side_d          = side_q;
    sweep_step_d    = sweep_step_q;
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
    level_top_d     = level_top_q;
    level_bottom_d  = level_bottom_q;
    reference_a_d   = reference_a_q;
    reference_b_d   = reference_b_q;
    split_d         = split_q;
    median_d        = median_q;
    h2_d            = h2_q;
    h2_valid_d      = h2_valid_q;
    select_d        = select_q;
    best_code_d     = best_code_q;
    best_distance_d = best_distance_q;
    best_valid_d    = best_valid_q;
    faster_seen_d   = faster_seen_q;
    mode_d          = mode_q;
    position_d      = position_q;
    position_end_d  = position_end_q;
    run_start_d     = run_start_q;
    best_start_d    = best_start_q;
    best_end_d      = best_end_q;
    in_run_d        = in_run_q;
    run_found_d     = run_found_q;
    thh_base_d      = thh_base_q;
    thl_base_d      = thl_base_q;

    settle_load     = 1'b0;
    prbs_clear      = 1'b0;
    measure         = 1'b0;
    measure_return  = PhIdle;
    measure_window  = WindowDc;
    measure_class_a = ClassAll;
    measure_class_b = ClassAll;
    median_start    = 1'b0;
    median_step     = 1'b0;
    fail            = 1'b0;
    retry           = 1'b0;
    fail_reason     = '0;
    dc_finished     = 1'b0;
    distance_low    = '0;
    distance_high   = '0;
    dc_failed       = 1'b0;
    dc_reason       = '0;
    divider_start   = 1'b0;
    divider_numerator   = '0;
    divider_denominator = '0;
    all_converged   = 1'b1;
    lane_mid        = '0;
    lane_value      = '0;
    thm_next        = '0;
    sweep_count     = '0;
    median_count    = '0;
    median_reference = '0;
    code_high       = '0;
    code_low        = '0;
    run_length      = '0;
    best_length     = '0;
    run_begin       = '0;
    centre_position = '0;
    start_together  = '0;
    end_together    = '0;
    median_difference = '0;
    code_distance   = '0;
    level_spacing   = '0;
    point_clean     = 1'b0;

    unique case (phase_q)
      PhIdle: begin
        step_d  = StOffset;
        kind_d  = 2'd0;
        phase_d = PhOffsetSetup;
      end

      PhSettle: begin
        if (settle_done) begin
          meter_start_d = 1'b1;
          phase_d       = PhMeasure;
        end
      end

      PhMeasure: begin
        if (meter_done) begin
          phase_d = return_q;
        end
      end

      // offset: parallel binary search for the smallest trim at or below half ones
      PhOffsetSetup: begin
        mute_d = 1'b1;
        thm_d  = '0;
        unique case (kind_q)
          2'd0:    begin thh_d = 7'd0;   thl_d = 7'd127; end
          2'd1:    begin thh_d = 7'd127; thl_d = 7'd0;   end
          default: begin thh_d = 7'd0;   thl_d = 7'd0;   end
        endcase
        for (int k = 0; k < 4; k++) begin
          low_d[k]  = -5'sd15;
          high_d[k] = 5'sd15;
        end
        if (kind_q == 2'd0) trim_h_d = '0;
        if (kind_q == 2'd1) trim_l_d = '0;
        if (kind_q == 2'd2) trim_m_d = '0;
        measure        = 1'b1;
        measure_return = PhOffsetEval;
        measure_window = WindowOffset;
      end

      PhOffsetEval: begin
        for (int k = 0; k < 4; k++) begin
          if ((kind_q != 2'd2 || k == 0) && low_q[k] != high_q[k]) begin
            lane_mid = (6'(signed'(low_q[k])) + 6'(signed'(high_q[k]))) >>> 1;
            if (sampler_ones[k] <= 13'(HalfOffset)) begin
              high_d[k] = 5'(lane_mid);
            end else begin
              low_d[k] = 5'(lane_mid + 6'sd1);
            end
          end
          if ((kind_q != 2'd2 || k == 0) && low_d[k] != high_d[k]) begin
            all_converged = 1'b0;
          end
        end
        for (int k = 0; k < 4; k++) begin
          lane_value = 5'((6'(signed'(low_d[k])) + 6'(signed'(high_d[k]))) >>> 1);
          if (kind_q == 2'd0) trim_h_d[k] = lane_value;
          if (kind_q == 2'd1) trim_l_d[k] = lane_value;
          if (kind_q == 2'd2 && k == 0) trim_m_d = lane_value;
        end
        measure        = 1'b1;
        if (all_converged) begin
          measure_return = PhOffsetCheck;
        end else begin
          measure_return = PhOffsetEval;
        end
        measure_window = WindowOffset;
      end

      PhOffsetCheck: begin
        for (int k = 0; k < 4; k++) begin
          if (kind_q != 2'd2 || k == 0) begin
            unique case (kind_q)
              2'd0:    lane_value = trim_h_q[k];
              2'd1:    lane_value = trim_l_q[k];
              default: lane_value = trim_m_q;
            endcase
            if (lane_value == 5'sd15 && sampler_ones[k] > 13'd640) begin
              fail        = 1'b1;
              fail_reason = ReasonHighEnd;
            end
            if (lane_value == -5'sd15 && sampler_ones[k] < 13'd384) begin
              fail        = 1'b1;
              fail_reason = ReasonLowEnd;
            end
          end
        end
        if (kind_q == 2'd2) begin
          step_d  = StDc;
          phase_d = PhDcStart;
        end else begin
          kind_d  = kind_q + 2'd1;
          phase_d = PhOffsetSetup;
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
        density_low_d  = dc_ones;
        idac_d         = 7'd127;
        measure        = 1'b1;
        measure_return = PhDcHigh;
      end

      PhDcHigh: begin
        density_high_d = dc_ones;
        if ((density_low_q > HalfDc) == (dc_ones > HalfDc)) begin
          // more than half ones at both ends means the middle level stays
          // below the high trip point over the whole idac range (low end)
          dc_failed = 1'b1;
          dc_reason = (dc_ones > HalfDc) ? ReasonLowEnd : ReasonHighEnd;
        end else begin
          side_d         = density_low_q > HalfDc;
          search_low_d   = 7'd0;
          search_high_d  = 7'd127;
          idac_d         = 7'd63;
          measure        = 1'b1;
          measure_return = PhDcEval;
        end
      end

      PhDcEval: begin
        if (dc_above_q == side_q) begin
          search_low_d  = idac_q;
          density_low_d = dc_ones;
          distance_low  = dc_distance_q;
          distance_high = distance_dc(density_high_q);
        end else begin
          search_high_d  = idac_q;
          density_high_d = dc_ones;
          distance_low   = distance_dc(density_low_q);
          distance_high  = dc_distance_q;
        end
        if (search_high_d - search_low_d == 7'd1) begin
          idac_d = (distance_low <= distance_high) ? search_low_d : search_high_d;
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
        measure_window = WindowSweep;
      end

      PhSweepEval: begin
        sweep_count = monitor_ones_a[7:0];
        if (sweep_count >= 8'd24 && sweep_count <= 8'd40) begin
          if (!upper_found_q) upper_first_d = thm_q;
          upper_found_d = 1'b1;
          upper_last_d  = thm_q;
        end
        if (sweep_count >= 8'd88 && sweep_count <= 8'd104) begin
          if (!lower_found_q) lower_first_d = thm_q;
          lower_found_d = 1'b1;
          lower_last_d  = thm_q;
        end
        if (!top_found_q && sweep_count < 8'd16) begin
          top_found_d = 1'b1;
          top_d       = thm_q;
        end
        if (!bottom_found_q && sweep_count < 8'd112) begin
          bottom_found_d = 1'b1;
          bottom_d       = thm_q;
        end
        // the sweep ends early once every level has been passed
        thm_next = 9'(thm_q) + 9'(sweep_step_q);
        if (thm_next > 9'sd127 || (sweep_count == '0 && top_found_d && upper_found_d && lower_found_d)) begin
          phase_d = PhSweepDone;
        end else begin
          thm_d          = 8'(thm_next);
          measure        = 1'b1;
          measure_return = PhSweepEval;
          measure_window = WindowSweep;
        end
      end

      PhSweepDone: begin
        level_top_d    = top_found_q ? top_q : 8'sd127;
        level_bottom_d = bottom_found_q ? bottom_q : -8'sd128;
        unique case (step_q)
          StCentre: begin
            if (plateaus_ok) begin
              thh_d        = 7'(upper_centre);
              thl_d        = 7'(-lower_centre);
              step_d       = StGain;
              vga_d        = 2'd3;
              sweep_step_d = 3'd4;
              phase_d      = PhSweepStart;
            end else begin
              fail        = 1'b1;
              fail_reason = ReasonNoEye;
            end
          end
          StGain: begin
            if (levels_ok) begin
              step_d     = StBandwidth;
              bw_d       = 3'd0;
              h2_valid_d = '0;
              phase_d    = PhDcStart;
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
              thh_d           = 7'(upper_centre);
              thl_d           = 7'(-lower_centre);
              thm_d           = '0;
              measure         = 1'b1;
              measure_return  = PhH2Start;
              measure_window  = WindowH2;
              measure_class_a = ClassOuterP0;
              measure_class_b = ClassOuterP1;
            end else begin
              h2_d[bw_q] = 8'hff;
              phase_d    = PhBwNext;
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
              thh_d        = 7'(upper_centre);
              thl_d        = 7'(-lower_centre);
              thh_base_d   = 7'(upper_centre);
              thl_base_d   = 7'(-lower_centre);
              step_d       = StThreshold;
              mode_d       = 2'd0;
              start_together = -9'sd32;
              if (-9'(upper_centre) > start_together) start_together = -9'(upper_centre);
              if (-9'(lower_centre) - 9'sd127 > start_together) start_together = -9'(lower_centre) - 9'sd127;
              position_d   = start_together;
              end_together = 9'sd32;
              if (9'sd127 - 9'(upper_centre) < end_together) end_together = 9'sd127 - 9'(upper_centre);
              if (9'(-lower_centre) < end_together) end_together = 9'(-lower_centre);
              position_end_d = end_together;
              in_run_d     = 1'b0;
              run_found_d  = 1'b0;
              phase_d      = PhThrPoint;
            end
          end
        endcase
      end

      // second post-cursor: median of the top level after each previous bit
      PhH2Start: begin
        reference_a_d = monitor_ones_a;
        reference_b_d = monitor_ones_b;
        if (monitor_ones_a < MinH2Count || monitor_ones_b < MinH2Count) begin
          phase_d = PhH2Skip;
        end else begin
          split_d      = 1'b0;
          median_start = 1'b1;
        end
      end

      PhH2Eval: begin
        median_count     = split_q ? monitor_ones_b : monitor_ones_a;
        median_reference = split_q ? reference_b_q : reference_a_q;
        if ({median_count, 1'b0} <= {1'b0, median_reference}) begin
          search_high_d = thm_q[6:0];
        end else begin
          search_low_d = thm_q[6:0] + 7'd1;
        end
        if (search_low_d == search_high_d) begin
          // an upper median at full scale is clipped by the monitor range, so the
          // code is left without a valid fraction rather than given too small a one
          if (!split_q && search_low_d == 7'd127) begin
            phase_d = PhH2Skip;
          end else if (!split_q) begin
            median_d     = search_low_d;
            split_d      = 1'b1;
            median_start = 1'b1;
          end else begin
            median_difference = 9'(median_q) - 9'(search_low_d);
            if (median_difference < 0) median_difference = '0;
            divider_start       = 1'b1;
            divider_numerator   = 16'(median_difference);
            level_spacing       = (9'(top_q) - 9'(bottom_q)) >>> 1;
            divider_denominator = 16'(level_spacing);
            phase_d             = PhH2Wait;
          end
        end else begin
          median_step = 1'b1;
        end
      end

      PhH2Wait: begin
        if (divider_done) begin
          h2_d[bw_q]       = divider_quotient;
          h2_valid_d[bw_q] = 1'b1;
          phase_d          = PhBwNext;
        end
      end

      // a code without a valid fraction is marked a cycle after the decision
      PhH2Skip: begin
        h2_d[bw_q] = 8'hff;
        phase_d    = PhBwNext;
      end

      PhBwNext: begin
        if (bw_q == 3'd7) begin
          select_d      = 3'd0;
          best_valid_d  = 1'b0;
          faster_seen_d = 1'b0;
          phase_d       = PhBwSelect;
        end else begin
          bw_d    = bw_q + 3'd1;
          phase_d = PhDcStart;
        end
      end

      // nearest fraction to the target, lower code on a tie. codes above the first
      // one faster than the target are passed over, because a peaking front end
      // rings back into the second post-cursor at its top codes
      PhBwSelect: begin
        code_distance = (h2_q[select_q] > bw_target) ? h2_q[select_q] - bw_target
                                                     : bw_target - h2_q[select_q];
        if (h2_valid_q[select_q] && !faster_seen_q &&
            (!best_valid_q || code_distance < best_distance_q)) begin
          best_valid_d    = 1'b1;
          best_code_d     = select_q;
          best_distance_d = code_distance;
        end
        if (h2_valid_q[select_q] && h2_q[select_q] < bw_target) begin
          faster_seen_d = 1'b1;
        end
        select_d = select_q + 3'd1;
        if (select_q == 3'd7) begin
          if (best_valid_d) begin
            bw_d    = best_code_d;
            step_d  = StOuter;
            phase_d = PhDcStart;
          end else begin
            fail        = 1'b1;
            fail_reason = ReasonNoEye;
          end
        end
      end

      // threshold: common shift of both, then thh alone, then thl alone
      PhThrPoint: begin
        unique case (mode_q)
          2'd0: begin
            code_high = 9'(thh_base_q) + position_q;
            code_low  = 9'(thl_base_q) - position_q;
          end
          2'd1: begin
            code_high = position_q;
            code_low  = 9'(thl_base_q);
          end
          default: begin
            code_high = 9'(thh_base_q);
            code_low  = position_q;
          end
        endcase
        thh_d          = code_high[6:0];
        thl_d          = code_low[6:0];
        measure        = 1'b1;
        measure_return = PhThrEval;
        measure_window = WindowThreshold;
      end

      PhThrEval: begin
        point_clean = (error_words == '0);
        if (point_clean) begin
          run_begin   = in_run_q ? run_start_q : position_q;
          run_start_d = run_begin;
          in_run_d    = 1'b1;
          run_length  = position_q - run_begin;
          best_length = best_end_q - best_start_q;
          if (!run_found_q || run_length > best_length) begin
            run_found_d  = 1'b1;
            best_start_d = run_begin;
            best_end_d   = position_q;
          end
        end else begin
          in_run_d = 1'b0;
        end
        if (position_q == position_end_q) begin
          phase_d = PhThrApply;
        end else begin
          position_d = position_q + 9'sd1;
          phase_d    = PhThrPoint;
        end
      end

      PhThrApply: begin
        centre_position = (best_start_q + best_end_q) >>> 1;
        if (!run_found_q) begin
          fail        = 1'b1;
          fail_reason = ReasonNoEye;
        end else begin
          unique case (mode_q)
            2'd0: begin
              thh_base_d = 7'(9'(thh_base_q) + centre_position);
              thl_base_d = 7'(9'(thl_base_q) - centre_position);
            end
            2'd1:    thh_base_d = centre_position[6:0];
            default: thl_base_d = centre_position[6:0];
          endcase
          thh_d       = thh_base_d;
          thl_d       = thl_base_d;
          in_run_d    = 1'b0;
          run_found_d = 1'b0;
          position_d     = 9'sd0;
          position_end_d = 9'sd127;
          if (mode_q == 2'd2) begin
            step_d      = StPrbs;
            settle_load = 1'b1;
            prbs_clear  = 1'b1;
            phase_d     = PhPrbs;
          end else begin
            mode_d  = mode_q + 2'd1;
            phase_d = PhThrPoint;
          end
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

    // median search from zero to full scale, one measurement at the middle of the window each step
    if (median_start) begin
      search_low_d  = '0;
      search_high_d = 7'd127;
    end
    if (median_start || median_step) begin
      thm_d           = 8'((8'(search_low_d) + 8'(search_high_d)) >> 1);
      measure         = 1'b1;
      measure_return  = PhH2Eval;
      measure_window  = WindowH2;
      measure_class_a = ClassOuterP0;
      measure_class_b = ClassOuterP1;
    end

    // outcome of an idac search, depending on the calling step
    if (dc_finished) begin
      sweep_step_d = 3'd2;
      phase_d      = PhSweepStart;
      if (step_q == StDc) step_d = StCentre;
    end
    if (dc_failed) begin
      if (step_q == StBandwidth) begin
        phase_d = PhH2Skip;
      end else begin
        fail        = 1'b1;
        fail_reason = dc_reason;
      end
    end

    if (measure) begin
      phase_d   = PhSettle;
      return_d  = measure_return;
      settle_load = 1'b1;
      window_d  = measure_window;
      class_a_d = measure_class_a;
      class_b_d = measure_class_b;
    end

    if (timeout) begin
      fail        = 1'b1;
      fail_reason = (step_q == StPrbs && errors_seen_q) ? ReasonErrors : ReasonTimeout;
    end

    if (fail) begin
      step_d  = StFailed;
      cause_d = {step_q, fail_reason};
      phase_d = PhHold;
    end

    // restart
    if (train) begin
      step_d     = StOffset;
      cause_d    = '0;
      kind_d     = 2'd0;
      idac_d     = '0;
      bw_d       = 3'd3;
      vga_d      = 2'd1;
      h2_valid_d = '0;
      phase_d    = PhOffsetSetup;
    end
  end

  // counters are kept out of the state logic, so that it is evaluated only on events
  assign training    = (step_q != StIdle) && (step_q != StLocked) && (step_q != StFailed);
  // the timer restarts a cycle after its step changes, and cannot time out meanwhile
  assign timer_clear = (step_q != step_last_q) || retry_q;
  assign timeout     = training && !timer_clear && (timer_q == timer_limit - 19'd1);
  assign settle_done = (settle_q == '0);
  assign prbs_active = (phase_q == PhPrbs) && settle_done;
  assign prbs_pass   = prbs_active && !error_any && (good_q == 16'hffff);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      timer_q       <= '0;
      step_last_q   <= StIdle;
      retry_q       <= 1'b0;
      dc_above_q    <= 1'b0;
      dc_distance_q <= '0;
      cycles_q      <= '0;
      settle_q      <= '0;
      good_q        <= '0;
      errors_seen_q <= 1'b0;
    end else begin
      step_last_q <= step_q;
      retry_q     <= retry;
      // the dc search reads these in the cycle after the meter is done
      dc_above_q    <= dc_ones > HalfDc;
      dc_distance_q <= distance_dc(dc_ones);
      if (timer_clear) begin
        timer_q <= '0;
      end else if (training) begin
        timer_q <= timer_q + 19'd1;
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
        end else if (good_q != 16'hffff) begin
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
      meter_start_q   <= 1'b0;
      window_q        <= WindowDc;
      class_a_q       <= ClassAll;
      class_b_q       <= ClassAll;
      idac_q          <= '0;
      bw_q            <= 3'd3;
      vga_q           <= 2'd1;
      mute_q          <= 1'b1;
      thh_q           <= '0;
      thl_q           <= '0;
      thm_q           <= '0;
      trim_h_q        <= '0;
      trim_l_q        <= '0;
      trim_m_q        <= '0;
      kind_q          <= '0;
      low_q           <= '0;
      high_q          <= '0;
      search_low_q    <= '0;
      search_high_q   <= '0;
      density_low_q   <= '0;
      density_high_q  <= '0;
      side_q          <= 1'b0;
      sweep_step_q    <= 3'd2;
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
      level_top_q     <= '0;
      level_bottom_q  <= '0;
      reference_a_q   <= '0;
      reference_b_q   <= '0;
      split_q         <= 1'b0;
      median_q        <= '0;
      h2_q            <= '0;
      h2_valid_q      <= '0;
      select_q        <= '0;
      best_code_q     <= '0;
      best_distance_q <= '0;
      best_valid_q    <= 1'b0;
      faster_seen_q   <= 1'b0;
      mode_q          <= '0;
      position_q      <= '0;
      position_end_q  <= '0;
      run_start_q     <= '0;
      best_start_q    <= '0;
      best_end_q      <= '0;
      in_run_q        <= 1'b0;
      run_found_q     <= 1'b0;
      thh_base_q      <= '0;
      thl_base_q      <= '0;
    end else begin
      phase_q         <= phase_d;
      return_q        <= return_d;
      step_q          <= step_d;
      cause_q         <= cause_d;
      meter_start_q   <= meter_start_d;
      window_q        <= window_d;
      class_a_q       <= class_a_d;
      class_b_q       <= class_b_d;
      idac_q          <= idac_d;
      bw_q            <= bw_d;
      vga_q           <= vga_d;
      mute_q          <= mute_d;
      thh_q           <= thh_d;
      thl_q           <= thl_d;
      thm_q           <= thm_d;
      trim_h_q        <= trim_h_d;
      trim_l_q        <= trim_l_d;
      trim_m_q        <= trim_m_d;
      kind_q          <= kind_d;
      low_q           <= low_d;
      high_q          <= high_d;
      search_low_q    <= search_low_d;
      search_high_q   <= search_high_d;
      density_low_q   <= density_low_d;
      density_high_q  <= density_high_d;
      side_q          <= side_d;
      sweep_step_q    <= sweep_step_d;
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
      level_top_q     <= level_top_d;
      level_bottom_q  <= level_bottom_d;
      reference_a_q   <= reference_a_d;
      reference_b_q   <= reference_b_d;
      split_q         <= split_d;
      median_q        <= median_d;
      h2_q            <= h2_d;
      h2_valid_q      <= h2_valid_d;
      select_q        <= select_d;
      best_code_q     <= best_code_d;
      best_distance_q <= best_distance_d;
      best_valid_q    <= best_valid_d;
      faster_seen_q   <= faster_seen_d;
      mode_q          <= mode_d;
      position_q      <= position_d;
      position_end_q  <= position_end_d;
      run_start_q     <= run_start_d;
      best_start_q    <= best_start_d;
      best_end_q      <= best_end_d;
      in_run_q        <= in_run_d;
      run_found_q     <= run_found_d;
      thh_base_q      <= thh_base_d;
      thl_base_q      <= thl_base_d;
    end
  end

  // outputs
  assign state         = step_q;
  assign cause         = cause_q;
  assign steps         = cycles_q[23:8];
  assign meter_start   = meter_start_q;
  assign meter_window  = window_q;
  assign meter_class_a = class_a_q;
  assign meter_class_b = class_b_q;
  assign idac          = idac_q;
  assign bw            = bw_q;
  assign vga           = vga_q;
  assign mute          = mute_q;
  assign thh           = thh_q;
  assign thl           = thl_q;
  assign thm           = thm_q[7] ? {1'b1, 7'(-thm_q)} : {1'b0, thm_q[6:0]};
  assign trim_m        = trim_code(trim_m_q);
  assign unused_codes  = ^{code_high[8:7], code_low[8:7]};
  assign level_top     = level_top_q;
  assign level_bottom  = level_bottom_q;
  assign h2_fraction   = h2_q;
  assign upper_first   = upper_first_q;
  assign upper_last    = upper_last_q;
  assign lower_first   = lower_first_q;
  assign lower_last    = lower_last_q;
  // the dc step saw more samples below zero at idac 0 than at 127
  assign idac_raises   = side_q;

  always_comb begin
    for (int k = 0; k < 4; k++) begin
      trim_h[k] = trim_code(trim_h_q[k]);
      trim_l[k] = trim_code(trim_l_q[k]);
    end
  end

endmodule
