# Routed block timing at one corner

set corner $::env(CORNER)
set block_dir $::env(BLOCK_DIR)
set design central_five
set period 10
set liberty lib/kodyn_$corner.lib
set netlist $block_dir/6_final.v
set parasitics $block_dir/6_final.spef
if {[info exists ::env(REPORT_DIR)]} {
  set report_dir $::env(REPORT_DIR)
} else {
  set report_dir $block_dir/timing
}
set report_file $report_dir/$corner.rpt

# Take net loads in place of the parasitics when given
# The path bench loads each net with its wiring from signoff's extraction, so that OpenSTA and ngspice see one layout.
if {[info exists ::env(LOADS)]} {
  set parasitics $::env(LOADS)
  set parasitics_kind "net loads"
} else {
  set parasitics_kind SPEF
}
set path_fields {slew cap input_pins}

# Bisect the period between these bounds in a fixed number of steps
set shortest_low 0.1
set shortest_high $period
set shortest_steps 20

proc capture {script} {
  sta::redirect_string_begin
  set failed [catch {uplevel 1 $script} message options]
  set text [sta::redirect_string_end]
  if {$failed} {
    return -options $options $message
  }
  return $text
}

proc section {title} {
  return "\n## $title\n"
}

# sta::worst_slack_cmd answers in seconds, where get_property answers in ns.
proc nanoseconds {seconds} {
  return [expr {$seconds * 1e9}]
}

proc clock_at {period} {
  create_clock -name clk -period $period [get_ports clk]
  set_propagated_clock [get_clocks clk]
}

proc worst_setup_slack {} {
  return [nanoseconds [sta::worst_slack_cmd max]]
}

# Start without the old report
foreach input [list $liberty $netlist $parasitics] {
  if {![file exists $input]} {
    error "timing: $corner has no input $input"
  }
}
file mkdir $report_dir
file delete -force $report_file
puts "timing: $corner from $liberty, $netlist and $parasitics"

# Read the corner and the routed block
read_liberty $liberty
read_verilog $netlist
link_design $design
if {$parasitics_kind eq "SPEF"} {
  read_spef $parasitics
} else {
  source $parasitics
}
clock_at $period

# Drive every input with a 50 ps ramp
# An ideal edge at the ports would read the cells' clock arcs below their first index point.
set input_slew 0.05
set_input_transition $input_slew [all_inputs]

set report "# Timing of $design at $corner\n"
append report "liberty: $liberty\nnetlist: $netlist\nparasitics: $parasitics ($parasitics_kind)\n"
append report "clock: clk, period $period ns, propagated, inputs driven with a $input_slew ns transition\n"

# Count the linked instances
# TAP and FILL have no signal pins, so they link with nothing to time.
set masters [dict create]
foreach instance [get_cells *] {
  if {[llength [get_lib_cells -quiet -of_objects $instance]] == 0} {
    error "timing: $corner: [get_full_name $instance] has no Liberty cell"
  }
  dict incr masters [get_property $instance ref_name]
}
append report [section "Linked instances"]
foreach master [lsort [dict keys $masters]] {
  append report "$master [dict get $masters $master]\n"
}

# Check the parasitics reach every net that has a load
# VDD, VSS and VREF are supply nets of the power grid, which OpenRCX leaves out, and carry no arc.
set supplies {VDD VSS VREF}
if {$parasitics_kind ne "SPEF"} {
  append report [section "Net loads"]
  foreach net [get_nets *] {
    set name [get_full_name $net]
    set loads [get_pins -quiet -of_objects $net -filter "direction == input"]
    if {$name ni $supplies && [llength $loads] > 0 && $name ni $::loaded_names} {
      error "timing: $corner: $name drives [llength $loads] loads with no entry in $parasitics"
    }
  }
  append report "$::loaded_nets nets loaded from $parasitics\n"
} else {
  set annotation [capture {report_parasitic_annotation -report_unannotated}]
  append report [section "Parasitic annotation"] $annotation
  set listing ""
  foreach line [split $annotation "\n"] {
    if {[regexp {^Found (\d+) (unannotated|partially unannotated) drivers\.$} $line -> count listing]} {
      if {$listing eq "partially unannotated" && $count > 0} {
        error "timing: $corner: $count drivers are only partly covered by $parasitics"
      }
      continue
    }
    set driver [string trim $line]
    if {$driver eq ""} {
      continue
    }
    if {$listing ne "unannotated"} {
      error "timing: $corner: unexpected line '$line' in the parasitic annotation"
    }

    # Find the driver's net, through its pin or, for a port, by its name
    # An unconnected pin has no net, which the Tcl binding returns as NULL.
    set pin [get_pins -quiet $driver]
    if {$pin ne ""} {
      set net [$pin net]
    } else {
      set net [get_nets -quiet $driver]
    }
    if {$net eq "NULL" || $net eq "" || [get_full_name $net] in $supplies} {
      continue
    }
    set loads [get_pins -quiet -of_objects $net -filter "direction == input"]
    if {[llength $loads] > 0} {
      error "timing: $corner: $driver drives [llength $loads] loads on [get_full_name $net] with no parasitics"
    }
  }
}

# Report the worst paths
append report [section "Worst setup path at $period ns"]
append report [capture {
  report_checks -path_delay max -format full_clock_expanded -fields $path_fields -digits 3
}]
append report [section "Worst hold path at $period ns"]
append report [capture {
  report_checks -path_delay min -format full_clock_expanded -fields $path_fields -digits 3
}]
set domino_inputs {}
foreach gate [get_cells -filter "ref_name == CCDOR8"] {
  lappend domino_inputs {*}[get_pins [get_full_name $gate]/A*]
}
append report [section "Domino input setup at $period ns"]
append report [capture {
  report_checks -path_delay max -to $domino_inputs -format full_clock_expanded -fields $path_fields -digits 3
}]
append report [section "Pulse width at $period ns"]
append report [capture {report_check_types -min_pulse_width}]

set setup_slack [worst_setup_slack]
set hold_slack [nanoseconds [sta::worst_slack_cmd min]]
set domino_slack [get_property [lindex [find_timing_paths -path_delay max -to $domino_inputs] 0] slack]
puts [format "timing: %s at %g ns, worst setup slack %.3f ns, worst hold slack %.3f ns" \
  $corner $period $setup_slack $hold_slack]

# Compare report_clock_min_period with each pair of edges
# report_clock_min_period keeps only rise to rise and fall to fall paths. A path between opposite
# edges spans half the period, so its slack reaches zero at the period less twice its slack.
set clock [get_clocks clk]
append report [section "report_clock_min_period"]
append report [capture {report_clock_min_period -include_port_paths}]
set edge_pairs {
  rise rise 1 "rise to rise"
  fall fall 1 "fall to fall"
  fall rise 2 "fall to rise"
  rise fall 2 "rise to fall"
}
foreach {from to share label} $edge_pairs {
  set found [find_timing_paths -path_delay max -${from}_from $clock -${to}_to $clock]
  if {[llength $found] == 0} {
    append report "$label: no path\n"
  } else {
    set slack [get_property [lindex $found 0] slack]
    append report [format "%s: worst slack %.3f ns at %g ns, zero slack at %.3f ns\n" \
      $label $slack $period [expr {$period - $share * $slack}]]
  }
}
set tool_period [nanoseconds [sta::find_clk_min_period $clock 1]]

# Bisect the period on the worst setup slack
append report [section "Shortest period by bisection"]
append report "bisection of the period on the worst setup slack, $shortest_steps steps from $shortest_low"
append report " to $shortest_high ns, a fresh create_clock each step\n"
set low $shortest_low
set high $shortest_high
foreach {bound expected} [list $low fail $high pass] {
  clock_at $bound
  set slack [worst_setup_slack]
  set outcome [expr {$slack >= 0 ? "pass" : "fail"}]
  append report [format "bound %.6f ns: worst setup slack %.6f ns, %s\n" $bound $slack $outcome]
  if {$outcome ne $expected} {
    error "timing: $corner: the worst setup slack at $bound ns is $slack ns, the bisection needs a $expected there"
  }
}
for {set step 1} {$step <= $shortest_steps} {incr step} {
  set middle [expr {($low + $high) / 2.0}]
  clock_at $middle
  set slack [worst_setup_slack]
  if {$slack >= 0} {
    set high $middle
    set outcome pass
  } else {
    set low $middle
    set outcome fail
  }
  append report [format "step %d at %.6f ns: worst setup slack %.6f ns, %s\n" $step $middle $slack $outcome]
}
puts [format "timing: %s shortest period %.4f ns after %d steps" $corner $high $shortest_steps]

# Report the limiting path at the shortest period
clock_at $high
append report [section "Worst setup path at the shortest period"]
append report [capture {
  report_checks -path_delay max -format full_clock_expanded -fields $path_fields -digits 3
}]
append report [section "Pulse width at the shortest period"]
append report [capture {report_check_types -min_pulse_width}]

# Write the figures
append report [section "Figures"]
append report [format "worst setup slack at %g ns (ns): %.3f\n" $period $setup_slack]
append report [format "worst hold slack at %g ns (ns): %.3f\n" $period $hold_slack]
append report [format "domino input setup slack at %g ns (ns): %.3f\n" $period $domino_slack]
append report [format "report_clock_min_period (ns): %.3f\n" $tool_period]
append report [format "shortest period by bisection (ns): %.6f\n" $high]
append report [format "last failing period (ns): %.6f\n" $low]

set partial $report_file.partial
set channel [open $partial w]
puts -nonewline $channel $report
close $channel
file rename -force $partial $report_file
puts "timing: wrote $report_file"
