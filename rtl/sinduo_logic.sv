`timescale 1ns/1ps

module sinduo_logic #(
  // h2 fraction of the typical model at 0.8 GHz and vga 1, between bw 4 and bw 5 (0.117)
  parameter logic [7:0]  BW_TARGET   = 8'd30,
  parameter int unsigned SETTLE      = 8,
  parameter int unsigned LEVEL_LIMIT = 110
) (
  input  logic        ck200,
  input  logic        ck100,
  input  logic        rst_n,

  input  logic [15:0] d,
  input  logic [3:0]  mon,

  output logic [6:0]  idac,
  output logic [2:0]  bw,
  output logic [1:0]  vga,
  output logic        mute,
  output logic [6:0]  thh,
  output logic [6:0]  thl,
  output logic [7:0]  thm,
  output logic [4:0]  trim_h0,
  output logic [4:0]  trim_h1,
  output logic [4:0]  trim_h2,
  output logic [4:0]  trim_h3,
  output logic [4:0]  trim_l0,
  output logic [4:0]  trim_l1,
  output logic [4:0]  trim_l2,
  output logic [4:0]  trim_l3,
  output logic [4:0]  trim_m,

  output logic [31:0] word,
  output logic        word_valid,

  input  logic [5:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata
);

  localparam logic [3:0] StLocked = 4'd9;
  localparam logic [2:0] BwReset  = 3'd3;
  localparam logic [1:0] VgaReset = 2'd1;

  logic        rst100_n, rst200_n;
  logic [7:0]  mon_word;
  logic        error_any;
  logic [5:0]  error_count;

  logic        train, track_en;
  logic [7:0]  bw_target;
  logic        bw_target_write;

  logic        ck_train, training_enable, sequencer_busy;
  logic [3:0]  state;
  logic [7:0]  sequencer_cause, cause;
  logic [15:0] steps;
  logic        locked, signal_lost, tracking_lost;
  logic [6:0]  sequencer_idac, tracker_idac;
  logic        idac_raises;
  logic [6:0]  sequencer_thh, sequencer_thl, tracker_thh, tracker_thl;
  logic [7:0]  sequencer_thm, tracker_thm;
  logic [3:0][4:0] trim_h, trim_l;
  logic [7:0]  level_top, level_bottom;
  logic [7:0][7:0] h2_fraction;
  logic [7:0]  h2_valid, h2_full;
  logic [7:0]  upper_first, upper_last, lower_first, lower_last;

  logic        sequencer_start, tracker_start, meter_start, meter_done;
  logic [7:0]  sequencer_window, meter_window;
  logic [8:0]  tracker_window;
  logic        sequencer_data, meter_data;
  logic [1:0]  sequencer_channel;
  logic [2:0]  sequencer_class_a, sequencer_class_b, tracker_class_a, tracker_class_b;
  logic [2:0]  meter_class_a, meter_class_b;
  logic [10:0] ones_a, count_a, ones_b, count_b;
  logic        error_seen;
  logic        unused_window;

  logic [15:0] errors_q;
  logic [6:0]  idac_q, thh_q, thl_q;
  logic [7:0]  thm_q;
  logic        sequencer_mute;
  logic [2:0]  sequencer_bw, bw_flip_q;
  logic [1:0]  sequencer_vga, vga_flip_q;
  logic        unmute_q;
  logic        locked_q;
  logic [5:0]  error_count_q;

  // reset release per clock
  reset_sync u_reset_100 (
    .clk        (ck100),
    .rst_n,
    .rst_sync_n (rst100_n)
  );

  reset_sync u_reset_200 (
    .clk        (ck200),
    .rst_n,
    .rst_sync_n (rst200_n)
  );

  word_stage u_word_stage (
    .ck200,
    .ck100,
    .rst200_n,
    .rst100_n,
    .d,
    .mon,
    .word,
    .mon_word
  );

  prbs_checker u_checker (
    .clk         (ck100),
    .rst_n       (rst100_n),
    .word,
    .error_any,
    .error_count
  );

  // one meter, owned by the tracker once locked
  assign locked        = (state == StLocked);
  assign meter_start   = locked ? tracker_start       : sequencer_start;
  assign meter_window  = locked ? tracker_window[7:0] : sequencer_window;
  assign meter_data    = !locked && sequencer_data;
  assign meter_class_a = locked ? tracker_class_a     : sequencer_class_a;
  assign meter_class_b = locked ? tracker_class_b     : sequencer_class_b;
  assign unused_window = tracker_window[8];

  density_meter u_meter (
    .clk         (ck100),
    .rst_n       (rst100_n),
    .word,
    .mon_word,
    .error_any,
    .start       (meter_start),
    .window      (meter_window),
    .data_select (meter_data),
    .channel     (sequencer_channel),
    .class_a     (meter_class_a),
    .class_b     (meter_class_b),
    .done        (meter_done),
    .ones_a,
    .count_a,
    .ones_b,
    .count_b,
    .error_seen
  );

  // the sequencer clock stops once training has ended, and runs again for the
  // cycle of a restart request or of a write to the bandwidth target
  assign training_enable = sequencer_busy || train || bw_target_write;

  clock_gate u_training_gate (
    .clk    (ck100),
    .enable (training_enable),
    .gclk   (ck_train)
  );

  training_sequencer #(
    .SETTLE      (SETTLE),
    .LEVEL_LIMIT (LEVEL_LIMIT)
  ) u_sequencer (
    .clk            (ck_train),
    .rst_n          (rst100_n),
    .train,
    .bw_target,
    .meter_start    (sequencer_start),
    .meter_window   (sequencer_window),
    .meter_data     (sequencer_data),
    .meter_channel  (sequencer_channel),
    .meter_class_a  (sequencer_class_a),
    .meter_class_b  (sequencer_class_b),
    .meter_done,
    .ones_a,
    .ones_b,
    .error_seen,
    .error_any,
    .busy           (sequencer_busy),
    .state,
    .cause          (sequencer_cause),
    .steps,
    .idac           (sequencer_idac),
    .bw             (sequencer_bw),
    .vga            (sequencer_vga),
    .mute           (sequencer_mute),
    .thh            (sequencer_thh),
    .thl            (sequencer_thl),
    .thm            (sequencer_thm),
    .trim_h,
    .trim_l,
    .trim_m,
    .level_top,
    .level_bottom,
    .h2_fraction,
    .h2_valid,
    .h2_full,
    .upper_first,
    .upper_last,
    .lower_first,
    .lower_last,
    .idac_raises
  );

  eye_tracker #(
    .SETTLE (SETTLE)
  ) u_tracker (
    .clk             (ck100),
    .rst_n           (rst100_n),
    .run             (locked),
    .start_load      (training_enable),
    .track_en,
    .start_thh       (sequencer_thh),
    .start_thl       (sequencer_thl),
    .start_idac      (sequencer_idac),
    .idac_raises,
    .upper_first,
    .upper_last,
    .lower_first,
    .lower_last,
    .word,
    .error_any,
    .meter_start     (tracker_start),
    .meter_window    (tracker_window),
    .meter_class_a   (tracker_class_a),
    .meter_class_b   (tracker_class_b),
    .meter_done,
    .monitor_ones_a  (ones_a),
    .monitor_count_a (count_a),
    .monitor_ones_b  (ones_b),
    .monitor_count_b (count_b),
    .idac            (tracker_idac),
    .thh             (tracker_thh),
    .thl             (tracker_thl),
    .thm             (tracker_thm),
    .signal_lost,
    .tracking_lost
  );

  // shared lane codes
  // the threshold DACs and idac take ck100 at the port, ahead of this logic's clock tree, so the
  // codes that pass the owner mux and the thm sign conversion leave from flops. bw, vga and mute
  // leave from ck100 flops too, because from the gated training clock mute missed setup at
  // ss_n40C_1v60. their bits that reset high are held inverted in flops that reset low, because
  // the kit's set flops are slower from clock to output and still missed there
  always_ff @(posedge ck100 or negedge rst100_n) begin
    if (!rst100_n) begin
      idac_q <= '0;
      thh_q  <= '0;
      thl_q  <= '0;
      thm_q  <= '0;
      bw_flip_q  <= '0;
      vga_flip_q <= '0;
      unmute_q   <= 1'b0;
    end else begin
      idac_q <= locked ? tracker_idac : sequencer_idac;
      thh_q  <= locked ? tracker_thh : sequencer_thh;
      thl_q  <= locked ? tracker_thl : sequencer_thl;
      thm_q  <= locked ? tracker_thm : sequencer_thm;
      bw_flip_q  <= sequencer_bw ^ BwReset;
      vga_flip_q <= sequencer_vga ^ VgaReset;
      unmute_q   <= !sequencer_mute;
    end
  end

  assign idac       = idac_q;
  assign thh        = thh_q;
  assign thl        = thl_q;
  assign thm        = thm_q;
  assign bw         = bw_flip_q ^ BwReset;
  assign vga        = vga_flip_q ^ VgaReset;
  assign mute       = !unmute_q;
  assign word_valid = locked && !signal_lost;
  // tracking step with no eye while the signal is lost
  assign cause      = (locked && signal_lost) ? 8'h94 : sequencer_cause;

  assign trim_h0 = trim_h[0];
  assign trim_h1 = trim_h[1];
  assign trim_h2 = trim_h[2];
  assign trim_h3 = trim_h[3];
  assign trim_l0 = trim_l[0];
  assign trim_l1 = trim_l[1];
  assign trim_l2 = trim_l[2];
  assign trim_l3 = trim_l[3];

  // checker flags since lock, saturating
  always_ff @(posedge ck100 or negedge rst100_n) begin
    if (!rst100_n) begin
      errors_q      <= '0;
      locked_q      <= 1'b0;
      error_count_q <= '0;
    end else begin
      locked_q      <= locked;
      error_count_q <= error_count;
      // each word's count is added a cycle later, while it was received locked
      if (locked && !locked_q) begin
        errors_q <= '0;
      end else if (locked && locked_q && errors_q != '1) begin
        errors_q <= (17'(errors_q) + 17'(error_count_q) > 17'hffff) ? '1 : errors_q + 16'(error_count_q);
      end
    end
  end

  register_file #(
    .BW_TARGET (BW_TARGET)
  ) u_registers (
    .clk          (ck100),
    .ck_train,
    .rst_n        (rst100_n),
    .reg_addr,
    .reg_wdata,
    .reg_we,
    .reg_rdata,
    .train,
    .track_en,
    .bw_target,
    .bw_target_write,
    .state,
    .cause,
    .locked,
    .word_valid,
    .signal_lost,
    .tracking_lost,
    .idac,
    .bw,
    .vga,
    .mute,
    .thh,
    .thl,
    .thm,
    .errors       (errors_q),
    .steps,
    .trim_h,
    .trim_l,
    .trim_m,
    .level_top,
    .level_bottom,
    .h2_fraction,
    .h2_valid,
    .h2_full
  );

endmodule
