foreach name {liberty netlist top input_slew output_load} {
  if {![info exists $name]} {
    error "therm_encoder.tcl: variable $name not set"
  }
}

# DESIGN
read_liberty $liberty
read_verilog $netlist
link_design $top

# CONSTRAINTS
# No wire load model is set, so every net carries only its pin loads and the
# fixed load on each output, which is what the ngspice deck has.
set_input_transition $input_slew [all_inputs]
set_load $output_load [all_outputs]
set_cmd_units -time ns -digits 6

proc edge_name {point} {
  set edge [$point edge]
  if {$edge == "^"} {
    return rise
  } elseif {$edge == "v"} {
    return fall
  }
  error "therm_encoder.tcl: edge $edge at [get_full_name [$point pin]]"
}

proc cell_name {pin} {
  if {[$pin is_top_level_port]} {
    return port
  }
  return [get_property [$pin instance] ref_name]
}

proc only_path {paths what} {
  if {[llength $paths] != 1} {
    error "therm_encoder.tcl: [llength $paths] paths $what"
  }
  set points [get_property [lindex $paths 0] points]
  if {[llength $points] < 3} {
    error "therm_encoder.tcl: path $what has [llength $points] points"
  }
  return $points
}

proc print_path {points} {
  set start [edge_name [lindex $points 0]]
  puts "ALSTAVE path start=$start points=[llength $points]"
  foreach point $points {
    set pin [$point pin]
    puts "ALSTAVE point pin=[get_full_name $pin] cell=[cell_name $pin]\
          edge=[edge_name $point] arrival=[get_property $point arrival]"
  }
}

# WORST PATH
set worst [only_path [find_timing_paths -unconstrained -path_delay max] "over the design"]
print_path $worst

# SAME PINS, OTHER START EDGE
set pins {}
foreach point $worst {
  lappend pins [$point pin]
}
set start [lindex $pins 0]
set end [lindex $pins end]
if {![$start is_top_level_port] || ![$end is_top_level_port]} {
  error "therm_encoder.tcl: worst path runs from [get_full_name $start] to [get_full_name $end]"
}
set other [expr {[edge_name [lindex $worst 0]] == "rise" ? "fall" : "rise"}]
set through {}
foreach pin [lrange $pins 1 end-1] {
  lappend through -through $pin
}
set opposite [only_path [find_timing_paths -${other}_from [get_ports [get_full_name $start]] \
                           {*}$through -to [get_ports [get_full_name $end]] \
                           -unconstrained -path_delay max] "from $other at [get_full_name $start]"]
if {[llength $opposite] != [llength $worst]} {
  error "therm_encoder.tcl: $other path has [llength $opposite] points, not [llength $worst]"
}
foreach point $opposite pin $pins {
  if {[$point pin] != $pin} {
    error "therm_encoder.tcl: $other path leaves the worst path at [get_full_name $pin]"
  }
}
print_path $opposite
