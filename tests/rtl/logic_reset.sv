// Reset test of sar_logic on the kit's cell models: outputs that stay unknown after reset.
`timescale 1ns/1ps

module logic_reset;

  localparam int INSTANCES = 7;
  localparam int OUTPUTS = 36;
  localparam real PERIOD = 250.0;
  localparam int SEQUENCE = INSTANCES - 1;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic comp_p = 1'b0;
  logic sdi = 1'b0;
  logic [15:0] pattern = 16'hace1;
  logic [1:0] mode [INSTANCES];
  logic [INSTANCES-1:0] cnv;
  wire  [INSTANCES*OUTPUTS-1:0] all_outputs;
  bit   [OUTPUTS-1:0] unknown [INSTANCES];
  bit   checking = 1'b0;
  int   samples = 0;

  always #(PERIOD / 2) clk = ~clk;

  // comparator decisions, serial data and cnv from a 16-bit LFSR, moved on the rising edge
  always @(posedge clk) begin
    pattern <= {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
    comp_p <= pattern[0];
    sdi <= pattern[7];
    cnv[SEQUENCE] <= pattern[3];
  end

  // one instance for each mode held fixed with cnv high, two held in idle with cnv low, and one
  // that walks through the modes with cnv from the LFSR
  for (genvar index = 0; index < INSTANCES; index++) begin : dut
    wire smp, clkc, dv, sdo;
    wire [10:0] drive_p, drive_n;
    wire [9:0] dout;

    sar_logic logic_core (
      .clk     (clk),
      .rst_n   (rst_n),
      .comp_p  (comp_p),
      .comp_n  (~comp_p),
      .tm      (mode[index]),
      .sdi     (sdi),
      .cnv     (cnv[index]),
      .smp     (smp),
      .clkc    (clkc),
      .drive_p (drive_p),
      .drive_n (drive_n),
      .dout    (dout),
      .dv      (dv),
      .sdo     (sdo)
    );

    assign all_outputs[index*OUTPUTS +: OUTPUTS] = {smp, clkc, drive_p, drive_n, dout, dv, sdo};
  end

  function automatic string output_name(input int position);
    if (position == 35) return "smp";
    if (position == 34) return "clkc";
    if (position >= 23) return $sformatf("drive_p[%0d]", position - 23);
    if (position >= 12) return $sformatf("drive_n[%0d]", position - 12);
    if (position >= 2) return $sformatf("dout[%0d]", position - 2);
    if (position == 1) return "dv";
    return "sdo";
  endfunction

  function automatic string instance_name(input int index);
    if (index == SEQUENCE) return "walking through the modes with cnv at random";
    return $sformatf("in mode %b with cnv held %0d", mode[index], cnv[index]);
  endfunction

  // ten samples a clock, none on an edge
  // Each bit is compared with 0 and 1, because Icarus 13 gives $isunknown of a variable bit select
  // as 1 whatever its value.
  initial begin
    logic value;
    $timeformat(-9, 1, " ns", 0);
    #13;
    forever begin
      if (checking) begin
        samples++;
        for (int index = 0; index < INSTANCES; index++)
          for (int position = 0; position < OUTPUTS; position++) begin
            value = all_outputs[index*OUTPUTS + position];
            if (!unknown[index][position] && value !== 1'b0 && value !== 1'b1) begin
              unknown[index][position] = 1'b1;
              $display("unknown %s of the instance %s at %t", output_name(position),
                       instance_name(index), $realtime);
            end
          end
      end
      #(PERIOD / 10);
    end
  end

  initial begin
    int count;

    mode[0] = 2'b00;
    mode[1] = 2'b01;
    mode[2] = 2'b10;
    mode[3] = 2'b11;
    mode[4] = 2'b00;
    mode[5] = 2'b01;
    mode[SEQUENCE] = 2'b00;
    cnv[SEQUENCE-1:0] = 6'b001111;

    // power up with every flop unknown and reset asserted before the first clock edge, so a flop
    // that reset misses cannot be cleared by clocking in an unknown reset
    #1 rst_n = 1'b0;
    #1 checking = 1'b1;
    repeat (3) @(posedge clk);
    #40 rst_n = 1'b1;

    // convert, load a whole word, read raw bits, then start a load that reset cuts short
    repeat (60) @(posedge clk);
    mode[SEQUENCE] <= 2'b10;
    repeat (192) @(posedge clk);
    mode[SEQUENCE] <= 2'b00;
    repeat (40) @(posedge clk);
    mode[SEQUENCE] <= 2'b01;
    repeat (40) @(posedge clk);
    mode[SEQUENCE] <= 2'b11;
    repeat (20) @(posedge clk);
    mode[SEQUENCE] <= 2'b10;
    repeat (50) @(posedge clk);

    #30 rst_n = 1'b0;
    repeat (2) @(negedge clk);
    #60 rst_n = 1'b1;
    repeat (20) @(posedge clk);
    mode[SEQUENCE] <= 2'b00;
    repeat (60) @(posedge clk);
    checking = 1'b0;

    count = 0;
    foreach (unknown[index])
      count += $countones(unknown[index]);
    $display("checked %0d outputs of %0d instances at %0d instants", OUTPUTS, INSTANCES, samples);
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
