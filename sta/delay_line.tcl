foreach name {liberty netlist top input_slew taps edges setting} {
  if {![info exists $name]} {
    error "delay_line.tcl: variable $name not set"
  }
}
if {![string is integer -strict $setting] || $setting < 0 || $setting > 7} {
  error "delay_line.tcl: setting $setting is not 0 to 7"
}

# DESIGN
read_liberty $liberty
read_verilog $netlist
link_design $top

# CONSTRAINTS
# No wire load model and no port load are set, so every tap carries only the
# next stage and its sampler's D pin, and the pdinv_1 output only stage1, which
# is what the ngspice chain has.
set_input_transition $input_slew [get_ports in]
set_cmd_units -time ns -digits 6

# PDINV_1 SETTING
# Each A to Y arc of pdinv_1 has a when condition on S2 S1 S0, and the constants
# disable every arc but the one of this setting for the arrival search. OpenSTA's
# delay calculation still merges the output slews of the arcs that they disable, the
# largest in max analysis and the smallest in min analysis, and the next stage takes
# that slew. So every edge that the constants disable is disabled outright as well.
foreach bit {2 1 0} {
  set_case_analysis [expr {($setting >> $bit) & 1}] [get_ports "s\[$bit\]"]
}
foreach edge [concat {*}[get_timing_edges -of_objects [get_cells *]]] {
  if {[$edge is_disabled_constant]} {
    set_disable_timing $edge
  }
}
set live 0
foreach edge [get_timing_edges -from [get_pins stage0/A] -to [get_pins stage0/Y]] {
  if {![$edge is_disabled_constant]} {
    incr live
  }
}
if {$live != 1} {
  error "delay_line.tcl: setting $setting leaves $live pdinv_1 arcs from A to Y, expected 1"
}

# PATH TO EVERY TAP
# Both analyses are printed. This Liberty holds the samplers in one state of
# GATE_N, so it is run only for the edges of `in` that meet that state.
foreach edge $edges {
  for {set index 0} {$index < $taps} {incr index} {
    set tap "tap\[$index\]"
    foreach analysis {min max} {
      set paths [find_timing_paths -${edge}_from [get_ports in] -to [get_ports $tap] \
                   -unconstrained -path_delay $analysis]
      if {[llength $paths] != 1} {
        error "delay_line.tcl: [llength $paths] $edge $analysis paths from in to $tap"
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
      puts "ALSTAVE path $edge $analysis setting=$setting stages=$stages end=[get_full_name $end] arrival=$arrival"
    }
  }
}
