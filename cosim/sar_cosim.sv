// d_cosim wrapper of sar_logic, most significant bit first in each vector.
// The outputs are split in two because ngspice's Icarus shim hangs on a port wider than 32 bits.
`timescale 1ns/1ps

module sar_cosim (
  input  wire [7:0]  logic_in,
  output wire [23:0] control_out,
  output wire [11:0] data_out
);

  wire [10:0] drive_p;
  wire [10:0] drive_n;
  wire [9:0]  dout;
  wire        smp;
  wire        clkc;
  wire        dv;
  wire        sdo;

  sar_logic logic_core (
    .clk     (logic_in[7]),
    .rst_n   (logic_in[6]),
    .comp_p  (logic_in[5]),
    .comp_n  (logic_in[4]),
    .tm      (logic_in[3:2]),
    .sdi     (logic_in[1]),
    .cnv     (logic_in[0]),
    .smp     (smp),
    .clkc    (clkc),
    .drive_p (drive_p),
    .drive_n (drive_n),
    .dout    (dout),
    .dv      (dv),
    .sdo     (sdo)
  );

  assign control_out = {smp, clkc, drive_p, drive_n};
  assign data_out = {dout, dv, sdo};

endmodule
