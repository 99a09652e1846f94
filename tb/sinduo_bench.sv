`timescale 1ns/1ps

module sinduo_bench #(
  parameter int unsigned SETTLE = 8
);
  localparam int BLOCK = 4096;
  localparam int ENTRY = 24;
  localparam int CODE_BITS = 80;
  localparam int LATENCY = 2;
  localparam int CAPTURE = 256;

  logic ck200 = 1'b0;
  logic ck100 = 1'b0;
  logic rst_n = 1'b1;
  logic clocks_on = 1'b0;

  logic [15:0] d = '0;
  logic [3:0] mon = '0;
  logic [5:0] reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic reg_we = 1'b0;
  wire [15:0] reg_rdata;

  wire [6:0] idac, thh, thl;
  wire [2:0] bw;
  wire [1:0] vga;
  wire mute;
  wire [7:0] thm;
  wire [4:0] trim_h0, trim_h1, trim_h2, trim_h3, trim_l0, trim_l1, trim_l2, trim_l3, trim_m;
  wire [31:0] word;
  wire word_valid;

  sinduo_logic #(
    .SETTLE (SETTLE)
  ) logic_under_test (
    .ck200, .ck100, .rst_n, .d, .mon,
    .idac, .bw, .vga, .mute, .thh, .thl, .thm,
    .trim_h0, .trim_h1, .trim_h2, .trim_h3, .trim_l0, .trim_l1, .trim_l2, .trim_l3, .trim_m,
    .word, .word_valid,
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata
  );

  wire [CODE_BITS-1:0] codes = {trim_m, trim_l3, trim_l2, trim_l1, trim_l0, trim_h3, trim_h2, trim_h1, trim_h0,
                                thm, thl, thh, mute, vga, bw, idac};
  wire [CODE_BITS+16+32+1-1:0] outputs = {codes, reg_rdata, word, word_valid};

  // rst clears the divider flops at its next input edge, and its output buffers
  // invert them, so both clocks stop high while rst_n is low
  always #2.5 begin
    if (clocks_on) begin
      if (!rst_n) begin
        ck200 = 1'b1;
        ck100 = 1'b1;
      end else begin
        ck200 = ~ck200;
        if (ck200) ck100 = ~ck100;
      end
    end
  end

  // lane samples, played from blocks that the model computes for fixed codes
  logic [ENTRY-1:0] lane_block [0:BLOCK-1];
  string block_file = "lane_block.hex";
  logic [CODE_BITS-1:0] block_codes = '0;
  int unsigned length = 0;
  int unsigned index = 0;
  longint unsigned fetched = 0;
  logic request = 1'b0;
  logic loaded = 1'b0;
  logic [19:0] stage [0:LATENCY-1];

  initial for (int k = 0; k < LATENCY; k++) stage[k] = '0;

  always @(negedge ck200) begin
    {mon, d} <= stage[LATENCY-1];
    for (int k = 1; k < LATENCY; k++) stage[k] <= stage[k-1];
    if (index < length && codes === block_codes) begin
      stage[0] <= lane_block[index][19:0];
      index <= index + 1;
      fetched <= fetched + 1;
    end else begin
      request <= ~request;
    end
  end

  // the model answers a request within the same time step
  always @(loaded) begin
    $readmemh(block_file, lane_block, 0, length - 1);
    stage[0] = lane_block[0][19:0];
    index = 1;
    fetched = fetched + 1;
  end

  // words after lock, handed over in groups
  logic capture_on = 1'b0;
  longint unsigned ck100_cycles = 0;
  logic [32:0] captured [0:CAPTURE-1];
  longint unsigned capture_first = 0;
  int unsigned capture_count = 0;
  logic capture_full = 1'b0;

  always @(posedge ck100) begin
    ck100_cycles <= ck100_cycles + 1;
    if (capture_on) begin
      if (capture_count == 0) capture_first <= ck100_cycles;
      captured[capture_count] <= {word_valid, word};
      capture_count <= capture_count == CAPTURE - 1 ? 0 : capture_count + 1;
      if (capture_count == CAPTURE - 1) capture_full <= ~capture_full;
    end
  end

  // inputs and outputs on every ck200 edge from reset release, kept for a replay of the netlist
  string record_file;
  int record = 0;

  initial if ($value$plusargs("record=%s", record_file)) record = $fopen(record_file, "w");

  always @(posedge rst_n or ck200)
    if (record != 0 && rst_n)
      $fstrobe(record, "%b%b%b %b %h %h %h %h %h %h %h %b", ck200, ck100, rst_n, reg_we, reg_addr, reg_wdata, mon, d,
               codes, reg_rdata, word, word_valid);
endmodule
