// SAR control and weighted-sum output of the bridge-CDAC converter.
// Every register moves on the falling clock edge. A 20-step sequence samples for steps 0 to 6,
// then takes one comparator decision in each of steps 7 to 18 and pulls one bottom plate to ground
// on the side that was higher (monotonic switching). Each decision adds or subtracts its bit weight,
// chosen by the step counter through one multiplexer, into one saturating accumulator, and step 19
// publishes the rounded, clipped code. The publish on leaving reset and the first conversion
// after it keep dv low. Reset is asserted at once and released through two flops on the falling
// edge, and the comparator clock comes from the kit's clock-gating cell.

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
  localparam int ACC_BITS = 20;
  localparam logic signed [ACC_BITS-1:0] ACC_MAX = {1'b0, {(ACC_BITS-1){1'b1}}};
  localparam logic signed [ACC_BITS-1:0] ACC_MIN = {1'b1, {(ACC_BITS-1){1'b0}}};
  localparam logic signed [ACC_BITS-1:0] ACC_START = ACC_BITS'(512 * 64);

  logic [1:0] reset_sync;
  logic       rst_n_sync;
  logic [4:0] step;
  logic       deciding;
  logic [1:0] warmup;
  logic [3:0] bit_index;
  logic [15:0] weight;
  logic [11:0] raw;
  logic signed [ACC_BITS-1:0] acc;
  logic signed [ACC_BITS:0] acc_next_wide;
  logic signed [ACC_BITS-1:0] acc_next;
  logic signed [ACC_BITS:0] rounded;

  assign deciding = (step >= FIRST_DECISION) && (step <= LAST_DECISION);
  assign bit_index = 4'(LAST_DECISION - step);

  // reset release
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign rst_n_sync = reset_sync[1];

  // comparator clock
  // The gating cell latches its enable while clk is low, so a late enable or a skewed clock
  // cannot cut a runt pulse at the end of sampling.
  sky130_fd_sc_hd__dlclkp_1 comparator_gate (
    .GCLK (clkc),
    .GATE (deciding),
    .CLK  (clk)
  );

  // weight multiplexer
  assign weight = RESET_WEIGHTS[bit_index*16 +: 16];

  // saturating accumulate
  always_comb begin
    if (comp_p)
      acc_next_wide = acc + $signed({1'b0, weight});
    else
      acc_next_wide = acc - $signed({1'b0, weight});

    if (acc_next_wide > ACC_MAX)
      acc_next = ACC_MAX;
    else if (acc_next_wide < ACC_MIN)
      acc_next = ACC_MIN;
    else
      acc_next = ACC_BITS'(acc_next_wide);
  end

  // round half up, clip to 0..1023
  // One bit wider than the accumulator, so a saturated sum cannot wrap negative when rounded.
  assign rounded = (acc + (ACC_BITS + 1)'(32)) >>> 6;

  // sequencer
  always_ff @(negedge clk or negedge rst_n_sync) begin
    if (!rst_n_sync) begin
      step    <= 5'(STEPS - 1);
      smp     <= 1'b0;
      drive_p <= '0;
      drive_n <= '0;
      raw     <= '0;
      acc     <= ACC_START;
      dout    <= '0;
      dv      <= 1'b0;
      warmup  <= 2'd2;
    end else begin
      step <= (step == 5'(STEPS - 1)) ? '0 : step + 5'd1;
      smp  <= (step == 5'(STEPS - 1)) || (step < 5'(FIRST_DECISION - 1));
      dv   <= 1'b0;

      if (step == 5'(STEPS - 1)) begin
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

  // test modes come with the weight bank
  assign sdo = 1'b0;

  logic unused;
  assign unused = ^{comp_n, tm, sdi, raw};

endmodule
