// SAR control, weighted-sum output and test port of the bridge-CDAC converter.
// A 20-step sequence on the falling clock edge samples, takes twelve comparator decisions that each
// pull one bottom plate down and add or subtract that bit's weight from the bank into the
// accumulator, and publishes the rounded, clipped code with dv. A conversion starts when the cnv
// flop holds 1 at step 19; otherwise the converter idles there in hold, and every register outside
// the capture flops sees the clock only through a gating cell in the steps in which it changes.
// In test mode 01 the previous conversion's raw decisions leave on sdo, and in mode 10 sdi shifts
// into a staging register that replaces the weight bank at step 19 only after exactly 192 bits.

module sar_logic
  import sar_weights_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        comp_p,
  input  logic        comp_n,
  input  logic [1:0]  tm,
  input  logic        sdi,
  input  logic        cnv,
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
  localparam int ACC_BITS = 21;
  localparam logic [4:0] LAST_STEP = 5'(STEPS - 1);
  localparam logic [1:0] MODE_RAW = 2'b01;
  localparam logic [1:0] MODE_LOAD = 2'b10;
  // code 512 plus the half LSB that rounds, in 1/64 LSB
  localparam logic signed [ACC_BITS-1:0] ACC_START = ACC_BITS'(512 * 64 + 32);

  logic [1:0] reset_sync;
  logic       rst_n_sync;
  logic       cnv_q;
  logic       idle;
  logic [4:0] step;
  logic [4:0] step_next;
  logic       at_last_step;
  logic       start;
  logic       boundary;
  logic       deciding;
  logic [BITS-1:0] select;
  logic [BITS-1:0] settled;
  logic       sign;
  logic signed [ACC_BITS-1:0] acc_next;
  logic [1:0] warmup;
  logic [BITS-1:0] raw;
  logic       raw_q;
  (* keep *) logic [4:0] readout_step;
  logic       readout;
  logic [3:0] readout_index;
  logic [WEIGHT_BITS-1:0] weight;
  logic signed [ACC_BITS-1:0] acc;

  logic       load_q;
  logic       sdi_q;
  logic [7:0] loaded_bits;
  logic [BANK_BITS-1:0] staging;
  logic [BANK_BITS-1:0] bank;

  logic       sequence_enable;
  logic       accumulate_enable;
  logic       accumulator_clk;
  logic       dv_enable;
  logic       sdo_enable;
  logic       count_enable;
  logic       commit;
  logic       sequence_clk;
  logic       dout_clk;
  logic       dv_clk;
  logic       sdo_clk;
  logic       load_enable;
  logic       load_clk;
  logic       staging_clk;
  logic       count_clk;
  logic       bank_clk;

  // step 19 ends a conversion once (the boundary) and is then the idle state
  assign at_last_step = (step == LAST_STEP);
  assign start = at_last_step && cnv_q;
  assign boundary = at_last_step && !idle;
  assign step_next = start ? 5'd0 : (at_last_step ? LAST_STEP : step + 5'd1);
  assign deciding = (step >= 5'(FIRST_DECISION)) && (step <= 5'(LAST_DECISION));

  // one line for each decision step
  always_comb
    for (int k = 0; k < BITS; k++)
      select[k] = (step == 5'(LAST_DECISION - k));

  // one line for each decision in the step after it, D0's at the boundary
  always_comb begin
    for (int k = 1; k < BITS; k++)
      settled[k] = (step == 5'(LAST_DECISION + 1 - k));
    settled[0] = boundary;
  end

  // reset release
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign rst_n_sync = reset_sync[1];

  // capture flops on the free-running clock
  // cnv, tm and sdi move on the rising edge, where a gating latch closes, so each is taken on the
  // falling edge first. cnv has no reset, so that cnv tied high starts the first conversion at the
  // first edge after reset exactly as a free-running converter does.
  always_ff @(negedge clk)
    cnv_q <= cnv;

  always_ff @(negedge clk or negedge rst_n_sync) begin
    if (!rst_n_sync) begin
      load_q <= 1'b0;
      raw_q  <= 1'b0;
      sdi_q  <= 1'b0;
    end else begin
      load_q <= (tm == MODE_LOAD);
      raw_q  <= (tm == MODE_RAW);
      sdi_q  <= sdi;
    end
  end

  // gated clocks
  // The kit's gating cell latches its enable while clk is low and passes the high phase that
  // follows, so the gated falling edge is the one that ends that phase. Every enable here comes from
  // falling-edge flops and says whether the next falling edge changes its registers.
  // The comparator, decision, dout and sdo gates hang below the sequence gate, and the staging,
  // count and bank gates below a load gate. Each parent's clock runs whenever its children's can,
  // so that idle without a load leaves their latches still.
  assign sequence_enable = !(at_last_step && idle && !cnv_q);
  assign accumulate_enable = (|settled[BITS-1:1]) || boundary;
  assign dv_enable = boundary || dv;
  assign sdo_enable = raw_q || sdo;

  sky130_fd_sc_hd__dlclkp_1 sequence_gate (.GCLK(sequence_clk), .GATE(sequence_enable), .CLK(clk));
  sky130_fd_sc_hd__dlclkp_1 dv_gate (.GCLK(dv_clk), .GATE(dv_enable), .CLK(clk));
  sky130_fd_sc_hd__dlclkp_1 load_gate (.GCLK(load_clk), .GATE(load_enable), .CLK(clk));
  sky130_fd_sc_hd__dlclkp_1 staging_gate (.GCLK(staging_clk), .GATE(load_q), .CLK(load_clk));
  sky130_fd_sc_hd__dlclkp_1 count_gate (.GCLK(count_clk), .GATE(count_enable), .CLK(load_clk));
  sky130_fd_sc_hd__dlclkp_1 bank_gate (.GCLK(bank_clk), .GATE(commit), .CLK(load_clk));
  sky130_fd_sc_hd__dlclkp_1 comparator_gate (.GCLK(clkc), .GATE(deciding), .CLK(sequence_clk));
  sky130_fd_sc_hd__dlclkp_1 accumulator_gate (.GCLK(accumulator_clk), .GATE(accumulate_enable),
                                             .CLK(sequence_clk));
  sky130_fd_sc_hd__dlclkp_1 dout_gate (.GCLK(dout_clk), .GATE(boundary), .CLK(sequence_clk));
  sky130_fd_sc_hd__dlclkp_1 sdo_gate (.GCLK(sdo_clk), .GATE(sdo_enable), .CLK(sequence_clk));

  // weight multiplexer, zero outside the steps that add a decision
  // Each decision is added in the step after it, from the raw register, so the adder sees its
  // inputs move once a step, at the clock edge, and never with the comparator's output.
  always_comb begin
    weight = '0;
    sign = 1'b0;
    for (int k = 0; k < BITS; k++)
      if (settled[k]) begin
        weight = weight | bank[k * WEIGHT_BITS +: WEIGHT_BITS];
        sign = sign | raw[k];
      end
  end

  // accumulator
  // D0 is added on the way to dout at the boundary. Twelve weights of 0xFFFF on the start reach
  // +819220 or -753620, inside 21 bits, so the accumulator needs no saturation.
  assign acc_next = sign ? acc + $signed({5'd0, weight}) : acc - $signed({5'd0, weight});

  always_ff @(negedge accumulator_clk or negedge rst_n_sync) begin
    if (!rst_n_sync)
      acc <= ACC_START;
    else if (boundary)
      acc <= ACC_START;
    else
      acc <= acc_next;
  end

  // raw read-out, D11 first in steps 0 to 11
  // The index stands still outside mode 01, so that the read-out multiplexer does not switch. It is
  // kept as a net, because synthesis would otherwise move the hold behind the multiplexer.
  assign readout_step = raw_q ? step_next : LAST_STEP;
  assign readout = (readout_step < 5'(BITS));
  assign readout_index = 4'(5'(BITS - 1) - readout_step);

  // sequence
  always_ff @(negedge sequence_clk or negedge rst_n_sync) begin
    if (!rst_n_sync) begin
      step <= LAST_STEP;
      idle <= 1'b0;
      smp  <= 1'b0;
    end else begin
      step <= step_next;
      idle <= at_last_step && !cnv_q;
      smp  <= start || (step < 5'(FIRST_DECISION - 1));
    end
  end

  // raw bits and drivers in three groups of four decisions
  // Each group sees the clock in its own four decision steps and at the edge that starts sampling,
  // which clears its drivers, so a flop that takes one decision a conversion is clocked five times
  // rather than thirteen. Decision k sets the driver of plate k - 1, and D0 sets none.
  // The drivers are cleared only as sampling starts, never on the way into idle: with smp low the
  // bottom plates rising all at once kick the plates held at vref and the bridge node, which
  // reached 1.607 V at ff, whereas the reset switch holds the node while smp is high.
  localparam int GROUPS = 3;
  localparam int GROUP_BITS = BITS / GROUPS;

  for (genvar group = 0; group < GROUPS; group++) begin : decision_group
    localparam int LOW = group * GROUP_BITS;
    localparam int DRIVE_LOW = (LOW == 0) ? 0 : LOW - 1;
    localparam int DRIVES = LOW + GROUP_BITS - 1 - DRIVE_LOW;

    logic group_enable;
    logic group_clk;
    logic [GROUP_BITS-1:0] raw_part;
    logic [DRIVES-1:0] drive_p_part;
    logic [DRIVES-1:0] drive_n_part;

    assign group_enable = (|select[LOW +: GROUP_BITS]) || start;
    sky130_fd_sc_hd__dlclkp_1 gate (.GCLK(group_clk), .GATE(group_enable), .CLK(sequence_clk));

    always_ff @(negedge group_clk or negedge rst_n_sync) begin
      if (!rst_n_sync) begin
        raw_part     <= '0;
        drive_p_part <= '0;
        drive_n_part <= '0;
      end else if (start) begin
        drive_p_part <= '0;
        drive_n_part <= '0;
      end else begin
        for (int k = 0; k < GROUP_BITS; k++)
          if (select[LOW + k])
            raw_part[k] <= comp_p;
        for (int k = 0; k < DRIVES; k++)
          if (select[DRIVE_LOW + k + 1]) begin
            drive_p_part[k] <= comp_p;
            drive_n_part[k] <= !comp_p;
          end
      end
    end

    assign raw[LOW +: GROUP_BITS] = raw_part;
    assign drive_p[DRIVE_LOW +: DRIVES] = drive_p_part;
    assign drive_n[DRIVE_LOW +: DRIVES] = drive_n_part;
  end

  // published code, clipped to 0..1023
  always_ff @(negedge dout_clk or negedge rst_n_sync) begin
    if (!rst_n_sync) begin
      dout   <= '0;
      warmup <= 2'd2;
    end else begin
      if (acc_next < 0)
        dout <= '0;
      else if (acc_next >= ACC_BITS'(1024 * 64))
        dout <= 10'd1023;
      else
        dout <= acc_next[15:6];
      if (warmup != 2'd0)
        warmup <= warmup - 2'd1;
    end
  end

  // dv for one clock after the boundary
  always_ff @(negedge dv_clk or negedge rst_n_sync) begin
    if (!rst_n_sync)
      dv <= 1'b0;
    else
      dv <= boundary && (warmup == 2'd0);
  end

  always_ff @(negedge sdo_clk or negedge rst_n_sync) begin
    if (!rst_n_sync)
      sdo <= 1'b0;
    else
      sdo <= readout && raw[readout_index];
  end

  // weight load
  // The word shifts one clock late behind sdi_q, and a load counts as ended at the first falling
  // edge that sees tm away from 10. It commits at the next edge that finds step 19, in idle too.
  assign load_enable = load_q || (loaded_bits != 8'd0);
  assign count_enable = load_q || (at_last_step && (loaded_bits != 8'd0));
  assign commit = !load_q && at_last_step && (loaded_bits == 8'(BANK_BITS));

  always_ff @(negedge staging_clk)
    staging <= {staging[BANK_BITS-2:0], sdi_q};

  // bits shifted since step 19 last found no load, held at 255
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
  assign unused = ^{comp_n, acc_next[5:0]};

endmodule
