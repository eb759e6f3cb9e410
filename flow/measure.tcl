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
  timing - power - sdf {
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

# delays for the gate-level simulation
if {$measurement eq "sdf"} {
  write_sdf -no_timestamp -no_version -include_typ $::env(SDF_OUT)
  figure sdf_cells [llength [get_cells *]]
}

# power at 2.4 MHz from the simulated switching
if {$measurement eq "power"} {
  need_file $::env(VCD)
  read_vcd -scope $::env(VCD_SCOPE) $::env(VCD)

  sta::redirect_string_begin
  report_activity_annotation
  set annotation [sta::redirect_string_end]
  puts $annotation
  if {![regexp {vcd\s+(\d+)} $annotation -> annotated]} { set annotated 0 }
  if {![regexp {unannotated\s+(\d+)} $annotation -> unannotated]} {
    puts stderr "measure: no annotation count in '$annotation'"
    exit 1
  }
  set pins [expr {$annotated + $unannotated}]
  if {$pins == 0 || $annotated < 0.99 * $pins} {
    puts stderr "measure: the activity file annotates $annotated of $pins pins"
    exit 1
  }
  figure annotated_pins $annotated
  figure pins $pins

  report_power -digits 6
  set scene [sta::cmd_scene]
  set design [sta::design_power $scene]
  puts "design power (internal switching leakage total, W): $design"
  set total [expr {[lindex $design 3] * 1e6}]
  figure power_uw $total

  # clock tree: every cell that drives a clock net
  set clock_cells {}
  foreach net [sta::find_all_clk_nets] {
    foreach pin [get_pins -quiet -of_objects [get_nets [$net getName]] -filter "direction == output"] {
      dict set clock_cells [get_full_name [get_cells -of_objects $pin]] 1
    }
  }
  set clock_uw 0.0
  foreach name [dict keys $clock_cells] {
    set clock_uw [expr {$clock_uw + [lindex [sta::instance_power [get_cells $name] $scene] 3] * 1e6}]
  }

  # Each register's own power is split in two. Its clock part is the internal power
  # left once D and Q are held still (at their simulated duty), and the rest is its
  # data part, which goes to the selects or to the sequence state.
  set registers {}
  foreach cell [all_registers -cells] {
    set name [get_full_name $cell]
    if {![dict exists $clock_cells $name]} {
      dict set registers $name [lindex [sta::instance_power $cell $scene] 3]
    }
  }
  foreach name [dict keys $registers] {
    set cell [get_cells $name]
    foreach pin [concat [get_pins -of_objects $cell -filter "direction == output"] \
                   [get_pins -quiet -of_objects $cell -filter "name == D"]] {
      set_power_activity -pins $pin -activity 0 -duty [lindex [get_property $pin activity] 1]
    }
  }
  set selects_uw 0.0
  set sequence_uw 0.0
  set select_count 0
  dict for {name full} $registers {
    set still [sta::instance_power [get_cells $name] $scene]
    set clock_part [expr {[lindex $still 0] * 1e6}]
    set data_part [expr {$full * 1e6 - $clock_part}]
    set clock_uw [expr {$clock_uw + $clock_part}]
    if {[regexp {^(level|sel)\[} $name]} {
      set selects_uw [expr {$selects_uw + $data_part}]
      incr select_count
    } else {
      set sequence_uw [expr {$sequence_uw + $data_part}]
    }
  }
  if {$select_count == 0} {
    puts stderr "measure: no driver select register found by the names level or sel"
    exit 1
  }
  puts "clock cells [dict size $clock_cells], registers [dict size $registers], select registers $select_count"
  figure power_clock_uw $clock_uw
  figure power_selects_uw $selects_uw
  figure power_sequence_uw $sequence_uw
  figure power_rest_uw [expr {$total - $clock_uw - $selects_uw - $sequence_uw}]
}

# antenna rule on the final routing
if {$measurement eq "checks"} {
  set antenna_nets [check_antennas -verbose]
  figure antenna_violations $antenna_nets
}

exit 0
