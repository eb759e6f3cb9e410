# sar_ctrl timing constraints

current_design sar_ctrl

# clock
set clk_period 416.667
set io_fraction 0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# power-down
set_input_delay -max [expr {$io_fraction * $clk_period}] -clock clk [get_ports pd]
set_input_delay -min 0 -clock clk [get_ports pd]

# pd presets both synchroniser flops whenever it rises, and its release reaches the
# logic only through the second flop, so a removal check on pd means nothing. Recovery
# stays timed to keep a bound on the wire.
set_false_path -hold -from [get_ports pd]

# comparator decision
# The comparator fires on the falling clk edge and decides within 40 ns, so cmp is
# settled well before 0.7 of the period. It can move again as soon as cclk falls after
# the next rising edge, so the hold side assumes no delay at all.
set_input_delay -max [expr {0.7 * $clk_period}] -clock clk [get_ports cmp]
set_input_delay -min 0 -clock clk [get_ports cmp]

# outputs
# cclk is clk gated by fire and leaves as data, so it is timed like the other outputs.
set_output_delay -max [expr {$io_fraction * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
