// sar_ctrl for ngspice d_cosim, built with vlnggen

// The shim behind vlnggen handles ports of at most 32 bits, so the 71 output bits are
// split in three ports of the same storage class, which Verilator keeps in declaration
// order. The d_cosim output list then runs from outputs[70] (eoc) down to outputs[0]
// (sel[0]), and the input list from inputs[2] (cmp) down to inputs[0] (clk).
module sar_ctrl_cosim (
  input  logic [2:0]  inputs,
  output logic [23:0] outputs_high,
  output logic [23:0] outputs_middle,
  output logic [22:0] outputs_low
);

  logic [70:0] outputs;

  sar_ctrl control (
    .clk  (inputs[0]),
    .pd   (inputs[1]),
    .cmp  (inputs[2]),
    .sel  (outputs[56:0]),
    .smp  (outputs[57]),
    .hold (outputs[58]),
    .cclk (outputs[59]),
    .dout (outputs[69:60]),
    .eoc  (outputs[70])
  );

  assign outputs_high   = outputs[70:47];
  assign outputs_middle = outputs[46:23];
  assign outputs_low    = outputs[22:0];

endmodule
