// Mode-00 activity of the routed sar_logic for its power report, at 200 kS/s, with cnv pulses, or in idle
`timescale 1ns/1ps

module sar_logic_activity_tb;
  import sar_weights_pkg::*;

  localparam real PERIOD = 250.0;
  localparam int STEPS = 20;
  localparam int WARMUP = 3;
  localparam real DECISION_DELAY = 25.0;
  localparam real PI = 3.141592653589793;

  // record, overridden with -P
  // CNV_PERIOD of 0 holds cnv high; otherwise cnv is a one-clock pulse every CNV_PERIOD clocks.
  // IDLE_CLOCKS above 0 records that many clocks of idle after the conversions instead.
  parameter int CONVERSIONS = 16;
  parameter int CYCLES = 7;
  parameter int CNV_PERIOD = 0;
  parameter int IDLE_CLOCKS = 0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        comp_p = 1'b0;
  logic        comp_n = 1'b0;
  logic [1:0]  tm = 2'b00;
  logic        sdi = 1'b0;
  logic        cnv = CNV_PERIOD == 0;
  wire         smp;
  wire         clkc;
  wire  [10:0] drive_p;
  wire  [10:0] drive_n;
  wire  [9:0]  dout;
  wire         dv;
  wire         sdo;

  sar_logic dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .comp_p  (comp_p),
    .comp_n  (comp_n),
    .tm      (tm),
    .sdi     (sdi),
    .cnv     (cnv),
    .smp     (smp),
    .clkc    (clkc),
    .drive_p (drive_p),
    .drive_n (drive_n),
    .dout    (dout),
    .dv      (dv),
    .sdo     (sdo)
  );

  always #(PERIOD / 2) clk = ~clk;

  // ideal comparator on a -1 dBFS sine
  // It decides on the residue left by the reset weights, in LSB, 25 ns after each clkc edge, and
  // holds its decision until the next one, as the comparator's latch does.
  int  conversion = 0;
  int  bit_index;
  real residue;
  int  expected_sum;

  function automatic int weight(int index);
    return int'(RESET_WEIGHTS[index*16 +: 16]);
  endfunction

  always @(negedge smp) begin
    residue = 0.891 * 512.0 * $sin(2.0 * PI * CYCLES * conversion / CONVERSIONS);
    bit_index = 11;
    expected_sum = 512 * 64;
    conversion = conversion + 1;
  end

  always @(posedge clkc) begin
    #(DECISION_DELAY);
    comp_p = residue > 0.0;
    comp_n = !comp_p;
    if (bit_index >= 0) begin
      residue = comp_p ? residue - weight(bit_index) / 64.0 : residue + weight(bit_index) / 64.0;
      expected_sum = comp_p ? expected_sum + weight(bit_index) : expected_sum - weight(bit_index);
      bit_index = bit_index - 1;
    end
  end

  // codes against the same weighted sum
  // The gate-level flops update in no set order at an edge, so dout is read 1 ns after dv rises.
  int checked = 0;
  int mismatches = 0;
  int expected_code;

  always @(posedge dv) begin
    #1;
    expected_code = (expected_sum + 32) >>> 6;
    if (expected_code < 0)
      expected_code = 0;
    else if (expected_code > 1023)
      expected_code = 1023;
    checked = checked + 1;
    if (dout !== 10'(expected_code))
      mismatches = mismatches + 1;
  end

  // cnv pulses from the first rising edge after reset
  event pulse;

  initial begin
    if (CNV_PERIOD > 0) begin
      @(posedge rst_n);
      forever begin
        @(posedge clk);
        cnv <= 1'b1;
        -> pulse;
        @(posedge clk);
        cnv <= 1'b0;
        repeat (CNV_PERIOD - 2) @(posedge clk);
      end
    end
  end

  // what the record holds
  bit recording = 1'b0;
  int starts = 0;
  int publishes = 0;
  int dv_falls = 0;
  int record_clocks = 0;

  always @(posedge smp) if (recording) starts = starts + 1;
  always @(posedge dv) if (recording) publishes = publishes + 1;
  always @(negedge dv) if (recording) dv_falls = dv_falls + 1;
  always @(posedge clk) if (recording) record_clocks = record_clocks + 1;

  // reset released inside a high phase, record whole periods after the warm-up
  // A record ends one picosecond past its last edge, so that it ends on a timestamp.
  initial begin
    #(10 * PERIOD + 60.0);
    rst_n = 1'b1;
    repeat (WARMUP) @(negedge smp);

    if (IDLE_CLOCKS > 0) begin
      // idle from the rising edge after the last publish, dv still high
      @(posedge clk);
      cnv <= 1'b0;
      @(posedge dv);
      @(posedge clk);
      #0.001;
      $dumpfile("activity.vcd");
      $dumpvars(2, dut);
      recording = 1'b1;
      #(IDLE_CLOCKS * PERIOD);
    end else if (CNV_PERIOD > 0) begin
      @pulse;
      #0.001;
      $dumpfile("activity.vcd");
      $dumpvars(2, dut);
      recording = 1'b1;
      #(CONVERSIONS * CNV_PERIOD * PERIOD);
    end else begin
      $dumpfile("activity.vcd");
      $dumpvars(2, dut);
      recording = 1'b1;
      #(CONVERSIONS * STEPS * PERIOD + 0.001);
    end

    recording = 1'b0;
    $dumpflush;
    $display("record_clocks = %0d", record_clocks);
    $display("conversions = %0d", starts);
    $display("publishes = %0d", publishes);
    $display("dv_falls = %0d", dv_falls);
    $display("codes_checked = %0d", checked);
    $display("code_mismatches = %0d", mismatches);
    $finish;
  end

endmodule
