// Real-number model of the analog core: both sampling switches, the split CDAC with its drivers,
// and the comparator. Each top plate holds its input with the range capacitor's shift, kT/C noise
// and the charge of its nonlinear capacitance, and then falls by one step for every driver input
// that the logic raises. The comparator decides on the top-plate difference plus the offset and
// seeded noise that the comparator benches gave at the decision's own common mode.
`timescale 1ns/1ps

module sar_analog_model (
  input  real         vip,
  input  real         vin,
  input  logic        smp,
  input  logic        clkc,
  input  logic [10:0] drive_p,
  input  logic [10:0] drive_n,
  output logic        comp_p,
  output logic        comp_n,
  output logic [11:0] word,
  output logic        word_done
);

  localparam int CAPACITORS = 11;
  localparam int COMMON_POINTS = 6;
  localparam int CHARGE_ORDER = 6;
  localparam real BOLTZMANN = 1.380649e-23;

  // parameters, nominal until a file is read
  real vref = 1.5;
  real temperature = 27.0;
  real total [2];
  real range_cap [2];
  real injection [2];
  real coupling [2][CAPACITORS];
  real charge_coefficient [2][CHARGE_ORDER + 1];
  real common_point [COMMON_POINTS];
  real offset_at [COMMON_POINTS];
  real noise_at [COMMON_POINTS];
  int  ktc_on = 1;
  int  noise_on = 1;
  longint unsigned seed = 64'd1;

  // state of one conversion
  localparam int P = 0;
  localparam int N = 1;
  real held [2];
  real sampled [2];
  real top [2];
  real last_common, last_noise, last_offset, last_sigma;
  int  decision;

  // noise used at each decision, for the bench's printout
  real sigma_sum [12];
  real common_sum [12];
  int  sigma_count [12];

  // seeded Gaussian (xorshift64 and Box-Muller), the same in every simulator
  function automatic real uniform();
    seed = seed ^ (seed << 13);
    seed = seed ^ (seed >> 7);
    seed = seed ^ (seed << 17);
    return (real'(seed >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real first, second;
    first = uniform();
    second = uniform();
    return $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
  endfunction

  // nonlinear top-plate charge, C
  function automatic real charge(input int side, input real voltage);
    real sum;
    sum = 0.0;
    for (int order = CHARGE_ORDER; order >= 0; order--)
      sum = sum * voltage + charge_coefficient[side][order];
    return sum;
  endfunction

  // piecewise-linear in common mode, held flat outside the measured points
  function automatic real interpolate(input real low, input real high, input int index, input real common);
    return low + (high - low) * (common - common_point[index - 1])
           / (common_point[index] - common_point[index - 1]);
  endfunction

  localparam int OFFSET = 0;
  localparam int NOISE = 1;

  function automatic real table_value(input int which, input int index);
    return which == OFFSET ? offset_at[index] : noise_at[index];
  endfunction

  function automatic real at_common(input int which, input real common);
    if (common <= common_point[0])
      return table_value(which, 0);
    for (int index = 1; index < COMMON_POINTS; index++)
      if (common <= common_point[index])
        return interpolate(table_value(which, index - 1), table_value(which, index), index, common);
    return table_value(which, COMMON_POINTS - 1);
  endfunction

  // one top plate after its bottom plates moved
  // Charge on the plate is kept, so the nonlinear part held at sampling comes back as an error
  // when the plate has walked down. One fixed-point pass is enough at these sizes.
  function automatic real plate(input int side, input logic [10:0] drive);
    real linear;
    linear = held[side];
    for (int index = 0; index < CAPACITORS; index++)
      if (drive[index])
        linear = linear - vref * coupling[side][index] / total[side];
    return linear + (charge(side, sampled[side]) - charge(side, linear)) / total[side];
  endfunction

  initial begin
    string path;
    int file, count;
    string key;
    real value;
    int index;

    // nominal array: MSB units 1 to 32 Cu, LSB units 2 to 32 Cu seen through the 2 Cu bridge
    // A drawn unit couples about 16.9 fF to its top plate, the MIM and its met4 lid together.
    for (int side = 0; side < 2; side++) begin
      total[side] = 1.116e-12;
      range_cap[side] = 33.7e-15;
      injection[side] = 0.0;
      for (int capacitor = 0; capacitor < CAPACITORS; capacitor++)
        coupling[side][capacitor] = capacitor < 5
          ? 16.93e-15 * real'(2 << capacitor) * 0.0318
          : 16.93e-15 * real'(1 << (capacitor - 5));
      for (int order = 0; order <= CHARGE_ORDER; order++)
        charge_coefficient[side][order] = 0.0;
    end
    common_point = '{0.0, 0.05, 0.15, 0.45, 0.75, 0.8};
    offset_at = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0};
    noise_at = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0};

    if ($value$plusargs("model_params=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) begin
        $display("model error: cannot open %s", path);
        $fatal(1);
      end
      while (!$feof(file)) begin
        count = $fscanf(file, "%s %d %g\n", key, index, value);
        if (count != 3) begin
          $display("model error: unreadable line in %s", path);
          $fatal(1);
        end
        case (key)
          "vref":          vref = value;
          "temperature":   temperature = value;
          "total_p":       total[P] = value;
          "total_n":       total[N] = value;
          "range_cap_p":   range_cap[P] = value;
          "range_cap_n":   range_cap[N] = value;
          "injection_p":   injection[P] = value;
          "injection_n":   injection[N] = value;
          "coupling_p":    coupling[P][index] = value;
          "coupling_n":    coupling[N][index] = value;
          "charge_p":      charge_coefficient[P][index] = value;
          "charge_n":      charge_coefficient[N][index] = value;
          "common_point":  common_point[index] = value;
          "offset_at":     offset_at[index] = value;
          "noise_at":      noise_at[index] = value;
          "ktc_on":        ktc_on = int'(value);
          "noise_on":      noise_on = int'(value);
          "seed":          seed = longint'(value);
          default: begin
            $display("model error: unknown parameter %s", key);
            $fatal(1);
          end
        endcase
      end
      $fclose(file);
    end
    if (seed == 0)
      seed = 64'd1;
    comp_p = 1'b0;
    comp_n = 1'b0;
    word = '0;
    word_done = 1'b0;
    decision = 0;
    for (int index = 0; index < 12; index++) begin
      sigma_sum[index] = 0.0;
      common_sum[index] = 0.0;
      sigma_count[index] = 0;
    end
  end

  // sampling
  // The top plate holds its own input. The range capacitor's bottom plate then returns from the
  // input to vref, which lifts the plate by (vref - input) Ce / CT.
  always @(negedge smp) begin
    sampled[P] = vip;
    sampled[N] = vin;
    for (int side = 0; side < 2; side++) begin
      if (ktc_on != 0)
        sampled[side] = sampled[side] + $sqrt(BOLTZMANN * (temperature + 273.15) / total[side]) * gaussian();
      held[side] = sampled[side] + (vref - sampled[side]) * range_cap[side] / total[side] + injection[side];
    end
    decision = 0;
    word_done = 1'b0;
  end

  // comparator
  always @(posedge clkc) begin
    top[P] = plate(P, drive_p);
    top[N] = plate(N, drive_n);
    last_common = (top[P] + top[N]) / 2.0;
    last_offset = at_common(OFFSET, last_common);
    last_sigma = noise_on != 0 ? at_common(NOISE, last_common) : 0.0;
    last_noise = last_sigma * gaussian();
    comp_p = (top[P] - top[N] - last_offset + last_noise) > 0.0;
    comp_n = !comp_p;
    if (decision < 12) begin
      word[11 - decision] = comp_p;
      sigma_sum[decision] = sigma_sum[decision] + last_sigma;
      common_sum[decision] = common_sum[decision] + last_common;
      sigma_count[decision] = sigma_count[decision] + 1;
      decision = decision + 1;
      word_done = (decision == 12);
    end
  end

endmodule
