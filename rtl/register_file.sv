`timescale 1ns/1ps

module register_file #(
  parameter logic [7:0] BW_TARGET = 8'd30
) (
  input  logic        clk,
  input  logic        ck_train,
  input  logic        rst_n,

  input  logic [5:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,

  output logic        train,
  output logic        track_en,
  output logic [7:0]  bw_target,
  output logic        bw_target_write,

  input  logic [3:0]  state,
  input  logic [7:0]  cause,
  input  logic        locked,
  input  logic        word_valid,
  input  logic        signal_lost,
  input  logic        tracking_lost,
  input  logic [6:0]  idac,
  input  logic [2:0]  bw,
  input  logic [1:0]  vga,
  input  logic        mute,
  input  logic [6:0]  thh,
  input  logic [6:0]  thl,
  input  logic [7:0]  thm,
  input  logic [15:0] errors,
  input  logic [15:0] steps,
  input  logic [3:0][4:0] trim_h,
  input  logic [3:0][4:0] trim_l,
  input  logic [4:0]  trim_m,
  input  logic [7:0]  level_top,
  input  logic [7:0]  level_bottom,
  input  logic [7:0][7:0] h2_fraction,
  input  logic [7:0]  h2_valid,
  input  logic [7:0]  h2_full
);

  localparam logic [5:0] AddrCtrl     = 6'h00;
  localparam logic [5:0] AddrStatus   = 6'h01;
  localparam logic [5:0] AddrBwTarget = 6'h02;
  localparam logic [5:0] AddrFront    = 6'h03;
  localparam logic [5:0] AddrThresh   = 6'h04;
  localparam logic [5:0] AddrMonitor  = 6'h05;
  localparam logic [5:0] AddrErrors   = 6'h06;
  localparam logic [5:0] AddrSteps    = 6'h07;
  localparam logic [5:0] AddrTrimM    = 6'h10;
  localparam logic [5:0] AddrLevels   = 6'h11;

  logic        train_q, track_en_q;
  logic [15:0] rdata_d, rdata_q;
  logic        unused_wdata;

  assign unused_wdata = ^reg_wdata[15:8];
  logic [7:0]  bw_target_q;

  // writable fields, train clears itself after one cycle
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      train_q    <= 1'b0;
      track_en_q <= 1'b1;
    end else begin
      train_q <= 1'b0;
      if (reg_we && reg_addr == AddrCtrl) begin
        train_q    <= reg_wdata[0];
        track_en_q <= reg_wdata[1];
      end
    end
  end

  // only training reads the target, so it sits on the training clock, which the top
  // level runs for the cycle of a write
  assign bw_target_write = reg_we && reg_addr == AddrBwTarget;

  always_ff @(posedge ck_train or negedge rst_n) begin
    if (!rst_n) begin
      bw_target_q <= BW_TARGET;
    end else if (bw_target_write) begin
      bw_target_q <= reg_wdata[7:0];
    end
  end

  assign train     = train_q;
  assign track_en  = track_en_q;
  assign bw_target = bw_target_q;

  always_comb begin
    rdata_d = '0;
    unique case (reg_addr)
      AddrCtrl:     rdata_d = {14'd0, track_en_q, 1'b0};
      AddrStatus:   rdata_d = {tracking_lost, signal_lost, word_valid, locked, cause, state};
      AddrBwTarget: rdata_d = {8'd0, bw_target_q};
      AddrFront:    rdata_d = {3'd0, mute, vga, bw, idac};
      AddrThresh:   rdata_d = {1'b0, thl, 1'b0, thh};
      AddrMonitor:  rdata_d = {8'd0, thm};
      AddrErrors:   rdata_d = errors;
      AddrSteps:    rdata_d = steps;
      6'h08, 6'h09, 6'h0a, 6'h0b: rdata_d = {11'd0, trim_h[reg_addr[1:0]]};
      6'h0c, 6'h0d, 6'h0e, 6'h0f: rdata_d = {11'd0, trim_l[reg_addr[1:0]]};
      AddrTrimM:    rdata_d = {11'd0, trim_m};
      AddrLevels:   rdata_d = {level_bottom, level_top};
      6'h18, 6'h19, 6'h1a, 6'h1b, 6'h1c, 6'h1d, 6'h1e, 6'h1f:
        rdata_d = {6'd0, h2_full[reg_addr[2:0]], h2_valid[reg_addr[2:0]],
                   h2_valid[reg_addr[2:0]] ? h2_fraction[reg_addr[2:0]] : 8'hff};
      default:      rdata_d = '0;
    endcase
  end

  // read data is registered, so a read returns the addressed field one cycle later
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rdata_q <= '0;
    end else begin
      rdata_q <= rdata_d;
    end
  end

  assign reg_rdata = rdata_q;

endmodule
