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
  logic cnv = 1'b1;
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
    .cnv     (cnv),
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

  // the reset weights as a load one bit late leaves them: every weight halved, with the LSB of
  // the weight above in its own MSB
  localparam logic [BANK_BITS-1:0] LATE_WEIGHTS = {1'b0, RESET_WEIGHTS[BANK_BITS-1:1]};

  // weighted sum of the decisions in 1/64 LSB from the 512 start, and its code rounded half up
  // and clipped
  function automatic int weighted_sum(input logic [11:0] decisions, input logic [BANK_BITS-1:0] weights);
    int sum;
    sum = 512 * 64;
    for (int k = 0; k < 12; k++)
      if (decisions[k])
        sum += int'(weights[k*16 +: 16]);
      else
        sum -= int'(weights[k*16 +: 16]);
    return sum;
  endfunction

  function automatic int reference_code(input logic [11:0] decisions, input logic [BANK_BITS-1:0] weights);
    int sum;
    sum = (weighted_sum(decisions, weights) + 32) >>> 6;
    if (sum < 0) return 0;
    if (sum > 1023) return 1023;
    return sum;
  endfunction

  int failures = 0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %t: %s", $realtime, message);
  endtask

  // input levels in V, differential, one for each conversion, unless a ramp is queued
  real levels [$] = '{0.0112, -1.4371, 0.7263, -0.3318, 1.2209, -0.9025, 0.1837, -0.0451, 1.4432,
                      -1.1664, 0.5408, -0.6712, 0.9517, -0.2084, 0.3391, -1.3090, 1.0833};
  real  ramp [$];
  real  level_now = 0.0;
  int   level_index = 0;
  bit   overdrive = 1'b0;
  real  overdrive_level = 0.0;

  task automatic next_level();
    if (overdrive)
      level_now = overdrive_level;
    else if (ramp.size() > 0)
      level_now = ramp.pop_front();
    else begin
      level_now = levels[level_index % levels.size()];
      level_index++;
    end
    vip = VCM + level_now / 2.0;
    vin = VCM - level_now / 2.0;
  endtask

  // tester's view of the sequence, resynchronised at every rise of smp
  // The logic leaves reset at the third or fourth falling edge after rst_n rises, so the tester
  // holds it to the cnv rule from the fifth edge on.
  localparam int SETTLE_EDGES = 4;
  int   step = 0;
  bit   converting = 1'b0;
  int   awake_edges = 0;
  logic smp_last = 1'b0;
  logic [1:0] tm_at_edge = MODE_CONVERT;
  logic [1:0] tm_captured = MODE_CONVERT;
  logic cnv_at_edge = 1'b1;
  logic cnv_captured = 1'b1;
  bit   published = 1'b0;
  int   started = 0;
  int   conversion_number = 0;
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
  bit   idle_commit_fresh = 1'b0;
  bit   conversion_after_idle_commit = 1'b0;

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
  int   starts_checked = 0;
  int   idle_clocks_checked = 0;
  int   idle_commits = 0;
  int   idle_discards = 0;
  int   checked_after_idle_commit = 0;
  int   late_checked = 0;
  int   late_beyond_18_bits = 0;
  int   late_full_scale_high = 0;
  int   late_full_scale_low = 0;
  int   late_ramp_falls = 0;
  int   late_last_code = -1;

  // counts over a window that a case opens
  int   window_starts = 0;
  int   window_starts_checked = 0;
  int   window_publishes = 0;
  int   window_dv_clocks = 0;
  int   window_idle_clocks = 0;

  task automatic open_window();
    window_starts = 0;
    window_starts_checked = 0;
    window_publishes = 0;
    window_dv_clocks = 0;
    window_idle_clocks = 0;
  endtask

  always @(posedge word_done) begin
    decided = word;
    decided_fresh = 1'b1;
  end

  always @(negedge rst_n) begin
    bank_expected = RESET_WEIGHTS;
    conversion_weights = RESET_WEIGHTS;
    shifted = 0;
    load_ended = 1'b0;
    idle_commit_fresh = 1'b0;
    started = 0;
    converting = 1'b0;
    published = 1'b0;
    readout_valid = 1'b0;
  end

  // every falling edge: publish, commit, start and shift, as the tester sees them
  // A conversion is published at the first edge that finds step 19 after it. Every edge that
  // finds step 19, in idle too, may commit a load, and starts a conversion if cnv was high at the
  // edge before, when the capture flop took it.
  always @(negedge clk) begin
    bit at_last_step;
    bit rose;
    tm_captured = tm_at_edge;
    cnv_captured = cnv_at_edge;
    tm_at_edge = tm;
    cnv_at_edge = cnv;
    #1;
    published = 1'b0;
    if (!rst_n) begin
      smp_last = smp;
      awake_edges = 0;
    end else begin
      awake_edges++;
      at_last_step = !converting || step == 19;
      rose = smp && !smp_last;

      if (converting && step == 19) begin
        converting = 1'b0;
        published = 1'b1;
        check_publish();
      end

      if (at_last_step && load_ended && shifted > 0) begin
        if (shifted == BANK_BITS) begin
          bank_expected = staging_expected;
          commits++;
          if (!rose) begin
            idle_commits++;
            idle_commit_fresh = 1'b1;
          end
        end else if (!rose) begin
          idle_discards++;
        end
        shifted = 0;
        load_ended = 1'b0;
      end

      if (awake_edges > SETTLE_EDGES) begin
        if (rose && !at_last_step)
          fail($sformatf("smp rose in step %0d", step + 1));
        else if (rose && !cnv_captured)
          fail("smp rose at step 19 with cnv low at the edge before");
        else if (!rose && at_last_step && cnv_captured)
          fail("no start at step 19 with cnv high at the edge before");
        else if (rose) begin
          starts_checked++;
          window_starts_checked++;
        end
      end

      if (rose) begin
        step = 0;
        converting = 1'b1;
        started++;
        window_starts++;
        conversion_number = started;
        next_level();
        conversion_weights = bank_expected;
        conversion_level = level_now;
        conversion_overdrive = overdrive;
        conversion_after_idle_commit = idle_commit_fresh;
        idle_commit_fresh = 1'b0;
        readout_valid = (started >= 2) && decided_fresh;
        readout_word = decided;
        decided_fresh = 1'b0;
        -> boundary;
      end else if (converting) begin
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
    int sum;
    if (conversion_number == 1) begin
      flagged_publishes++;
      if (dv !== 1'b0)
        fail("dv high on the first conversion after reset");
      return;
    end
    if (dv !== 1'b1) begin
      fail($sformatf("dv low on conversion %0d after reset", conversion_number));
      return;
    end
    window_publishes++;
    if (!decided_fresh) begin
      fail("a publish without twelve decisions from the model");
      return;
    end

    expected = reference_code(decided, conversion_weights);
    conversions_checked++;
    if (shifted > 0)
      conversions_during_load++;
    if (conversion_after_idle_commit)
      checked_after_idle_commit++;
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

    // sums that an 18-bit accumulator would wrap
    if (conversion_weights == LATE_WEIGHTS) begin
      late_checked++;
      sum = weighted_sum(decided, conversion_weights);
      if (sum >= 2 ** 17 || sum < -(2 ** 17))
        late_beyond_18_bits++;
      if (late_last_code >= 0 && int'(dout) < late_last_code)
        late_ramp_falls++;
      late_last_code = int'(dout);
      if (decided == 12'hfff) begin
        late_full_scale_high++;
        if (dout !== 10'd1023)
          fail($sformatf("all ones with the weights of a late load read %0d", dout));
      end
      if (decided == 12'h000) begin
        late_full_scale_low++;
        if (dout !== 10'd0)
          fail($sformatf("all zeros with the weights of a late load read %0d", dout));
      end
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

  // every rising edge: the tester samples sdo and dv in the middle of the step
  // sdo follows tm as the capture flop took it at the falling edge before the one that set sdo.
  always @(posedge clk) begin
    if (rst_n) begin
      if (converting && tm_captured == MODE_RAW && step <= 11 && readout_valid) begin
        readout_bits_checked++;
        if (sdo !== readout_word[11 - step])
          fail($sformatf("sdo %b in step %0d, decision D%0d was %b", sdo, step, 11 - step,
                         readout_word[11 - step]));
      end else if ((!converting || tm_captured != MODE_RAW || step > 11) && sdo !== 1'b0) begin
        if (converting)
          fail($sformatf("sdo high in step %0d in mode %b", step, tm_captured));
        else
          fail($sformatf("sdo high in idle in mode %b", tm_captured));
      end
      if (dv === 1'b1) begin
        window_dv_clocks++;
        if (!published) begin
          if (converting)
            fail($sformatf("dv high in step %0d", step));
          else
            fail("dv high in idle");
        end
      end
    end
    if (!rst_n && dv !== 1'b0)
      fail("dv high during reset");
  end

  // in idle, the sampling switches and the comparator clock stay low and the drivers hold
  // The drivers keep the last conversion's decisions until sampling starts, so they must not move
  // in idle, and no plate may be driven from both sides.
  logic [10:0] idle_drive_p = '0;
  logic [10:0] idle_drive_n = '0;
  bit   idle_before = 1'b0;

  always @(posedge clk) begin
    #2;
    if (rst_n && !converting) begin
      idle_clocks_checked++;
      window_idle_clocks++;
      if (smp !== 1'b0 || clkc !== 1'b0)
        fail($sformatf("idle with smp %b, clkc %b", smp, clkc));
      if ((drive_p & drive_n) !== '0)
        fail($sformatf("idle with drive_p %b and drive_n %b on one plate", drive_p, drive_n));
      if (idle_before && (drive_p !== idle_drive_p || drive_n !== idle_drive_n))
        fail($sformatf("drivers moved in idle from %b %b to %b %b", idle_drive_p, idle_drive_n,
                       drive_p, drive_n));
      idle_drive_p = drive_p;
      idle_drive_n = drive_n;
    end
    idle_before = rst_n && !converting;
  end

  // tester actions, all on the rising edge
  task automatic conversions(input int count);
    repeat (count) @boundary;
  endtask

  task automatic wait_for_step(input int target);
    do @(posedge clk); while (!(converting && step == target));
  endtask

  task automatic wait_for_idle();
    do @(posedge clk); while (converting || awake_edges <= SETTLE_EDGES);
  endtask

  // shift a word, W11 first and each weight MSB first; a late word has sdi one clock behind tm
  task automatic shift_word(input logic [BANK_BITS-1:0] value, input int bits, input bit late = 1'b0);
    for (int index = 0; index < bits; index++) begin
      if (index > 0)
        @(posedge clk);
      tm <= MODE_LOAD;
      if (late)
        sdi <= (index == 0) ? 1'b0 : value[BANK_BITS - index];
      else
        sdi <= (index < BANK_BITS) ? value[BANK_BITS - 1 - index] : ~value[0];
    end
    @(posedge clk);
    tm <= MODE_CONVERT;
    sdi <= 1'b0;
  endtask

  // a load that starts in the given step of a conversion
  task automatic load(input logic [BANK_BITS-1:0] value, input int bits, input int start_step);
    wait_for_step(start_step);
    shift_word(value, bits);
  endtask

  // let the conversion in flight end, then idle
  task automatic stop_converting();
    @(posedge clk) cnv <= 1'b0;
    wait_for_idle();
  endtask

  // the tester must count this many starts in the window within 100 clocks
  task automatic wait_for_starts(input int count);
    int clocks;
    clocks = 0;
    while (window_starts < count && clocks < 100) begin
      @(posedge clk);
      clocks++;
    end
    if (window_starts < count)
      fail($sformatf("%0d starts after a cnv pulse, %0d expected", window_starts, count));
  endtask

  // one-clock cnv pulses, the first at the next rising edge
  task automatic pulse_cnv(input int count, input int period);
    for (int pulse = 0; pulse < count; pulse++) begin
      @(posedge clk) cnv <= 1'b1;
      @(posedge clk) cnv <= 1'b0;
      if (pulse < count - 1)
        repeat (period - 2) @(posedge clk);
    end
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

  // one-clock cnv pulse periods, and pulses at each
  int  pulse_periods [4] = '{20, 21, 33, 4000};
  int  pulse_counts [4] = '{8, 8, 8, 3};

  initial begin
    int flagged_before;
    int checked_before;
    int idle_dv_clocks;
    int idle_window_clocks;
    int idle_window_publishes;
    int cnv_low_reset_flagged;
    int cnv_low_reset_checked;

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

    // the reset weights loaded one bit late, then a ramp from below to above full scale
    // Their sums reach 245997 and -180461, beyond 18 bits, and every code must still be the
    // clipped sum.
    wait_for_step(0);
    shift_word(RESET_WEIGHTS, 192, 1'b1);
    conversions(2);
    for (int index = 0; index <= 40; index++)
      ramp.push_back(-3.0 + 6.0 * index / 40.0);
    conversions(43);

    // one conversion, then idle with dv high for exactly one clock
    stop_converting();
    repeat (5) @(posedge clk);
    open_window();
    pulse_cnv(1, 0);
    wait_for_starts(1);
    wait_for_idle();
    repeat (200) @(posedge clk);
    idle_dv_clocks = window_dv_clocks;
    idle_window_publishes = window_publishes;
    idle_window_clocks = window_idle_clocks;
    if (window_starts != 1 || window_publishes != 1)
      fail($sformatf("one pulse gave %0d starts and %0d publishes", window_starts, window_publishes));
    if (window_dv_clocks != 1)
      fail($sformatf("dv high for %0d clocks around one conversion and 200 idle clocks", window_dv_clocks));
    if (window_idle_clocks < 200)
      fail($sformatf("only %0d idle clocks checked after one conversion", window_idle_clocks));

    // loads made in idle: a whole word commits there and the next conversion uses it, while one
    // bit short and one bit over are discarded
    shift_word(weights_low, 192);
    repeat (10) @(posedge clk);
    pulse_cnv(1, 0);
    wait_for_starts(2);
    wait_for_idle();
    shift_word(weights_high, 191);
    repeat (10) @(posedge clk);
    shift_word(weights_high, 193);
    repeat (10) @(posedge clk);
    pulse_cnv(1, 0);
    wait_for_starts(3);
    wait_for_idle();
    repeat (5) @(posedge clk);

    // reset held with cnv low, then the first conversion is flagged and the second is valid
    flagged_before = flagged_publishes;
    checked_before = conversions_checked;
    @(posedge clk) rst_n = 1'b0;
    repeat (1000) @(posedge clk);
    #60 rst_n = 1'b1;
    repeat (50) @(posedge clk);
    pulse_cnv(2, 40);
    wait_for_idle();
    repeat (5) @(posedge clk);
    cnv_low_reset_flagged = flagged_publishes - flagged_before;
    cnv_low_reset_checked = conversions_checked - checked_before;
    if (cnv_low_reset_flagged != 1 || cnv_low_reset_checked != 1)
      fail($sformatf("after a reset with cnv low, %0d flagged and %0d valid conversions, 1 and 1 expected",
                     cnv_low_reset_flagged, cnv_low_reset_checked));

    // one-clock pulses, each a conversion one clock after the edge that saw it
    foreach (pulse_periods[index]) begin
      open_window();
      pulse_cnv(pulse_counts[index], pulse_periods[index]);
      wait_for_idle();
      repeat (5) @(posedge clk);
      $display("cnv pulses every %0d clocks: %0d pulses, %0d starts checked, %0d dv clocks",
               pulse_periods[index], pulse_counts[index], window_starts_checked, window_dv_clocks);
      if (window_starts != pulse_counts[index] || window_starts_checked != pulse_counts[index]
          || window_dv_clocks != pulse_counts[index] || window_publishes != pulse_counts[index])
        fail($sformatf("%0d pulses every %0d clocks gave %0d starts (%0d checked), %0d publishes and %0d dv clocks",
                       pulse_counts[index], pulse_periods[index], window_starts, window_starts_checked,
                       window_publishes, window_dv_clocks));
    end
    #10;

    // the checks must have run
    if (commits != 7)
      fail($sformatf("%0d loads committed, 7 expected", commits));
    if (conversions_checked < 80)
      fail($sformatf("only %0d conversions checked", conversions_checked));
    if (conversions_during_load < 20)
      fail($sformatf("only %0d conversions checked during loads", conversions_during_load));
    if (readout_bits_checked < 60)
      fail($sformatf("only %0d raw bits checked on sdo", readout_bits_checked));
    if (full_scale_high == 0 || full_scale_low == 0)
      fail("no full-scale conversion with the largest weights");
    if (flagged_publishes != 14)
      fail($sformatf("%0d first conversions after reset checked for dv low, 14 expected", flagged_publishes));
    if (idle_commits != 1 || idle_discards != 2 || checked_after_idle_commit == 0)
      fail($sformatf("loads in idle: %0d commits, %0d discards, %0d conversions after the commit",
                     idle_commits, idle_discards, checked_after_idle_commit));
    if (late_checked < 40 || late_beyond_18_bits == 0 || late_full_scale_high == 0 || late_full_scale_low == 0)
      fail($sformatf("late load: %0d conversions, %0d beyond 18 bits, %0d all ones, %0d all zeros",
                     late_checked, late_beyond_18_bits, late_full_scale_high, late_full_scale_low));

    $display("checked %0d conversions (%0d during loads), %0d raw bits, %0d flagged publishes, %0d commits",
             conversions_checked, conversions_during_load, readout_bits_checked, flagged_publishes, commits);
    $display("checked %0d starts against cnv and %0d idle clocks", starts_checked, idle_clocks_checked);
    $display("one conversion then idle: %0d publish, dv high for %0d clock, %0d idle clocks",
             idle_window_publishes, idle_dv_clocks, idle_window_clocks);
    $display("loads in idle: %0d commit, %0d discards, %0d conversions checked after the commit",
             idle_commits, idle_discards, checked_after_idle_commit);
    $display("reset with cnv low: %0d flagged and %0d valid conversion after it",
             cnv_low_reset_flagged, cnv_low_reset_checked);
    $display("late load: %0d conversions checked, %0d beyond 18 bits, %0d all ones, %0d all zeros",
             late_checked, late_beyond_18_bits, late_full_scale_high, late_full_scale_low);
    // A listed miss, not a failure: the weights of a late load are not monotonic in their
    // decisions, so no accumulator gives monotonic codes along the ramp.
    $display("listed miss: codes along the ramp after a late load fall %0d times", late_ramp_falls);
    $display("failures = %0d", failures);
    $finish;
  end

  // a bench that hangs is a failed run
  initial begin
    #12ms;
    $display("logic bench timed out");
    $fatal(1);
  end

endmodule
