// Switching activity of sar_ctrl over back-to-back conversions (+vcd=PATH +trace=PATH)

`timescale 1ns / 1ps

module tb_sar_ctrl_activity;

  localparam real HALF        = 208.333;
  localparam int  CYCLES      = 12;
  localparam int  CONVERSIONS = 32;

  logic        clk = 1'b0;
  logic        pd = 1'b1;
  logic        decision = 1'b0;
  wire         cmp;
  wire  [56:0] sel;
  wire         smp;
  wire         hold;
  wire         cclk;
  wire  [9:0]  dout;
  wire         eoc;

  sar_ctrl dut (.*);

  // comparator model: decision 20 ns after cclk rises, reset 2 ns after it falls
  assign #(20, 2) cmp = cclk & decision;

  always #(HALF) clk = ~clk;

  `ifdef SDF
  initial $sdf_annotate(`SDF, dut);
  `endif

  // Codes of a sine near Nyquist, 13 periods in 32 conversions, spanning codes 31 to 992,
  // so every bit decision takes both values many times.
  function automatic int code_of(input int index);
    real phase;
    phase = 2.0 * 3.14159265358979 * 13.0 * index / CONVERSIONS + 0.3;
    return int'($floor(511.5 + 480.0 * $sin(phase) + 0.5));
  endfunction

  // outputs at the end of each half cycle
  string vcd_path;
  string trace_path;
  int    trace;

  task automatic sample(input int conversion, input int cycle, input bit low_half);
    $fdisplay(trace, "%0d %0d %0d %b %b %b %b %b %b %b", conversion, cycle, low_half,
              eoc, dout, cclk, hold, smp, sel, cmp);
  endtask

  // The dump window opens and closes 6 ns before a rising edge, so it holds exactly
  // whole conversions and no edge falls on its boundary.
  task automatic run_conversion(input int conversion, input int code);
    for (int cycle = 1; cycle <= CYCLES; cycle++) begin
      decision = cycle >= 3 ? code[12 - cycle] : 1'b0;
      #(HALF - 6) sample(conversion, cycle, 1'b0);
      @(negedge clk);
      #(HALF - 6) sample(conversion, cycle, 1'b1);
      if (cycle == CYCLES && conversion == 0) begin
        $dumpfile(vcd_path);
        $dumpvars(2, dut);
      end
      if (cycle == CYCLES && conversion == CONVERSIONS) return;
      @(posedge clk);
    end
  endtask

  initial begin
    if (!$value$plusargs("vcd=%s", vcd_path)) $fatal(1, "no +vcd=PATH given");
    if (!$value$plusargs("trace=%s", trace_path)) $fatal(1, "no +trace=PATH given");
    trace = $fopen(trace_path, "w");
    if (trace == 0) $fatal(1, "cannot write '%s'", trace_path);

    // release pd in a low half, cycle 1 starts on the third rising edge
    repeat (3) @(posedge clk);
    @(negedge clk);
    #50 pd = 1'b0;
    repeat (3) @(posedge clk);

    // one warm-up conversion, so the window starts from a steady state
    run_conversion(0, code_of(CONVERSIONS - 1));

    for (int conversion = 1; conversion <= CONVERSIONS; conversion++)
      run_conversion(conversion, code_of(conversion - 1));
    $dumpflush;

    $fclose(trace);
    $display("conversions = %0d", CONVERSIONS);
    $finish;
  end

endmodule
