// sar_ctrl for ngspice d_cosim, built with vlnggen

// The shim behind vlnggen handles ports of at most 32 bits, so the 65 output bits are
// split in three ports of the same storage class, which Verilator keeps in declaration
// order. The d_cosim output list then runs from outputs[64] (eoc) down to outputs[0]
// (sel[0]), and the input list from inputs[2] (cmp) down to inputs[0] (clk).
module sar_ctrl_cosim (
  input  logic [2:0]  inputs,
  output logic [21:0] outputs_high,
  output logic [21:0] outputs_middle,
  output logic [20:0] outputs_low
);

  logic [64:0] outputs;

  sar_ctrl control (
    .clk  (inputs[0]),
    .pd   (inputs[1]),
    .cmp  (inputs[2]),
    .sel  (outputs[50:0]),
    .smp  (outputs[51]),
    .hold (outputs[52]),
    .cclk (outputs[53]),
    .dout (outputs[63:54]),
    .eoc  (outputs[64])
  );

  assign outputs_high   = outputs[64:43];
  assign outputs_middle = outputs[42:21];
  assign outputs_low    = outputs[20:0];

endmodule
