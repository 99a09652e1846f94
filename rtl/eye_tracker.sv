`timescale 1ns/1ps

module eye_tracker #(
  parameter int unsigned SETTLE             = 8,
  parameter int unsigned MIN_CLASS          = 64,
  parameter int unsigned TOLERANCE          = 8,
  // idac holds while the middle ones stay within 1/8 of half
  parameter int unsigned DC_TOLERANCE_SHIFT = 2,
  parameter int unsigned DC_SPREAD_SHIFT    = 5,
  parameter int unsigned DC_FOLLOW          = 4
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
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
  input  logic [12:0] monitor_ones_a,
  input  logic [12:0] monitor_count_a,
  input  logic [12:0] monitor_ones_b,
  input  logic [12:0] monitor_count_b,

  output logic [6:0]  idac,
  output logic [6:0]  thh,
  output logic [6:0]  thl,
  output logic [7:0]  thm,
  output logic        signal_lost
);

  localparam logic [2:0] ClassMiddle = 3'd1;
  localparam logic [2:0] ClassOuter  = 3'd2;
  localparam logic [8:0] Window      = 9'd127;
  localparam logic signed [8:0] Follow = 9'(DC_FOLLOW);

  typedef struct packed {
    logic [12:0] middle_ones;
    logic [12:0] middle_count;
    logic [12:0] outer_ones;
    logic [12:0] outer_count;
  } counts_t;

  logic [7:0]        period_q;
  logic              period_start, period_end, meter_launch;
  logic [3:0]        slot_d, slot_q;
  logic [1:0]        quarter_d, quarter_q;
  // edges: 0 middle upper, 1 top lower, 2 middle lower, 3 bottom upper
  logic [3:0][7:0]   edge_d, edge_q;
  logic [3:0]        side_d, side_q;
  logic [6:0]        thh_d, thh_q, thl_d, thl_q;
  logic signed [7:0] thm_d, thm_q;
  logic              meter_start_d, meter_start_q;
  counts_t           before_d, before_q, probe_d, probe_q;
  logic              before_valid_d, before_valid_q, probe_valid_d, probe_valid_q;
  logic [1:0]        probe_edge_d, probe_edge_q;
  logic [3:0]        fresh_d, fresh_q;
  logic              probe_outer_d, probe_outer_q;
  logic              ones_seen_q, errors_seen_q;
  logic              lost_d, lost_q;
  logic [6:0]        idac_d, idac_q;
  logic signed [7:0] reference_d, reference_q;
  logic signed [8:0] spacing_d, spacing_q;
  logic [12:0]       dc_ones_d, dc_ones_q, dc_count_d, dc_count_q;
  logic              dc_valid_d, dc_valid_q;
  logic [1:0]        dc_last_d, dc_last_q;

  // probe and dc outcomes, judged in five registered stages
  typedef struct packed {
    logic [12:0] ones_before;
    logic [12:0] ones_after;
    logic [12:0] ones_probe;
    logic [12:0] count_before;
    logic [12:0] count_after;
    logic [12:0] count_probe;
  } probe_counts_t;

  logic [4:0]         judged_q;
  probe_counts_t      counts_q;
  logic [2:0][12:0]   below, below_q, spreads, spreads_q, spreads_late_q, own_levels, own_levels_q;
  logic signed [14:0] deviation_sum, deviation_sum_q, deviation_early_q;
  logic [12:0]        own_count_q;
  logic               agree_q;
  logic signed [14:0] deviation_q;
  logic               edge_step_q, probe_counted_q;
  logic [7:0]         edge_moved_q;
  logic [12:0]        dc_least_q, dc_minority_q;
  logic               dc_agree_q;
  logic signed [14:0] dc_deviation_q, dc_margin_q;
  logic signed [8:0]  dc_followed_q;
  logic               dc_step_q, dc_high_q, dc_low_q, dc_down_q;

  logic              dc_agree, dc_populated, dc_spread, dc_high, dc_low, dc_down;
  logic [12:0]       dc_least, dc_minority;
  logic signed [14:0] dc_deviation, dc_margin;
  logic signed [8:0] dc_followed;
  logic              dc_confirmed;

  counts_t           current;
  logic              slot_plateau, slot_lower, slot_dc;
  logic [1:0]        slot_edge;
  logic              hold;
  logic              agree, populated, move_centre, move_level, edge_allowed;
  logic              upper_fresh, lower_fresh;
  logic [12:0]       ones_before, ones_after, ones_probe;
  logic [12:0]       count_before, count_after, count_probe;
  logic [12:0]       own_count;
  logic signed [14:0] deviation, margin;
  logic signed [8:0] edge_value, edge_moved, towards_centre;
  logic signed [8:0] upper_sum, lower_sum, thh_twice, low_twice;
  logic signed [8:0] thh_level, low_level;
  logic signed [8:0] probe_code, probe_step;

  function automatic logic [12:0] difference(input logic [12:0] a, input logic [12:0] b);
    return (a > b) ? a - b : b - a;
  endfunction

  function automatic logic [12:0] smaller(input logic [12:0] a, input logic [12:0] b);
    return (a < b) ? a : b;
  endfunction

  // schedule of twelve periods: each edge probe sits between two plateaus of its
  // own eye, and a dc window follows the last plateau of each eye
  always_comb begin
    slot_plateau = 1'b1;
    slot_lower   = 1'b0;
    slot_dc      = 1'b0;
    slot_edge    = 2'd0;
    unique case (slot_q)
      4'd1:    begin slot_plateau = 1'b0; slot_edge = 2'd0; end
      4'd3:    begin slot_plateau = 1'b0; slot_edge = 2'd1; end
      4'd5:    begin slot_plateau = 1'b0; slot_dc = 1'b1; end
      4'd6:    slot_lower = 1'b1;
      4'd7:    begin slot_plateau = 1'b0; slot_edge = 2'd2; slot_lower = 1'b1; end
      4'd8:    slot_lower = 1'b1;
      4'd9:    begin slot_plateau = 1'b0; slot_edge = 2'd3; slot_lower = 1'b1; end
      4'd10:   slot_lower = 1'b1;
      4'd11:   begin slot_plateau = 1'b0; slot_dc = 1'b1; end
      default: ;
    endcase
  end

  assign current = {monitor_ones_a, monitor_count_a, monitor_ones_b, monitor_count_b};

  assign hold = lost_q || !track_en;

  // edges 0 and 1 bound the upper eye, 2 and 3 the lower one
  assign upper_fresh = fresh_q[0] && fresh_q[1];
  assign lower_fresh = fresh_q[2] && fresh_q[3];

  // probe evaluation against the plateaus before and after it
  always_comb begin
    if (probe_edge_q[0]) begin
      ones_before  = before_q.outer_ones;
      ones_after   = current.outer_ones;
      ones_probe   = probe_q.outer_ones;
      count_before = before_q.outer_count;
      count_after  = current.outer_count;
      count_probe  = probe_q.outer_count;
    end else begin
      ones_before  = before_q.middle_ones;
      ones_after   = current.middle_ones;
      ones_probe   = probe_q.middle_ones;
      count_before = before_q.middle_count;
      count_after  = current.middle_count;
      count_probe  = probe_q.middle_count;
    end

  end

  always_comb begin
    below = {counts_q.count_before - counts_q.ones_before, counts_q.count_after - counts_q.ones_after,
             counts_q.count_probe - counts_q.ones_probe};

    spreads = {difference(counts_q.ones_before, counts_q.ones_after),
               difference(counts_q.count_before, counts_q.count_after),
               difference(counts_q.count_probe, counts_q.count_before)};

    // twice the deviation from the plateau, counted into the level
    deviation_sum = 15'(2 * 15'(counts_q.ones_probe)) - 15'(counts_q.ones_before) - 15'(counts_q.ones_after);
  end

  // own level in both plateaus and the probe: middle samples, or outer samples
  // above (top) or below (bottom) the monitor. in the probe this counts the
  // level less the tail that crosses it
  always_comb begin
    unique case (probe_edge_q)
      2'd1:    own_levels = {counts_q.ones_before, counts_q.ones_after, counts_q.ones_probe};
      2'd3:    own_levels = below_q;
      default: own_levels = {counts_q.count_before, counts_q.count_after, counts_q.count_probe};
    endcase

    deviation = (probe_edge_q == 2'd1 || probe_edge_q == 2'd2) ? -deviation_sum_q : deviation_sum_q;
  end

  always_comb begin
    own_count = smaller(smaller(own_levels_q[0], own_levels_q[1]), own_levels_q[2]);
    agree     = spreads_late_q[0] <= 13'(TOLERANCE) && spreads_late_q[1] <= 13'(TOLERANCE)
             && spreads_late_q[2] <= 13'(TOLERANCE);
  end

  always_comb begin
    populated = own_count_q >= 13'(MIN_CLASS);
    margin    = 15'(own_count_q >> 4);

    move_centre = !probe_outer_q && deviation_q > margin;
    move_level  = probe_outer_q && deviation_q <= margin;

    towards_centre = (probe_edge_q == 2'd0 || probe_edge_q == 2'd3) ? 9'sd1 : -9'sd1;
    edge_value     = 9'(signed'(edge_q[probe_edge_q]));
    edge_moved     = edge_value;
    if (move_centre) edge_moved = edge_value + towards_centre;
    if (move_level)  edge_moved = edge_value - towards_centre;

    // edges keep their order and at least one code of eye
    unique case (probe_edge_q)
      2'd0:    edge_allowed = edge_moved < 9'(signed'(edge_q[1])) - 9'sd1
                           && edge_moved > 9'(signed'(edge_q[2]));
      2'd1:    edge_allowed = edge_moved > 9'(signed'(edge_q[0])) + 9'sd1
                           && edge_moved <= 9'sd127;
      2'd2:    edge_allowed = edge_moved > 9'(signed'(edge_q[3])) + 9'sd1
                           && edge_moved < 9'(signed'(edge_q[0]));
      default: edge_allowed = edge_moved < 9'(signed'(edge_q[2])) - 9'sd1
                           && edge_moved >= -9'sd127;
    endcase
  end

  // dc window against the plateaus around it. the plateaus sit at different
  // monitor codes, so only their middle-sample counts are compared
  always_comb begin
    dc_least     = smaller(smaller(before_q.middle_count, current.middle_count), dc_count_q);
    dc_agree     = difference(before_q.middle_count, current.middle_count) <= 13'(TOLERANCE)
                && difference(dc_count_q, before_q.middle_count) <= 13'(TOLERANCE);
    // idac holds when nearly every middle sample falls on one side. a repeated
    // word leaves one narrow middle level, whose offset from the band centre
    // comes from its pattern and not from drift
    dc_minority  = smaller(dc_ones_q, dc_count_q - dc_ones_q);
    dc_deviation = 15'(2 * 15'(dc_ones_q)) - 15'(dc_count_q);
    dc_margin    = 15'(dc_count_q >> DC_TOLERANCE_SHIFT);
    // a jump larger than the middle level's spread also saturates the window, so
    // one-sided windows still count once the data thresholds have followed the
    // eyes the same way since lock
    dc_followed  = signed'(9'(thh_q)) - signed'(9'(thl_q)) - spacing_q;
  end

  always_comb begin
    dc_populated = dc_least_q >= 13'(MIN_CLASS);
    dc_spread    = dc_minority_q >= (dc_count_q >> DC_SPREAD_SHIFT);
    dc_high      = dc_deviation_q > dc_margin_q;
    dc_low       = dc_deviation_q < -dc_margin_q;
    dc_confirmed = dc_high ? dc_followed_q >= Follow : dc_followed_q <= -Follow;
    // a middle level above the reference needs v lowered
    dc_down      = dc_high == idac_raises;
  end

  always_comb begin
    slot_d         = slot_q;
    quarter_d      = quarter_q;
    edge_d         = edge_q;
    side_d         = side_q;
    thh_d          = thh_q;
    thl_d          = thl_q;
    thm_d          = thm_q;
    meter_start_d  = 1'b0;
    before_d       = before_q;
    probe_d        = probe_q;
    before_valid_d = before_valid_q;
    probe_valid_d  = probe_valid_q;
    probe_edge_d   = probe_edge_q;
    probe_outer_d  = probe_outer_q;
    fresh_d        = fresh_q;
    lost_d         = lost_q;
    idac_d         = idac_q;
    reference_d    = reference_q;
    spacing_d      = spacing_q;
    dc_ones_d      = dc_ones_q;
    dc_count_d     = dc_count_q;
    dc_valid_d     = dc_valid_q;
    dc_last_d      = dc_last_q;
    upper_sum      = 9'(signed'(edge_q[0])) + 9'(signed'(edge_q[1]));
    lower_sum      = 9'(signed'(edge_q[2])) + 9'(signed'(edge_q[3]));
    thh_level      = 9'(thh_q);
    low_level      = 9'sd0 - signed'(9'(thl_q));
    thh_twice      = 2 * thh_level;
    low_twice      = 2 * low_level;
    probe_code     = '0;
    probe_step     = '0;

    // monitor placement at the start of each period
    if (period_start) begin
      if (slot_dc) begin
        thm_d = reference_q;
      end else if (slot_plateau) begin
        thm_d = slot_lower ? -8'(thl_q) : 8'(thh_q);
      end else begin
        probe_edge_d  = slot_edge;
        probe_outer_d = side_q[slot_edge];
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

    // the meter holds its counts until its next window ends and nothing else that
    // the judgement reads moves before it is applied, five cycles after the meter is done
    if (judged_q[4]) begin
      if (slot_plateau) begin
        // a probe that moved its edge is repeated on the same side, one that
        // held switches side, so a drifting edge is followed at every visit
        if (probe_valid_q && before_valid_q && probe_counted_q && !hold) begin
          if (edge_step_q) begin
            edge_d[probe_edge_q] = edge_moved_q;
          end else begin
            side_d[probe_edge_q] = !side_q[probe_edge_q];
          end
        end
        if (probe_valid_q && before_valid_q && !hold) begin
          fresh_d[probe_edge_q] = probe_counted_q;
        end
        // idac moves one code once two dc windows in a row, each with enough
        // middle samples and steady traffic, found the level off the same side
        if (dc_valid_q && before_valid_q && !hold) begin
          if (dc_step_q) begin
            dc_last_d = {dc_high_q, dc_low_q};
            if (dc_last_q == {dc_high_q, dc_low_q}) begin
              if (dc_down_q && idac_q != 7'd0) begin
                idac_d = idac_q - 7'd1;
              end else if (!dc_down_q && idac_q != 7'd127) begin
                idac_d = idac_q + 7'd1;
              end
            end
          end else begin
            dc_last_d = '0;
          end
        end
        before_d       = current;
        before_valid_d = 1'b1;
        probe_valid_d  = 1'b0;
        dc_valid_d     = 1'b0;
      end else if (slot_dc) begin
        dc_ones_d  = current.middle_ones;
        dc_count_d = current.middle_count;
        dc_valid_d = before_valid_q;
      end else begin
        probe_d       = current;
        probe_valid_d = before_valid_q;
      end
    end

    // end of period: loss of signal, schedule and threshold steps
    if (period_end) begin
      slot_d        = (slot_q == 4'd11) ? 4'd0 : slot_q + 4'd1;
      quarter_d     = quarter_q + 2'd1;
      if (!ones_seen_q) begin
        lost_d         = 1'b1;
        before_valid_d = 1'b0;
        probe_valid_d  = 1'b0;
        dc_valid_d     = 1'b0;
        dc_last_d      = '0;
        fresh_d        = '0;
      end else if (lost_q && !errors_seen_q) begin
        lost_d = 1'b0;
      end
      // a threshold moves only while both edges of its eye were last measured
      // on enough samples of their own levels
      if (quarter_q == 2'd3 && !hold && upper_fresh) begin
        if (thh_twice < upper_sum - 9'sd1 && thh_level + 9'sd1 < 9'(signed'(edge_q[1]))
            && thh_q != 7'd127) begin
          thh_d = thh_q + 7'd1;
        end else if (thh_twice > upper_sum + 9'sd1 && thh_level - 9'sd1 > 9'(signed'(edge_q[0]))
                     && thh_q != 7'd0) begin
          thh_d = thh_q - 7'd1;
        end
      end
      if (quarter_q == 2'd3 && !hold && lower_fresh) begin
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
      slot_d         = '0;
      quarter_d      = '0;
      meter_start_d  = 1'b0;
      before_valid_d = 1'b0;
      probe_valid_d  = 1'b0;
      lost_d         = 1'b0;
      side_d         = '0;
      fresh_d        = '0;
      thh_d          = start_thh;
      thl_d          = start_thl;
      thm_d          = 8'(start_thh);
      idac_d         = start_idac;
      reference_d    = 8'((9'(signed'(upper_first)) + 9'(signed'(lower_last))) >>> 1);
      spacing_d      = signed'(9'(start_thh)) - signed'(9'(start_thl));
      dc_valid_d     = 1'b0;
      dc_last_d      = '0;
      edge_d[0]      = upper_first;
      edge_d[1]      = upper_last;
      edge_d[2]      = lower_last;
      edge_d[3]      = lower_first;
    end
  end

  // period counter and traffic flags, apart from the update logic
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

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      slot_q         <= '0;
      quarter_q      <= '0;
      edge_q         <= '0;
      side_q         <= '0;
      thh_q          <= '0;
      thl_q          <= '0;
      thm_q          <= '0;
      meter_start_q  <= 1'b0;
      before_q       <= '0;
      probe_q        <= '0;
      before_valid_q <= 1'b0;
      probe_valid_q  <= 1'b0;
      probe_edge_q   <= '0;
      probe_outer_q  <= 1'b0;
      fresh_q        <= '0;
      lost_q         <= 1'b0;
      idac_q         <= '0;
      reference_q    <= '0;
      spacing_q      <= '0;
      dc_ones_q      <= '0;
      dc_count_q     <= '0;
      dc_valid_q     <= 1'b0;
      dc_last_q      <= '0;
    end else begin
      slot_q         <= slot_d;
      quarter_q      <= quarter_d;
      edge_q         <= edge_d;
      side_q         <= side_d;
      thh_q          <= thh_d;
      thl_q          <= thl_d;
      thm_q          <= thm_d;
      meter_start_q  <= meter_start_d;
      before_q       <= before_d;
      probe_q        <= probe_d;
      before_valid_q <= before_valid_d;
      probe_valid_q  <= probe_valid_d;
      probe_edge_q   <= probe_edge_d;
      probe_outer_q  <= probe_outer_d;
      fresh_q        <= fresh_d;
      lost_q         <= lost_d;
      idac_q         <= idac_d;
      reference_q    <= reference_d;
      spacing_q      <= spacing_d;
      dc_ones_q      <= dc_ones_d;
      dc_count_q     <= dc_count_d;
      dc_valid_q     <= dc_valid_d;
      dc_last_q      <= dc_last_d;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      judged_q        <= '0;
      counts_q        <= '0;
      below_q         <= '0;
      spreads_q       <= '0;
      deviation_sum_q <= '0;
      own_levels_q    <= '0;
      spreads_late_q  <= '0;
      deviation_early_q <= '0;
      own_count_q     <= '0;
      agree_q         <= 1'b0;
      deviation_q     <= '0;
      edge_step_q     <= 1'b0;
      probe_counted_q <= 1'b0;
      edge_moved_q    <= '0;
      dc_least_q      <= '0;
      dc_minority_q   <= '0;
      dc_agree_q      <= 1'b0;
      dc_deviation_q  <= '0;
      dc_margin_q     <= '0;
      dc_followed_q   <= '0;
      dc_step_q       <= 1'b0;
      dc_high_q       <= 1'b0;
      dc_low_q        <= 1'b0;
      dc_down_q       <= 1'b0;
    end else begin
      judged_q        <= run ? {judged_q[3:0], meter_done} : '0;
      counts_q        <= {ones_before, ones_after, ones_probe, count_before, count_after, count_probe};
      below_q         <= below;
      spreads_q       <= spreads;
      deviation_sum_q <= deviation_sum;
      own_levels_q    <= own_levels;
      spreads_late_q  <= spreads_q;
      deviation_early_q <= deviation;
      own_count_q     <= own_count;
      agree_q         <= agree;
      deviation_q     <= deviation_early_q;
      edge_step_q     <= edge_moved != edge_value && edge_allowed;
      probe_counted_q <= agree_q && populated;
      edge_moved_q    <= 8'(edge_moved);
      dc_least_q      <= dc_least;
      dc_minority_q   <= dc_minority;
      dc_agree_q      <= dc_agree;
      dc_deviation_q  <= dc_deviation;
      dc_margin_q     <= dc_margin;
      dc_followed_q   <= dc_followed;
      dc_step_q       <= dc_agree_q && dc_populated && (dc_spread || dc_confirmed) && (dc_high || dc_low);
      dc_high_q       <= dc_high;
      dc_low_q        <= dc_low;
      dc_down_q       <= dc_down;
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

endmodule
