foreach name {liberty netlist top input_slew tap_load last_tap} {
  if {![info exists $name]} {
    error "delay_line.tcl: variable $name not set"
  }
}

# DESIGN
read_liberty $liberty
read_verilog $netlist
link_design $top

# CONSTRAINTS
# No wire load model is set, so every net carries only its pin and tap loads,
# which is what the ngspice chain has.
set_input_transition $input_slew [get_ports in]
set_load $tap_load [get_ports -filter "direction == output" *]
set_cmd_units -time ns -digits 6

# WHOLE PATH
foreach edge {rise fall} {
  set paths [find_timing_paths -${edge}_from [get_ports in] -to [get_ports $last_tap] \
               -unconstrained -path_delay max]
  if {[llength $paths] != 1} {
    error "delay_line.tcl: [llength $paths] $edge paths from in to $last_tap"
  }
  set stages 0
  foreach point [get_property [lindex $paths 0] points] {
    set pin [get_property $point pin]
    if {[string first / [get_full_name $pin]] >= 0
        && [get_property $pin direction] == "output"} {
      incr stages
    }
    set end $pin
    set arrival [get_property $point arrival]
  }
  puts "ALSTAVE path $edge stages=$stages end=[get_full_name $end] arrival=$arrival"
}
