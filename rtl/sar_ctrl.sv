// Conversion control of the two-step differential SAR.
// A counter runs through twelve clock cycles per conversion. The array is set to its
// sampling state in cycle 1 and tracks through the high half of cycle 2, then the
// comparator fires in the low half of cycles 3 to 12 and every decision moves one group
// of bottom plates on the rising edge that takes it. The attenuation groups follow
// their inputs while tracking and their parents from cycle 3 on. The code leaves with
// eoc in cycle 1 of the next conversion, and pd parks every plate at ground.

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
  logic [50:0] level;
  logic [50:0] level_next;
  logic [16:0] raise;
  logic [16:0] lower;
  logic       reload;
  logic       float_low;
  logic       track_high;
  logic       track_late;
  logic       group_off;
  logic       fire;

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

  for (genvar i = 0; i < 17; i++) begin : driver
    logic [2:0] now;
    logic [2:0] up;
    logic [2:0] down;

    assign now  = level[3*i +: 3];
    assign up   = {1'b0, now[2], now[1] | now[0]};
    assign down = {now[2] | now[1], now[0], 1'b0};

    assign level_next[3*i +: 3] = reload   ? SAMPLING[3*i +: 3]
                                : raise[i] ? up
                                : lower[i] ? down
                                : now;
  end

  // sequence registers
  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      cycle      <= 4'd0;
      level      <= PARKED;
      decided    <= 9'd0;
      dout       <= 10'd0;
      eoc        <= 1'b0;
      hold       <= 1'b1;
      track_high <= 1'b0;
      fire       <= 1'b0;
    end else begin
      cycle      <= next_cycle;
      level      <= level_next;
      if (cycle >= 4'd3 && cycle <= 4'd11)
        decided <= {decided[7:0], cmp};
      if (cycle == 4'd12)
        dout <= {decided, cmp};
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
