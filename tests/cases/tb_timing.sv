// Waveform bench of sar_ctrl for the datasheet timing plots (+vcd=PATH)

`timescale 1ns / 1ps

module tb_timing;

  localparam real HALF = 208.333;
  localparam logic [9:0] CODE = 10'h15A;

  logic        clk = 1'b0;
  logic        pd = 1'b0;
  wire         cmp;
  wire  [56:0] sel;
  wire         smp;
  wire         hold;
  wire         cclk;
  wire  [9:0]  dout;
  wire         eoc;
  wire  [3:0]  cycle;
  logic        decision;
  string       vcd_path;

  sar_ctrl dut (.*);

  assign cycle = dut.cycle;

  // comparator gives the bits of CODE, MSB first, in cycles 3 to 12
  always_comb decision = cycle >= 4'd3 && cycle <= 4'd12 ? CODE[4'd12 - cycle] : 1'b0;

  assign #(20, 2) cmp = cclk & decision;

  always #(HALF) clk = ~clk;

  initial begin
    if (!$value$plusargs("vcd=%s", vcd_path)) $fatal(1, "no +vcd=PATH given");
    $dumpfile(vcd_path);
    $dumpvars(1, tb_timing);

    #10 pd = 1'b1;
    repeat (3) @(posedge clk);
    @(negedge clk);
    #50 pd = 1'b0;

    // three whole conversions, then pd in the high half of cycle 7 of the fourth
    repeat (2 + 3 * 12 + 7) @(posedge clk);
    #100 pd = 1'b1;

    // release in a low half, away from both edges
    repeat (4) @(posedge clk);
    #(HALF + 60) pd = 1'b0;

    // three conversions after the release and the eoc of the last
    repeat (2 + 3 * 12 + 2) @(posedge clk);
    $finish;
  end

endmodule
