// Reset bench of sar_ctrl: counts unknown output bits from an unknown start

`timescale 1ns / 1ps

module tb_sar_ctrl_reset;

  localparam real HALF = 208.333;

  logic        clk = 1'b0;
  logic        pd;
  logic        decision = 1'b0;
  wire         cmp;
  wire  [56:0] sel;
  wire         smp;
  wire         hold;
  wire         cclk;
  wire  [9:0]  dout;
  wire         eoc;

  int unknown_outputs = 0;
  int checks = 0;

  sar_ctrl dut (.*);

  assign #(20, 2) cmp = cclk & decision;

  // every register and pd start unknown, the clock starts after pd is asserted
  initial begin
    #20;
    forever #(HALF) clk = ~clk;
  end

  task automatic count_unknown(input string where);
    logic [70:0] outputs;
    int count = 0;
    outputs = {eoc, dout, cclk, hold, smp, sel};
    for (int i = 0; i < 71; i++)
      if ($isunknown(outputs[i])) count++;
    if (count != 0 && unknown_outputs == 0)
      $display("%0d unknown output bits %s: %b", count, where, outputs);
    unknown_outputs += count;
    checks++;
  endtask

  initial begin
    #5 pd = 1'b1;
    #5 count_unknown("after pd, before the clock");

    repeat (3) begin
      @(posedge clk);
      #3 count_unknown("with pd high");
    end

    @(negedge clk);
    #50 pd = 1'b0;
    @(posedge clk);

    // the two edges before cycle 1, two conversions and the next cycle 1
    for (int cycle = 0; cycle < 2 + 24 + 1; cycle++) begin
      decision = cycle % 3 == 0;
      #3 count_unknown("after release");
      @(negedge clk);
      #3 count_unknown("after release");
      #(HALF - 6) count_unknown("after release");
      @(posedge clk);
    end

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
