// Self-check of sar_logic against an ideal array whose steps equal the reset weights.
`timescale 1ns/1ps

module tb_sar_logic;
  import sar_weights_pkg::*;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic comp_p = 1'b0;
  logic [10:0] drive_p, drive_n;
  logic [9:0] dout;
  logic smp, clkc, dv, sdo;

  sar_logic dut (
    .clk(clk), .rst_n(rst_n), .comp_p(comp_p), .comp_n(~comp_p), .tm(2'b00), .sdi(1'b0), .cnv(1'b1),
    .smp(smp), .clkc(clkc), .drive_p(drive_p), .drive_n(drive_n), .dout(dout), .dv(dv), .sdo(sdo)
  );

  always #125 clk = ~clk;

  real levels [0:9] = '{-600.0, -511.3, -200.25, -3.7, 0.2, 0.9, 77.7, 300.1, 511.4, 600.0};

  // reset releases, in ns from a falling edge (first five) or a rising edge (next four), and one
  // in the middle of a high phase
  real offsets [0:9] = '{-3.0, -0.5, 0.0, 0.5, 3.0, -3.0, -0.5, 0.5, 3.0, 60.0};
  bit  from_falling [0:9] = '{1, 1, 1, 1, 1, 0, 0, 0, 0, 0};

  real input_lsb = 0.0;
  real held;
  integer level_index = 0;
  integer failures = 0;
  integer published = 0;
  integer valid_seen = 0;
  integer expected_valid = 0;

  function automatic real step_of(input integer capacitor);
    step_of = RESET_WEIGHTS[(capacitor + 1) * 16 +: 16] / 64.0;
  endfunction

  function automatic real residue();
    real value = held;
    for (int k = 0; k < 11; k++) begin
      if (drive_p[k]) value -= step_of(k);
      if (drive_n[k]) value += step_of(k);
    end
    return value;
  endfunction

  // ideal comparator
  always @(posedge clkc) comp_p <= (residue() > 0.0);

  // a new level each sampling phase, held on the falling edge of smp
  always @(posedge smp) begin
    input_lsb = levels[level_index % 10];
    level_index++;
  end
  always @(negedge smp) held = input_lsb;

  // each publish against the value held by the conversion just finished
  always @(negedge clk) begin
    #1;
    if (rst_n && smp && dut.step == 5'd0) begin
      published++;
      if (published <= 2 && dv) begin
        $display("FAIL dv raised on publish %0d after reset at %0t", published, $time);
        failures++;
      end
      if (published > 2) begin
        real expected;
        if (!dv) begin
          $display("FAIL dv low on publish %0d at %0t", published, $time);
          failures++;
        end
        expected = 512.0 + held;
        if (expected > 1023.0) expected = 1023.0;
        if (expected < 0.0) expected = 0.0;
        if ($abs(dout - expected) > 1.0) begin
          $display("FAIL input %f gave %0d, expected %f", held, dout, expected);
          failures++;
        end
        valid_seen++;
      end
    end
  end

  always @(posedge clk) if ($time > 10 && ^{smp, clkc, drive_p, drive_n, dout, dv, sdo} === 1'bx) begin
    $display("FAIL unknown output at %0t", $time);
    failures++;
  end

  // sdo stays low outside the read-out mode
  always @(posedge clk) if ($time > 10 && sdo !== 1'b0) begin
    $display("FAIL sdo high in mode 00 at %0t", $time);
    failures++;
  end

  // the weight registers' gated clocks stay still in mode 00
  always @(negedge dut.staging_clk or negedge dut.count_clk or negedge dut.bank_clk)
    if ($time > 10) begin
      $display("FAIL a weight register clocked in mode 00 at %0t", $time);
      failures++;
    end

  // dv must fall with reset and stay low through it
  always @(negedge clk) if (!rst_n && dv) begin
    $display("FAIL dv high during reset at %0t", $time);
    failures++;
  end

  // Assert reset in the middle of a conversion, then release it at an offset from a clock edge.
  task automatic reset_and_release(input bit falling, input real offset);
    repeat (7) @(negedge clk);
    #40 rst_n = 1'b0;
    published = 0;
    #700;
    if (falling) @(negedge clk); else @(posedge clk);
    if (offset < 0.0) #(250.0 + offset); else #(offset);
    rst_n = 1'b1;
  endtask

  initial begin
    #5 rst_n = 1'b0;
    #1000 rst_n = 1'b1;

    // ten levels after the first reset
    wait (published == 12);
    expected_valid += 10;

    foreach (offsets[trial]) begin
      reset_and_release(from_falling[trial], offsets[trial]);
      wait (published == 5);
      expected_valid += 3;
    end
    #10;

    if (valid_seen != expected_valid) begin
      $display("FAIL %0d codes checked, expected %0d", valid_seen, expected_valid);
      failures++;
    end
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
