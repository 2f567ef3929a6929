// SAR control, weighted-sum output and test port of the bridge-CDAC converter.
// A 20-step sequence on the falling clock edge samples, takes twelve comparator decisions that each
// pull one bottom plate down and add or subtract that bit's weight from the bank into a saturating
// accumulator, and publishes the rounded, clipped code with dv. In test mode 01 the previous
// conversion's raw decisions leave on sdo, and in mode 10 sdi shifts into a staging register that
// replaces the weight bank at a conversion boundary only after exactly 192 bits.

module sar_logic
  import sar_weights_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        comp_p,
  input  logic        comp_n,
  input  logic [1:0]  tm,
  input  logic        sdi,
  output logic        smp,
  output logic        clkc,
  output logic [10:0] drive_p,
  output logic [10:0] drive_n,
  output logic [9:0]  dout,
  output logic        dv,
  output logic        sdo
);

  localparam int STEPS = 20;
  localparam int FIRST_DECISION = 7;
  localparam int LAST_DECISION = 18;
  localparam int BITS = 12;
  localparam int WEIGHT_BITS = 16;
  localparam int BANK_BITS = BITS * WEIGHT_BITS;
  localparam int ACC_BITS = 20;
  localparam logic [4:0] LAST_STEP = 5'(STEPS - 1);
  localparam logic [1:0] MODE_RAW = 2'b01;
  localparam logic [1:0] MODE_LOAD = 2'b10;
  localparam logic signed [ACC_BITS:0] ACC_MAX = (ACC_BITS + 1)'(2 ** (ACC_BITS - 1) - 1);
  localparam logic signed [ACC_BITS:0] ACC_MIN = -(ACC_BITS + 1)'(2 ** (ACC_BITS - 1));
  localparam logic signed [ACC_BITS-1:0] ACC_START = ACC_BITS'(512 * 64);

  logic [1:0] reset_sync;
  logic       rst_n_sync;
  logic [4:0] step;
  logic [4:0] step_next;
  logic       boundary;
  logic       deciding;
  logic [1:0] warmup;
  logic [3:0] bit_index;
  logic [WEIGHT_BITS-1:0] weight;
  logic [BITS-1:0] raw;
  logic       readout;
  logic [3:0] readout_index;
  logic signed [ACC_BITS-1:0] acc;
  logic signed [ACC_BITS:0] acc_next_wide;
  logic signed [ACC_BITS-1:0] acc_next;
  logic signed [ACC_BITS:0] rounded;

  logic       load_q;
  logic       sdi_q;
  logic [7:0] loaded_bits;
  logic [BANK_BITS-1:0] staging;
  logic [BANK_BITS-1:0] bank;
  logic       count_enable;
  logic       commit;
  logic       staging_clk;
  logic       count_clk;
  logic       bank_clk;

  assign step_next = (step == LAST_STEP) ? 5'd0 : step + 5'd1;
  assign boundary = (step == LAST_STEP);
  assign deciding = (step >= 5'(FIRST_DECISION)) && (step <= 5'(LAST_DECISION));
  assign bit_index = 4'(5'(LAST_DECISION) - step);

  // reset release
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign rst_n_sync = reset_sync[1];

  // gated clocks
  // The kit's gating cell latches its enable while clk is low and passes the high phase that
  // follows, so the gated falling edge is the one that ends that phase. Every enable here comes from
  // falling-edge flops of the step before and has half a period to settle before the latch closes.
  sky130_fd_sc_hd__dlclkp_1 comparator_gate (
    .GCLK (clkc),
    .GATE (deciding),
    .CLK  (clk)
  );

  sky130_fd_sc_hd__dlclkp_1 staging_gate (
    .GCLK (staging_clk),
    .GATE (load_q),
    .CLK  (clk)
  );

  sky130_fd_sc_hd__dlclkp_1 count_gate (
    .GCLK (count_clk),
    .GATE (count_enable),
    .CLK  (clk)
  );

  sky130_fd_sc_hd__dlclkp_1 bank_gate (
    .GCLK (bank_clk),
    .GATE (commit),
    .CLK  (clk)
  );

  // weight multiplexer
  assign weight = bank[bit_index * WEIGHT_BITS +: WEIGHT_BITS];

  // saturating accumulate
  always_comb begin
    if (comp_p)
      acc_next_wide = acc + $signed({5'd0, weight});
    else
      acc_next_wide = acc - $signed({5'd0, weight});

    if (acc_next_wide > ACC_MAX)
      acc_next = ACC_BITS'(ACC_MAX);
    else if (acc_next_wide < ACC_MIN)
      acc_next = ACC_BITS'(ACC_MIN);
    else
      acc_next = ACC_BITS'(acc_next_wide);
  end

  // round half up, clip to 0..1023
  // One bit wider than the accumulator, so a saturated sum cannot wrap negative when rounded.
  assign rounded = (acc + (ACC_BITS + 1)'(32)) >>> 6;

  // raw read-out, D11 first in steps 0 to 11
  assign readout = (tm == MODE_RAW) && (step_next < 5'(BITS));
  assign readout_index = 4'(5'(BITS - 1) - step_next);

  // sequencer
  always_ff @(negedge clk or negedge rst_n_sync) begin
    if (!rst_n_sync) begin
      step    <= LAST_STEP;
      smp     <= 1'b0;
      drive_p <= '0;
      drive_n <= '0;
      raw     <= '0;
      acc     <= ACC_START;
      dout    <= '0;
      dv      <= 1'b0;
      warmup  <= 2'd2;
      sdo     <= 1'b0;
      load_q  <= 1'b0;
      sdi_q   <= 1'b0;
    end else begin
      step   <= step_next;
      smp    <= boundary || (step < 5'(FIRST_DECISION - 1));
      dv     <= 1'b0;
      sdo    <= readout && raw[readout_index];
      load_q <= (tm == MODE_LOAD);
      sdi_q  <= sdi;

      if (boundary) begin
        drive_p <= '0;
        drive_n <= '0;
        acc     <= ACC_START;
        if (rounded < 0)
          dout <= '0;
        else if (rounded > 1023)
          dout <= 10'd1023;
        else
          dout <= rounded[9:0];
        dv    <= (warmup == 2'd0);
        if (warmup != 2'd0)
          warmup <= warmup - 2'd1;
      end

      if (deciding) begin
        raw[bit_index] <= comp_p;
        acc <= acc_next;
        if (bit_index != 0) begin
          if (comp_p)
            drive_p[bit_index - 1] <= 1'b1;
          else
            drive_n[bit_index - 1] <= 1'b1;
        end
      end
    end
  end

  // weight load
  // tm and sdi are taken on the falling edge before they reach a gating latch, because the tester
  // moves them on the rising edge, where the latch closes. The word therefore shifts one clock late,
  // and a load counts as ended at the first falling edge that sees tm away from 10.
  assign count_enable = load_q || (boundary && (loaded_bits != 8'd0));
  assign commit = !load_q && boundary && (loaded_bits == 8'(BANK_BITS));

  always_ff @(negedge staging_clk)
    staging <= {staging[BANK_BITS-2:0], sdi_q};

  // bits shifted since the last boundary outside a load, held at 255
  always_ff @(negedge count_clk or negedge rst_n_sync) begin
    if (!rst_n_sync)
      loaded_bits <= '0;
    else if (!load_q)
      loaded_bits <= '0;
    else if (loaded_bits != 8'hff)
      loaded_bits <= loaded_bits + 8'd1;
  end

  always_ff @(negedge bank_clk or negedge rst_n_sync) begin
    if (!rst_n_sync)
      bank <= RESET_WEIGHTS;
    else
      bank <= staging;
  end

  logic unused;
  assign unused = comp_n;

endmodule
