# figures from the final database, one OpenROAD session per measurement

proc need_file {path} {
  if {![file readable $path]} {
    puts stderr "measure: missing $path"
    exit 1
  }
}

proc figure {name value} {
  if {![string is double -strict $value] || abs($value) > 1e6} {
    puts stderr "measure: $name has no finite value ($value)"
    exit 1
  }
  puts [format "FIGURE %s %.4f" $name $value]
}

set measurement $::env(MEASURE)
set results $::env(RESULTS)
set odb $results/6_final.odb
set spef $results/6_final.spef
need_file $odb

# design
switch $measurement {
  timing - power {
    need_file $::env(LIBERTY)
    need_file $::env(SDC)
    need_file $spef
    read_liberty $::env(LIBERTY)
    read_db $odb
    read_sdc $::env(SDC)
    set_propagated_clock [all_clocks]
    read_spef $spef
  }
  checks {
    read_db $odb
  }
  default {
    puts stderr "measure: unknown measurement $measurement"
    exit 1
  }
}

# worst slack at one corner
if {$measurement eq "timing"} {
  set_timing_derate -early 0.95
  set_timing_derate -late 1.05
  if {![check_setup -verbose]} {
    puts stderr "measure: the constraints leave paths unclocked or unconstrained"
    exit 1
  }
  report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout}
  report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout}
  report_check_types -max_slew -max_capacitance -max_fanout -violators
  figure setup_slack [worst_slack -max]
  figure hold_slack [worst_slack -min]
}

# power at 2.4 MHz
# cmp toggles 0.1 times per clock period with a duty of one half, the timer's own
# default, and pd stays low. The timer carries this through the logic to every net.
if {$measurement eq "power"} {
  set_power_activity -input -activity 0.1 -duty 0.5
  set_power_activity -input_ports [get_ports pd] -activity 0 -duty 0
  report_power -digits 6
  set design [sta::design_power [sta::cmd_scene]]
  puts "design power (internal switching leakage total, W): $design"
  figure power_uw [expr {[lindex $design 3] * 1e6}]
}

# antenna rule on the final routing
if {$measurement eq "checks"} {
  set antenna_nets [check_antennas -verbose]
  figure antenna_violations $antenna_nets
}

exit 0
