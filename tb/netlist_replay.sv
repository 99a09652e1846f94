`timescale 1ns/1ps

module netlist_replay;
  logic ck200 = 1'b0;
  logic ck100 = 1'b0;
  logic rst_n = 1'b1;
  logic [15:0] d = '0;
  logic [3:0] mon = '0;
  logic [5:0] reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic reg_we = 1'b0;

  wire [6:0] idac, thh, thl;
  wire [2:0] bw;
  wire [1:0] vga;
  wire mute;
  wire [7:0] thm;
  wire [4:0] trim_h0, trim_h1, trim_h2, trim_h3, trim_l0, trim_l1, trim_l2, trim_l3, trim_m;
  wire [31:0] word;
  wire word_valid;
  wire [15:0] reg_rdata;

  sinduo_logic logic_under_test (
    .ck200, .ck100, .rst_n, .d, .mon,
    .idac, .bw, .vga, .mute, .thh, .thl, .thm,
    .trim_h0, .trim_h1, .trim_h2, .trim_h3, .trim_l0, .trim_l1, .trim_l2, .trim_l3, .trim_m,
    .word, .word_valid,
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata
  );

  wire [79:0] codes = {trim_m, trim_l3, trim_l2, trim_l1, trim_l0, trim_h3, trim_h2, trim_h1, trim_h0,
                       thm, thl, thh, mute, vga, bw, idac};

  string stimulus_file, response_file, activity_file;
  int stimulus, response, fields;
  longint stop, line;
  logic [2:0] levels;
  logic [42:0] inputs;

  // one recorded line every 2.5 ns, with its clock levels at the start and its inputs 1 ns later
  // outputs are written just before the inputs change, since no output follows an input combinationally
  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_file) || !$value$plusargs("response=%s", response_file)
        || !$value$plusargs("activity=%s", activity_file) || !$value$plusargs("stop=%d", stop))
      $fatal(1, "replay needs +stimulus=, +response=, +activity= and +stop=");
    stimulus = $fopen(stimulus_file, "r");
    response = $fopen(response_file, "w");
    if (stimulus == 0 || response == 0) $fatal(1, "replay cannot open its files");
    $dumpfile(activity_file);
    $dumpvars(0, logic_under_test);

    // reset asserted after time 0, since the cells' reset flops act on its edge, and held with the
    // clocks stopped where they are at release
    fields = $fscanf(stimulus, "%b %b %h %h %h %h\n", levels, inputs[42], inputs[41:36], inputs[35:20],
                     inputs[19:16], inputs[15:0]);
    ck200 = levels[2];
    ck100 = levels[1];
    #1;
    rst_n = 1'b0;
    #19;

    for (line = 0; line < stop; line++) begin
      if (line > 0)
        fields = $fscanf(stimulus, "%b %b %h %h %h %h\n", levels, inputs[42], inputs[41:36], inputs[35:20],
                         inputs[19:16], inputs[15:0]);
      if (fields != 6) $fatal(1, "stimulus ends or is garbled at line %0d", line + 1);
      ck200 = levels[2];
      ck100 = levels[1];
      #1;
      $fwrite(response, "%h %h %h %b\n", codes, reg_rdata, word, word_valid);
      rst_n = levels[0];
      {reg_we, reg_addr, reg_wdata, mon, d} = inputs;
      #1.5;
    end
    $fclose(response);
    $finish;
  end
endmodule

// The kit's sequential primitives update at once under Verilator, so a register chain clocked by one
// edge shifts through in a single cycle. These modules take their place with nonblocking updates.
module sky130_fd_sc_hd__udp_dff$P (output logic Q, input logic D, CLK);
  always_ff @(posedge CLK) Q <= D;
endmodule

module sky130_fd_sc_hd__udp_dff$PR (output logic Q, input logic D, CLK, RESET);
  always_ff @(posedge CLK or posedge RESET) Q <= RESET ? 1'b0 : D;
endmodule

module sky130_fd_sc_hd__udp_dff$PS (output logic Q, input logic D, CLK, SET);
  always_ff @(posedge CLK or posedge SET) Q <= SET ? 1'b1 : D;
endmodule

module sky130_fd_sc_hd__udp_dff$NSR (output logic Q, input logic SET, RESET, CLK_N, D);
  always_ff @(posedge CLK_N or posedge SET or posedge RESET) Q <= SET ? 1'b1 : RESET ? 1'b0 : D;
endmodule

module sky130_fd_sc_hd__udp_dlatch$P (output logic Q, input logic D, GATE);
  always_latch if (GATE) Q <= D;
endmodule

module sky130_fd_sc_hd__udp_dlatch$lP (output logic Q, input logic D, GATE);
  always_latch if (GATE) Q <= D;
endmodule

module sky130_fd_sc_hd__udp_dlatch$PR (output logic Q, input logic D, GATE, RESET);
  always_latch if (RESET) Q <= 1'b0; else if (GATE) Q <= D;
endmodule
