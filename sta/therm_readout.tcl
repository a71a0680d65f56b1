foreach name {liberty netlist top clock period slew output_load} {
  if {![info exists $name]} {
    error "therm_readout.tcl: variable $name not set"
  }
}

# DESIGN
read_liberty $liberty
read_verilog $netlist
link_design $top

# CONSTRAINTS
# The clock is ideal, with no latency and no uncertainty, so a path's data
# arrival counts from the 50 percent point of the launch edge. No wire load
# model is set, as in the ngspice deck.
create_clock -name $clock -period $period [get_ports $clock]
set_clock_transition $slew [get_clocks $clock]
set_input_transition $slew [all_inputs]
set_load $output_load [all_outputs]
set_cmd_units -time ns -digits 6

proc edge_name {edge} {
  if {$edge == "^" || $edge == "rise"} {
    return rise
  } elseif {$edge == "v" || $edge == "fall"} {
    return fall
  }
  error "therm_readout.tcl: edge $edge"
}

proc cell_name {pin} {
  if {[$pin is_top_level_port]} {
    return port
  }
  return [get_property [$pin instance] ref_name]
}

proc ns {seconds} {
  return [format %.6f [sta::time_sta_ui $seconds]]
}

# the launching clock pin and its edge, from the clock-to-Q arc that the path takes
proc launch_point {path_end first} {
  set backwards [[$path_end path] pins]
  set pin [lindex $backwards [expr {[lsearch -exact $backwards [$first pin]] + 1}]]
  if {$pin == "" || [$first pin] ni $backwards} {
    error "therm_readout.tcl: path from [get_full_name [$first pin]] has no clock pin"
  }
  set edges {}
  foreach timing_edge [get_timing_edges -from $pin -to [$first pin]] {
    foreach arc [$timing_edge timing_arcs] {
      if {[$arc to_edge_name] == [edge_name [$first edge]]} {
        lappend edges [$arc from_edge_name]
      }
    }
  }
  if {[llength [lsort -unique $edges]] != 1} {
    error "therm_readout.tcl: [llength $edges] clock edges launch [get_full_name [$first pin]]"
  }
  return [list $pin [edge_name [lindex $edges 0]] [ns [$path_end source_clk_latency]]]
}

proc only_path {path_ends what} {
  if {[llength $path_ends] != 1} {
    error "therm_readout.tcl: [llength $path_ends] paths $what"
  }
  set path_end [lindex $path_ends 0]
  if {[$path_end check_role] != "setup"} {
    error "therm_readout.tcl: path $what ends at a [$path_end check_role] check"
  }
  return $path_end
}

proc print_path {path_end} {
  set points [get_property $path_end points]
  set end [edge_name [[lindex $points end] edge]]
  lassign [launch_point $path_end [lindex $points 0]] clock_pin clock_edge clock_arrival
  puts "ALSTAVE path end=$end points=[expr {[llength $points] + 1}]"
  puts "ALSTAVE point pin=[get_full_name $clock_pin] cell=[cell_name $clock_pin]\
        edge=$clock_edge arrival=$clock_arrival"
  foreach point $points {
    set pin [$point pin]
    puts "ALSTAVE point pin=[get_full_name $pin] cell=[cell_name $pin]\
          edge=[edge_name [$point edge]] arrival=[get_property $point arrival]"
  }
  puts "ALSTAVE check setup=[ns [$path_end margin]] period=[get_property [get_clocks $::clock] period]\
        slack=[get_property $path_end slack]"
  return [concat [list $clock_pin] [lmap point $points {$point pin}]]
}

# WORST REGISTER TO REGISTER PATH
set worst [only_path [find_timing_paths -from [all_registers -clock_pins] \
                        -to [all_registers -data_pins] -path_delay max] "between registers"]
set pins [print_path $worst]

# SAME PINS, OTHER EDGE AT THE CAPTURE D
set end_edge [edge_name [[lindex [get_property $worst points] end] edge]]
set other [expr {$end_edge == "rise" ? "fall" : "rise"}]
set through {}
foreach pin [lrange $pins 1 end-1] {
  lappend through -through $pin
}
set opposite [find_timing_paths -from [lindex $pins 0] {*}$through -${other}_to [lindex $pins end] \
                -path_delay max]
if {[llength $opposite] == 0} {
  puts "ALSTAVE none end=$other"
} else {
  set opposite [only_path $opposite "to a $other at [get_full_name [lindex $pins end]]"]
  set opposite_points [get_property $opposite points]
  if {[llength $opposite_points] != [llength $pins] - 1} {
    error "therm_readout.tcl: $other path has [llength $opposite_points] points, not\
           [expr {[llength $pins] - 1}]"
  }
  foreach point $opposite_points pin [lrange $pins 1 end] {
    if {[$point pin] != $pin} {
      error "therm_readout.tcl: $other path leaves the worst path at [get_full_name $pin]"
    }
  }
  print_path $opposite
}
