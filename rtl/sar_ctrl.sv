// Conversion control of the two-step differential SAR.
// A counter runs through twelve clock cycles per conversion. The array is set to its
// sampling state in cycle 1 and tracks through the high half of cycle 2, then the
// comparator fires in the low half of cycles 3 to 12 and every decision moves one group
// of bottom plates on the rising edge that takes it. The attenuation groups follow
// their inputs while tracking and their parents from cycle 3 on. The code leaves with
// eoc in cycle 1 of the next conversion, and pd parks every plate at ground. Each
// driver's select register is clocked only on the edges that may move it, and the code
// is read back from the plates in cycle 12 instead of a shift register.

module sar_ctrl (
  input  logic        clk,
  input  logic        pd,
  input  logic        cmp,
  output logic [56:0] sel,
  output logic        smp,
  output logic        hold,
  output logic        cclk,
  output logic [9:0]  dout,
  output logic        eoc
);

  // driver selects {gnd, vcm, vref}
  localparam logic [2:0] TO_CM  = 3'b010;
  localparam logic [2:0] TO_GND = 3'b100;

  // driver index
  localparam int PM    = 0;
  localparam int PL    = 7;
  localparam int CREST = 14;
  localparam int NM    = 15;
  localparam int NL    = 16;

  localparam logic [50:0] PARKED   = {17{TO_GND}};
  localparam logic [50:0] SAMPLING = {TO_GND, TO_CM, TO_GND, {7{TO_GND}}, {7{TO_CM}}};

  logic       pd_meta;
  logic       rst;
  logic [3:0] cycle;
  logic [3:0] next_cycle;
  logic [8:0] decided;
  logic       first_decision;
  // every driver's slice of level has its own gated clock
  // verilator lint_off MULTIDRIVEN
  logic [50:0] level;
  // verilator lint_on MULTIDRIVEN
  logic [50:0] level_next;
  logic [16:0] raise;
  logic [16:0] lower;
  logic       reload;
  logic       float_low;
  logic       track_high;
  logic       track_late;
  logic       group_off;
  logic       fire;
  logic [16:0] move;
  logic [16:0] driver_clk;
  logic       dout_clk;

  // power-down synchroniser
  always_ff @(posedge clk or posedge pd)
    if (pd) {rst, pd_meta} <= 2'b11;
    else    {rst, pd_meta} <= {pd_meta, 1'b0};

  // cycle 0 only follows a power-down
  assign next_cycle = reload ? 4'd1 : cycle + 4'd1;

  // plates to move on the coming edge, by the decision on cmp
  always_comb begin
    raise = 17'd0;
    lower = 17'd0;
    if (cycle == 4'd3) begin
      if (cmp) raise[NL:NM]    = 2'b11;
      else     raise[CREST:PM] = {(CREST - PM + 1){1'b1}};
    end else if (cycle == 4'd4) begin
      if (cmp) raise[NL] = 1'b1;
      else     lower[NM] = 1'b1;
    end else if (cycle >= 4'd5 && cycle <= 4'd11) begin
      if (cmp) lower[PM +: 7] = 7'd1 << (cycle - 4'd5);
      else     raise[PL +: 7] = 7'd1 << (cycle - 4'd5);
    end
  end

  assign reload = cycle == 4'd0 || cycle >= 4'd12;

  // Each driver is clocked only when it may move, at most three times a conversion.
  // When it is clocked it always moves or reloads, so its next level needs no hold term.
  assign move = {17{reload}} | raise | lower;

  for (genvar i = 0; i < 17; i++) begin : driver
    assign level_next[3*i +: 3] = reload   ? SAMPLING[3*i +: 3]
                                : raise[i] ? {1'b0, level[3*i + 2], level[3*i + 1] | level[3*i]}
                                :            {level[3*i + 2] | level[3*i + 1], level[3*i], 1'b0};

    always_ff @(posedge driver_clk[i] or posedge rst)
      if (rst) level[3*i +: 3] <= PARKED[3*i +: 3];
      else     level[3*i +: 3] <= level_next[3*i +: 3];
  end

  // decisions read back from the plates
  // A high D1 leaves Crest on ground. D2 to D9 each move one driver by one level (NL
  // up or NM down, then PM down or PL up), and where that driver stands in cycle 12
  // depends only on D1 and its own decision.
  assign first_decision = level[3*CREST + 2];
  assign decided[8] = first_decision;
  assign decided[7] = first_decision ? level[3*NL] : level[3*NL + 1];
  for (genvar k = 0; k < 7; k++) begin : readback
    assign decided[6 - k] = first_decision ? level[3*(PM + k) + 2] : level[3*(PM + k) + 1];
  end

  // clock gates
  // Synthesis takes the kit's gate by name, here and not in a submodule, because the
  // gate-level simulation's SDF reader cannot find instances with dotted names.
`ifdef SYNTHESIS
  sg13g2_lgcp_1 driver_gate [16:0] (.CLK(clk), .GATE(move), .GCLK(driver_clk));
  sg13g2_lgcp_1 dout_gate (.CLK(clk), .GATE(cycle == 4'd12), .GCLK(dout_clk));
`else
  sar_ctrl_clock_gate driver_gate [16:0] (.clk(clk), .enable(move), .gated(driver_clk));
  sar_ctrl_clock_gate dout_gate (.clk(clk), .enable(cycle == 4'd12), .gated(dout_clk));
`endif

  always_ff @(posedge dout_clk or posedge rst)
    if (rst) begin
      dout       <= 10'd0;
    end else begin
      dout <= {decided, cmp};
    end

  // sequence registers
  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      cycle      <= 4'd0;
      eoc        <= 1'b0;
      hold       <= 1'b1;
      track_high <= 1'b0;
      fire       <= 1'b0;
    end else begin
      cycle      <= next_cycle;
      eoc        <= cycle == 4'd12;
      hold       <= next_cycle >= 4'd4;
      track_high <= next_cycle == 4'd2;
      fire       <= next_cycle >= 4'd3;
    end

  // falling-edge flags of cycles 1 and 2
  always_ff @(negedge clk or posedge rst)
    if (rst) begin
      float_low  <= 1'b0;
      track_late <= 1'b0;
    end else begin
      float_low  <= cycle == 4'd1;
      track_late <= cycle == 4'd2;
    end

  // Each pair of flags changes on opposite clock edges and never together, so
  // neither gate below can glitch. smp is the high half of cycle 2, so the tops
  // open half a cycle before the groups go to ground on the rising edge of cycle 3.
  assign smp       = track_high & ~track_late;
  assign group_off = float_low | track_high;

  // The groups take their parents' levels, and every level is off from the falling
  // edge of cycle 1, before their input switches close, to the rising edge of cycle 3.
  assign sel = {{3{~group_off}} & level[3*NL +: 3],
                {3{~group_off}} & level[3*PL +: 3],
                level};

  // fire only changes just after a rising clk edge, while ~clk is already low, so this
  // gated clock cannot glitch. It must stay a single AND at the pin in synthesis.
  assign cclk = fire & ~clk;

endmodule

// Clock gate for simulation: the enable is caught while clk is low.
module sar_ctrl_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated
);

  logic open;

  always_latch
    if (!clk) open = enable;

  assign gated = clk & open;

endmodule
