// Self-checking bench of sar_ctrl against the control vectors (+vectors=PATH)

`timescale 1ns / 1ps

module tb_sar_ctrl;

  localparam real HALF   = 208.333;
  localparam int  CODES  = 1024;
  localparam int  CYCLES = 12;
  localparam int  DRIVERS = 19;
  localparam logic [56:0] PARKED = {19{3'b100}};

  logic        clk = 1'b0;
  logic        pd = 1'b0;
  logic        decision = 1'b0;
  wire         cmp;
  wire  [56:0] sel;
  wire         smp;
  wire         hold;
  wire         cclk;
  wire  [9:0]  dout;
  wire         eoc;

  logic [56:0] expected [CODES * CYCLES];
  bit          present  [CODES * CYCLES];

  int  failures = 0;
  int  reported = 0;
  int  conversions = 0;
  int  eoc_pulses = 0;
  int  latency_errors = 0;
  int  shown_code = 0;
  int  pending_code = 0;
  bit  eoc_due = 1'b0;
  bit  armed = 1'b0;

  sar_ctrl dut (.*);

  // comparator model: decision 20 ns after cclk rises, reset 2 ns after it falls
  assign #(20, 2) cmp = cclk & decision;

  always #(HALF) clk = ~clk;

  task automatic fail(input string what);
    failures++;
    if (reported < 20) begin
      $display("FAIL at %0t ps: %s", $time, what);
      reported++;
    end
  endtask

  // vector file
  function automatic logic [2:0] select_of(input byte level);
    case (level)
      "R": return 3'b001;
      "C": return 3'b010;
      "G": return 3'b100;
      "Z": return 3'b000;
      default: return 3'bxxx;
    endcase
  endfunction

  function automatic bit blank(input string line);
    for (int i = 0; i < line.len(); i++)
      if (line[i] != " " && line[i] != "\t" && line[i] != "\r" && line[i] != "\n") return 1'b0;
    return 1'b1;
  endfunction

  task automatic load_vectors(input string path);
    int    fd;
    int    count;
    int    code;
    int    cycle;
    int    line_number = 0;
    int    entries = 0;
    string line;
    string levels;
    string extra;
    logic [2:0] level;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open vector file '%s'", path);

    while ($fgets(line, fd) != 0) begin
      line_number++;
      if (blank(line) || line[0] == "#") continue;

      levels = "";
      count = $sscanf(line, "%d %d %s %s", code, cycle, levels, extra);
      if (count != 3 || code < 0 || code >= CODES || cycle < 1 || cycle > CYCLES
          || levels.len() != DRIVERS)
        $fatal(1, "%s:%0d: cannot read '%s'", path, line_number, line);
      if (present[code * CYCLES + cycle - 1])
        $fatal(1, "%s:%0d: code %0d cycle %0d given twice", path, line_number, code, cycle);

      for (int i = 0; i < DRIVERS; i++) begin
        level = select_of(levels[i]);
        if ($isunknown(level))
          $fatal(1, "%s:%0d: level '%c' is not R, C, G or Z", path, line_number, levels[i]);
        expected[code * CYCLES + cycle - 1][3*i +: 3] = level;
      end
      present[code * CYCLES + cycle - 1] = 1'b1;
      entries++;
    end
    $fclose(fd);

    if (entries != CODES * CYCLES)
      $fatal(1, "%s holds %0d entries, expected %0d", path, entries, CODES * CYCLES);
  endtask

  // drivers with more than one select, or none where only a group may float
  function automatic int bad_drivers(input logic [56:0] selects);
    int count = 0;
    for (int i = 0; i < DRIVERS; i++)
      case (selects[3*i +: 3])
        3'b001, 3'b010, 3'b100: ;
        3'b000: if (i < 17) count++;
        default: count++;
      endcase
    return count;
  endfunction

  // outputs may only move on these edges
  localparam longint HALF_PS = 208333;

  realtime t_pd = -1.0;

  function automatic longint now_ps();
    return longint'($realtime * 1000.0);
  endfunction

  function automatic bit at_rise();
    return now_ps() % HALF_PS == 0 && (now_ps() / HALF_PS) % 2 == 1;
  endfunction

  function automatic bit at_fall();
    return now_ps() > 0 && now_ps() % HALF_PS == 0 && (now_ps() / HALF_PS) % 2 == 0;
  endfunction

  function automatic bit on_rise_or_pd();
    return at_rise() || $realtime == t_pd;
  endfunction

  realtime t_change [7];

  initial foreach (t_change[i]) t_change[i] = -1.0;

  task automatic changed(input int id, input string name, input bit allowed);
    if (!armed) return;
    if ($realtime == t_change[id]) fail($sformatf("%s glitches", name));
    t_change[id] = $realtime;
    if (!allowed) fail($sformatf("%s moves off its clock edge", name));
  endtask

  always @(sel) begin
    if (armed && bad_drivers(sel) != 0)
      fail($sformatf("%0d drivers without a single select, sel = %b", bad_drivers(sel), sel));
  end
  always @(sel[50:0])  changed(0, "sel", on_rise_or_pd());
  always @(sel[56:51]) changed(6, "group sel", on_rise_or_pd() || at_fall());
  always @(hold) changed(1, "hold", on_rise_or_pd());
  always @(eoc)  changed(2, "eoc", on_rise_or_pd());
  always @(dout) changed(3, "dout", on_rise_or_pd());
  always @(smp)  changed(4, "smp", smp ? at_rise() : at_fall() || $realtime == t_pd);
  always @(cclk) changed(5, "cclk", cclk ? at_fall() : on_rise_or_pd());

  always @(posedge eoc) eoc_pulses++;

  // hold and smp never overlap, checked 1 ps after either rises
  always @(posedge smp or posedge hold)
    #0.001 if (armed && smp === 1'b1 && hold === 1'b1) fail("hold and smp both high");

  // rising edges from the release of pd to the start of cycle 1
  int edges_since_release = 0;
  bit waiting_release = 1'b0;

  always @(negedge pd) begin
    edges_since_release = 0;
    waiting_release = 1'b1;
  end
  always @(posedge clk) if (!pd) edges_since_release++;
  always @(negedge hold)
    if (waiting_release) begin
      waiting_release = 1'b0;
      $display("pd release to cycle 1: %0d rising edges", edges_since_release);
      if (edges_since_release != 3) begin
        latency_errors++;
        fail($sformatf("cycle 1 starts %0d rising edges after pd release", edges_since_release));
      end
    end

  // output checks
  task automatic expect_bit(input string name, input logic value, input logic wanted);
    if (value !== wanted) fail($sformatf("%s = %b, expected %b", name, value, wanted));
  endtask

  task automatic check_parked();
    if (sel !== PARKED) fail($sformatf("sel = %b while powered down", sel));
    expect_bit("smp", smp, 1'b0);
    expect_bit("cclk", cclk, 1'b0);
    expect_bit("hold", hold, 1'b1);
    expect_bit("eoc", eoc, 1'b0);
    if (dout !== 10'd0) fail($sformatf("dout = %b while powered down", dout));
  endtask

  task automatic check_point(input int code, input int cycle, input bit low_half, input bit last);
    logic [56:0] wanted;
    logic [5:0]  groups;
    expect_bit($sformatf("smp in cycle %0d", cycle), smp, cycle == 2 && !low_half);
    // groups: on ground with their parents, then off until cycle 3
    groups = sel[56:51];
    if (cycle == 1 && !low_half && groups !== 6'b100100)
      fail($sformatf("group selects %b in the high half of cycle 1, expected both on ground", groups));
    if ((cycle == 1 && low_half || cycle == 2) && groups !== 6'b000000)
      fail($sformatf("group selects %b in cycle %0d, expected every level off", groups, cycle));
    expect_bit($sformatf("hold in cycle %0d", cycle), hold, cycle >= 4);
    expect_bit($sformatf("cclk in cycle %0d", cycle), cclk, cycle >= 3 && low_half);
    expect_bit($sformatf("eoc in cycle %0d", cycle), eoc, cycle == 1 && eoc_due);
    if (dout !== shown_code[9:0])
      fail($sformatf("dout = %0d in cycle %0d, expected %0d", dout, cycle, shown_code));
    if (last) begin
      wanted = expected[code * CYCLES + cycle - 1];
      if (sel !== wanted)
        fail($sformatf("code %0d cycle %0d: sel = %b, expected %b", code, cycle, sel, wanted));
    end
  endtask

  // one cycle, entered at the rising edge that starts it
  task automatic run_cycle(input int code, input int cycle);
    decision = cycle >= 3 ? code[12 - cycle] : 1'b0;
    if (cycle == 1 && eoc_due) shown_code = pending_code;
    #3 check_point(code, cycle, 1'b0, 1'b0);
    #(HALF - 6) check_point(code, cycle, 1'b0, 1'b0);
    @(negedge clk);
    #3 check_point(code, cycle, 1'b1, 1'b0);
    #(HALF - 6) check_point(code, cycle, 1'b1, 1'b1);
    if (cycle == 1) eoc_due = 1'b0;
    @(posedge clk);
  endtask

  task automatic run_conversion(input int code);
    for (int cycle = 1; cycle <= CYCLES; cycle++) run_cycle(code, cycle);
    conversions++;
    eoc_due = 1'b1;
    pending_code = code;
  endtask

  task automatic power_down(input real delay);
    #(delay);
    t_pd = $realtime;
    pd = 1'b1;
    #1 check_parked();
    eoc_due = 1'b0;
    shown_code = 0;
  endtask

  // release pd, then wait for the edge that starts cycle 1
  task automatic power_up(input real delay);
    #(delay) pd = 1'b0;
    repeat (2) begin
      @(posedge clk);
      #3 check_parked();
    end
    @(posedge clk);
  endtask

  string path;
  int    first_code;

  initial begin
    if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors=PATH given");
    load_vectors(path);

    // power-down from the start
    #1;
    t_pd = $realtime;
    pd = 1'b1;
    repeat (3) @(posedge clk);
    armed = 1'b1;
    #3 check_parked();
    @(negedge clk);
    power_up(50.0);

    // every code back to back
    for (int code = 0; code < CODES; code++) run_conversion(code);

    // pd in the high half of cycle 7, released in a low half
    first_code = 700;
    for (int cycle = 1; cycle <= 6; cycle++) run_cycle(first_code, cycle);
    power_down(50.0);
    repeat (3) begin
      @(posedge clk);
      #3 check_parked();
    end
    @(negedge clk);
    power_up(60.0);
    run_conversion(341);
    run_conversion(682);

    // short pd pulse while tracking in cycle 2
    run_cycle(1000, 1);
    @(negedge clk);
    power_down(30.0);
    power_up(40.0);
    run_conversion(23);

    // pd while cclk is high in cycle 9, released in a high half
    for (int cycle = 1; cycle <= 8; cycle++) run_cycle(555, cycle);
    @(negedge clk);
    power_down(100.0);
    repeat (2) @(posedge clk);
    power_up(60.0);
    run_conversion(1023);
    run_conversion(0);

    if (eoc_pulses != conversions - 1)
      fail($sformatf("%0d eoc pulses for %0d collected conversions", eoc_pulses, conversions - 1));
    if (latency_errors != 0)
      fail($sformatf("%0d releases with the wrong latency", latency_errors));

    $display("conversions = %0d", conversions);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
