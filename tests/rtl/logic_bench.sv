// Self-checking bench of sar_logic around the real-number model of the analog core.
`timescale 1ns/1ps

module logic_bench;
  import sar_weights_pkg::*;

  localparam real PERIOD = 250.0;
  localparam real VCM = 0.75;
  localparam real LSB = 3.0 / 1024.0;
  localparam int BANK_BITS = 192;
  localparam logic [1:0] MODE_CONVERT = 2'b00;
  localparam logic [1:0] MODE_RAW = 2'b01;
  localparam logic [1:0] MODE_LOAD = 2'b10;

  // Codes with the reset weights are also held to the input within the converter's 4 LSB, which
  // catches a wrong plate switched but leaves the model's own gain and offset alone.
  localparam real INPUT_TOLERANCE_LSB = 4.0;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic [1:0] tm = MODE_CONVERT;
  logic sdi = 1'b0;
  real  vip = VCM;
  real  vin = VCM;

  logic        comp_p, comp_n, smp, clkc, dv, sdo, word_done;
  logic [10:0] drive_p, drive_n;
  logic [9:0]  dout;
  logic [11:0] word;

  sar_logic dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .comp_p  (comp_p),
    .comp_n  (comp_n),
    .tm      (tm),
    .sdi     (sdi),
    .smp     (smp),
    .clkc    (clkc),
    .drive_p (drive_p),
    .drive_n (drive_n),
    .dout    (dout),
    .dv      (dv),
    .sdo     (sdo)
  );

  sar_analog_model core (
    .vip       (vip),
    .vin       (vin),
    .smp       (smp),
    .clkc      (clkc),
    .drive_p   (drive_p),
    .drive_n   (drive_n),
    .comp_p    (comp_p),
    .comp_n    (comp_n),
    .word      (word),
    .word_done (word_done)
  );

  always #(PERIOD / 2) clk = ~clk;

  // weight sets
  function automatic logic [BANK_BITS-1:0] scaled_weights(input int numerator, input int denominator);
    logic [BANK_BITS-1:0] value;
    for (int k = 0; k < 12; k++)
      value[k*16 +: 16] = 16'((int'(RESET_WEIGHTS[k*16 +: 16]) * numerator) / denominator);
    return value;
  endfunction

  localparam logic [BANK_BITS-1:0] LARGEST_WEIGHTS = {BANK_BITS{1'b1}};
  logic [BANK_BITS-1:0] weights_low = scaled_weights(7, 8);
  logic [BANK_BITS-1:0] weights_high = scaled_weights(9, 8);
  logic [BANK_BITS-1:0] weights_mid = scaled_weights(15, 16);

  // reference code: 512 + sum of (2Dk - 1) Wk, rounded half up and clipped
  function automatic int reference_code(input logic [11:0] decisions, input logic [BANK_BITS-1:0] weights);
    int sum;
    sum = 512 * 64;
    for (int k = 0; k < 12; k++)
      if (decisions[k])
        sum += int'(weights[k*16 +: 16]);
      else
        sum -= int'(weights[k*16 +: 16]);
    sum = (sum + 32) >>> 6;
    if (sum < 0) return 0;
    if (sum > 1023) return 1023;
    return sum;
  endfunction

  int failures = 0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %t: %s", $realtime, message);
  endtask

  // input levels in V, differential, one for each conversion
  real levels [$] = '{0.0112, -1.4371, 0.7263, -0.3318, 1.2209, -0.9025, 0.1837, -0.0451, 1.4432,
                      -1.1664, 0.5408, -0.6712, 0.9517, -0.2084, 0.3391, -1.3090, 1.0833};
  real  level_now = 0.0;
  int   level_index = 0;
  bit   overdrive = 1'b0;
  real  overdrive_level = 0.0;

  task automatic next_level();
    if (overdrive)
      level_now = overdrive_level;
    else begin
      level_now = levels[level_index % levels.size()];
      level_index++;
    end
    vip = VCM + level_now / 2.0;
    vin = VCM - level_now / 2.0;
  endtask

  // tester's view of the sequence, resynchronised at every rise of smp
  int   step = 0;
  bit   in_step = 1'b0;
  logic smp_last = 1'b0;
  logic [1:0] tm_at_edge = MODE_CONVERT;
  int   publishes = 0;
  event boundary;

  // expected bank
  logic [BANK_BITS-1:0] bank_expected = RESET_WEIGHTS;
  logic [BANK_BITS-1:0] staging_expected = '0;
  logic [BANK_BITS-1:0] conversion_weights = RESET_WEIGHTS;
  real  conversion_level = 0.0;
  bit   conversion_overdrive = 1'b0;
  int   shifted = 0;
  bit   load_ended = 1'b0;
  int   commits = 0;

  // decisions of the model
  logic [11:0] decided = '0;
  bit   decided_fresh = 1'b0;
  logic [11:0] readout_word = '0;
  bit   readout_valid = 1'b0;

  // counts that show the checks ran
  int   conversions_checked = 0;
  int   conversions_during_load = 0;
  int   readout_bits_checked = 0;
  int   flagged_publishes = 0;
  int   full_scale_high = 0;
  int   full_scale_low = 0;

  always @(posedge word_done) begin
    decided = word;
    decided_fresh = 1'b1;
  end

  always @(negedge rst_n) begin
    bank_expected = RESET_WEIGHTS;
    conversion_weights = RESET_WEIGHTS;
    shifted = 0;
    load_ended = 1'b0;
    publishes = 0;
    in_step = 1'b0;
    readout_valid = 1'b0;
  end

  // every falling edge: publish, commit and shift, as the tester sees them
  always @(negedge clk) begin
    tm_at_edge = tm;
    #1;
    if (!rst_n) begin
      smp_last = smp;
    end else begin
      if (smp && !smp_last) begin
        step = 0;
        in_step = 1'b1;
        publishes++;
        check_publish();

        if (load_ended && shifted > 0) begin
          if (shifted == BANK_BITS) begin
            bank_expected = staging_expected;
            commits++;
          end
          shifted = 0;
          load_ended = 1'b0;
        end
        next_level();
        conversion_weights = bank_expected;
        conversion_level = level_now;
        conversion_overdrive = overdrive;
        readout_valid = (publishes >= 2) && decided_fresh;
        readout_word = decided;
        decided_fresh = 1'b0;
        -> boundary;
      end else begin
        step++;
      end
      smp_last = smp;

      if (tm_at_edge == MODE_LOAD) begin
        staging_expected = {staging_expected[BANK_BITS-2:0], sdi};
        shifted++;
        load_ended = 1'b0;
      end else if (shifted > 0) begin
        load_ended = 1'b1;
      end
    end
  end

  task automatic check_publish();
    int expected;
    if (publishes <= 2) begin
      flagged_publishes++;
      if (dv !== 1'b0)
        fail($sformatf("dv high on publish %0d after reset", publishes));
      return;
    end
    if (dv !== 1'b1) begin
      fail($sformatf("dv low on publish %0d after reset", publishes));
      return;
    end
    if (!decided_fresh) begin
      fail("a publish without twelve decisions from the model");
      return;
    end

    expected = reference_code(decided, conversion_weights);
    conversions_checked++;
    if (shifted > 0)
      conversions_during_load++;
    if (dout !== 10'(expected))
      fail($sformatf("decisions %b gave %0d, the weights in use give %0d", decided, dout, expected));

    if (conversion_weights == LARGEST_WEIGHTS && decided == 12'hfff) begin
      full_scale_high++;
      if (dout !== 10'd1023)
        fail($sformatf("all ones with the largest weights read %0d", dout));
    end
    if (conversion_weights == LARGEST_WEIGHTS && decided == 12'h000) begin
      full_scale_low++;
      if (dout !== 10'd0)
        fail($sformatf("all zeros with the largest weights read %0d", dout));
    end

    if (conversion_weights == RESET_WEIGHTS && !conversion_overdrive) begin
      real ideal;
      ideal = 512.0 + conversion_level / LSB;
      if (ideal > 1023.0) ideal = 1023.0;
      if (ideal < 0.0) ideal = 0.0;
      if ($abs(real'(dout) - ideal) > INPUT_TOLERANCE_LSB)
        fail($sformatf("input %.4f V read %0d against %.1f", conversion_level, dout, ideal));
    end
  endtask

  // every rising edge: the tester samples sdo in the middle of the step
  always @(posedge clk) begin
    if (rst_n && in_step) begin
      if (tm_at_edge == MODE_RAW && step <= 11 && readout_valid) begin
        readout_bits_checked++;
        if (sdo !== readout_word[11 - step])
          fail($sformatf("sdo %b in step %0d, decision D%0d was %b", sdo, step, 11 - step,
                         readout_word[11 - step]));
      end else if ((tm_at_edge != MODE_RAW || step > 11) && sdo !== 1'b0) begin
        fail($sformatf("sdo high in step %0d in mode %b", step, tm_at_edge));
      end
      if (dv === 1'b1 && step != 0)
        fail($sformatf("dv high in step %0d", step));
    end
    if (!rst_n && dv !== 1'b0)
      fail("dv high during reset");
  end

  // tester actions, all on the rising edge
  task automatic conversions(input int count);
    repeat (count) @boundary;
  endtask

  task automatic wait_for_step(input int target);
    do @(posedge clk); while (!(in_step && step == target));
  endtask

  // shift a word, W11 first and each weight MSB first, starting in the given step
  task automatic load(input logic [BANK_BITS-1:0] value, input int bits, input int start_step);
    wait_for_step(start_step);
    for (int index = 0; index < bits; index++) begin
      if (index > 0)
        @(posedge clk);
      tm <= MODE_LOAD;
      sdi <= (index < BANK_BITS) ? value[BANK_BITS - 1 - index] : ~value[0];
    end
    @(posedge clk);
    tm <= MODE_CONVERT;
    sdi <= 1'b0;
  endtask

  // assert reset in a conversion and release it at an offset from a falling or rising edge
  task automatic reset_and_release(input bit from_falling, input real offset);
    wait_for_step(9);
    #40 rst_n = 1'b0;
    tm <= MODE_CONVERT;
    #700;
    if (from_falling) @(negedge clk); else @(posedge clk);
    if (offset < 0.0) #(PERIOD / 2.0 + offset); else #(offset);
    rst_n = 1'b1;
  endtask

  // release offsets in ns from a falling edge (first five) or a rising edge (next five)
  real offsets [10] = '{-3.0, -0.5, 0.0, 0.5, 3.0, -3.0, -0.5, 0.0, 0.5, 3.0};
  bit  from_falling [10] = '{1, 1, 1, 1, 1, 0, 0, 0, 0, 0};

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // power-up reset, then conversions with the reset weights and a raw read-out
    #5 rst_n = 1'b0;
    #1000 rst_n = 1'b1;
    conversions(8);
    @(posedge clk) tm <= MODE_RAW;
    conversions(4);
    @(posedge clk) tm <= MODE_CONVERT;
    conversions(1);

    // a whole word commits at the boundary after the load, and conversions go on meanwhile
    load(weights_low, 192, 0);
    conversions(4);

    // one bit short and one bit over are discarded, also when the 192nd bit enters just before
    // a boundary that the load runs through
    load(weights_high, 191, 3);
    conversions(3);
    load(weights_high, 193, 6);
    conversions(3);
    load(weights_high, 193, 7);
    conversions(3);

    // a load whose last bit enters in step 19 commits one conversion later
    load(weights_high, 192, 7);
    conversions(3);
    @(posedge clk) tm <= MODE_RAW;
    conversions(3);
    @(posedge clk) tm <= MODE_CONVERT;

    // largest weights with full-scale decisions saturate at both ends
    load(LARGEST_WEIGHTS, 192, 0);
    conversions(1);
    overdrive_level = 3.0;
    overdrive = 1'b1;
    conversions(3);
    overdrive_level = -3.0;
    conversions(3);
    overdrive = 1'b0;
    conversions(1);

    // reset in the middle of a load; a whole word after release still commits
    load(weights_mid, 192, 0);
    conversions(3);
    wait_for_step(2);
    for (int index = 0; index < 100; index++) begin
      if (index > 0)
        @(posedge clk);
      tm <= MODE_LOAD;
      sdi <= weights_high[BANK_BITS - 1 - index];
    end
    #40 rst_n = 1'b0;
    tm <= MODE_CONVERT;
    #700 rst_n = 1'b1;
    conversions(3);
    load(weights_low, 192, 1);
    conversions(3);

    // reset between the end of a whole load and its boundary
    load(weights_mid, 192, 0);
    wait_for_step(16);
    rst_n = 1'b0;
    #700 rst_n = 1'b1;
    conversions(4);

    // reset released around both clock edges
    foreach (offsets[trial]) begin
      reset_and_release(from_falling[trial], offsets[trial]);
      conversions(4);
    end
    #10;

    // the checks must have run
    if (commits != 5)
      fail($sformatf("%0d loads committed, 5 expected", commits));
    if (conversions_checked < 80)
      fail($sformatf("only %0d conversions checked", conversions_checked));
    if (conversions_during_load < 20)
      fail($sformatf("only %0d conversions checked during loads", conversions_during_load));
    if (readout_bits_checked < 60)
      fail($sformatf("only %0d raw bits checked on sdo", readout_bits_checked));
    if (full_scale_high == 0 || full_scale_low == 0)
      fail("no full-scale conversion with the largest weights");
    if (flagged_publishes < 26)
      fail($sformatf("only %0d publishes checked for dv low after reset", flagged_publishes));

    $display("checked %0d conversions (%0d during loads), %0d raw bits, %0d flagged publishes, %0d commits",
             conversions_checked, conversions_during_load, readout_bits_checked, flagged_publishes, commits);
    $display("failures = %0d", failures);
    $finish;
  end

  // a bench that hangs is a failed run
  initial begin
    #5ms;
    $display("logic bench timed out");
    $fatal(1);
  end

endmodule
