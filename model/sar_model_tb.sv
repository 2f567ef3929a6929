// Model bench: the SAR logic around the real-number analog core, driven by a list of commands.
`timescale 1ns/1ps

module sar_model_tb;

  localparam real HALF_PERIOD = 125.0;
  localparam int LOAD_BITS = 192;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [1:0]  tm = 2'b00;
  logic        sdi = 1'b0;
  logic        cnv = 1'b1;
  logic        smp, clkc, comp_p, comp_n, dv, sdo, word_done;
  logic [10:0] drive_p, drive_n;
  logic [9:0]  dout;
  logic [11:0] word;
  logic        published = 1'b0;
  real         vip = 0.75;
  real         vin = 0.75;

  sar_logic logic_core (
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

  sar_analog_model analog_core (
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

  always #(HALF_PERIOD) clk = ~clk;

  // A code published before an idle gap has lost dv by the next start, so dv is held here until read.
  always @(posedge dv)
    published = 1'b1;

  // One conversion ends and the next starts sampling on the falling edge where smp rises.
  // An idle gap after a conversion needs cnv low before step 19, so its length comes with the
  // convert command, and cnv falls on the rising edge in step 18 and delays the next start by
  // exactly that many clocks.
  task automatic convert(input real positive, input real negative, input int idle_clocks,
                         output logic [11:0] decisions, output logic [9:0] code, output logic valid);
    vip = positive;
    vin = negative;
    if (idle_clocks > 0) begin
      do @(posedge clk); while (logic_core.step != 5'd18);
      cnv = 1'b0;
      repeat (idle_clocks) @(posedge clk);
      cnv = 1'b1;
    end
    @(posedge smp);
    #1;
    decisions = word;
    code = dout;
    valid = published;
    published = 1'b0;
  endtask

  // load word, W11 first; sdi moves on the rising edge and shifts on the falling edge
  task automatic load(input string bits);
    @(posedge smp);
    @(posedge clk);
    tm = 2'b10;
    for (int index = 0; index < LOAD_BITS; index++) begin
      sdi = bits[index] == "1";
      @(posedge clk);
    end
    tm = 2'b00;
    sdi = 1'b0;
    repeat (2) @(posedge smp);
  endtask

  initial begin
    string commands_path, results_path, command, bits;
    string following;
    int commands, results, count, clocks, position;
    real positive, negative;
    logic [11:0] decisions;
    logic [9:0] code;
    logic valid;

    if (!$value$plusargs("commands=%s", commands_path) || !$value$plusargs("results=%s", results_path)) begin
      $display("model error: +commands= and +results= are required");
      $fatal(1);
    end
    commands = $fopen(commands_path, "r");
    results = $fopen(results_path, "w");
    if (commands == 0 || results == 0) begin
      $display("model error: cannot open %s or %s", commands_path, results_path);
      $fatal(1);
    end

    // reset, then the invalid first conversions
    // Every flop starts at 0 in Verilator, with no edge at time 0, so the reset synchroniser is
    // first clocked high and reset is then asserted, which gives every asynchronous reset an edge.
    repeat (3) @(negedge clk);
    #1 rst_n = 1'b0;
    #(3.1 * HALF_PERIOD) rst_n = 1'b1;
    repeat (3) @(posedge smp);
    #1 published = 1'b0;

    while (!$feof(commands)) begin
      count = $fscanf(commands, "%s", command);
      if (count != 1)
        break;
      case (command)
        "convert": begin
          count = $fscanf(commands, "%g %g\n", positive, negative);
          if (count != 2) begin
            $display("model error: unreadable convert line");
            $fatal(1);
          end

          // an idle line that follows belongs to this conversion
          clocks = 0;
          position = $ftell(commands);
          if ($fscanf(commands, "%s", following) == 1 && following == "idle") begin
            count = $fscanf(commands, "%d\n", clocks);
            if (count != 1 || clocks < 1) begin
              $display("model error: idle needs a positive number of clocks");
              $fatal(1);
            end
          end else
            void'($fseek(commands, position, 0));

          convert(positive, negative, clocks, decisions, code, valid);
          $fwrite(results, "%b %0d %0d\n", decisions, code, valid);
        end
        "load": begin
          count = $fscanf(commands, "%s\n", bits);
          if (count != 1 || bits.len() != LOAD_BITS) begin
            $display("model error: a load needs %0d bits", LOAD_BITS);
            $fatal(1);
          end
          load(bits);
          $fwrite(results, "loaded\n");
        end
        "idle": begin
          $display("model error: an idle line must follow a convert line");
          $fatal(1);
        end
        default: begin
          $display("model error: unknown command %s", command);
          $fatal(1);
        end
      endcase
    end

    for (int index = 0; index < 12; index++)
      $fwrite(results, "noise %0d %g %g\n", 11 - index, analog_core.sigma_sum[index] / real'(analog_core.sigma_count[index] > 0 ? analog_core.sigma_count[index] : 1),
              analog_core.common_sum[index] / real'(analog_core.sigma_count[index] > 0 ? analog_core.sigma_count[index] : 1));
    $fclose(results);
    $finish;
  end

endmodule
