source [file join [file dirname [info script]] common.tcl]

# INPUTS
require_inputs {POLAR_LIBERTY POLAR_VERILOG POLAR_SPEF POLAR_DESIGN POLAR_NET POLAR_CLOCK POLAR_SLEW_PS
                POLAR_CALCULATOR}

# DESIGN
read_design

# The calculator is set before any delay exists. Changing it after timing gave a wire
# delay of 0 on a fresh calculator in 3.1.0, so each calculator runs in its own process.
set_delay_calculator $env(POLAR_CALCULATOR)
read_spef $env(POLAR_SPEF)

# CONSTRAINTS
clock_the_port

# ANNOTATION
puts "== calculator $env(POLAR_CALCULATOR)"
puts "== annotation"
report_parasitic_annotation -report_unannotated

# PINS OF THE NET
lassign [net_pins $env(POLAR_NET)] driver loads

proc arcs_from {pin} {
  set arcs {}
  foreach edge [get_timing_edges -from [get_pins $pin]] {
    lappend arcs [list [get_full_name [get_property $edge from_pin]] [get_full_name [get_property $edge to_pin]]]
  }
  return [lsort -unique $arcs]
}

set cell_arcs {}
foreach edge [get_timing_edges -to [get_pins $driver]] {
  lappend cell_arcs [list [get_full_name [get_property $edge from_pin]] $driver]
}
foreach load $loads {
  set cell_arcs [concat $cell_arcs [arcs_from $load]]
}

# CELL ARCS
foreach arc $cell_arcs {
  puts "== dcalc [lindex $arc 0] [lindex $arc 1]"
  report_dcalc -from [lindex $arc 0] -to [lindex $arc 1] -digits 6
}

# Find the timing before the first arrival or slew query, since an arrival asked for
# first crashed 3.1.0.
sta::find_timing

# GRAPH
puts "== graph"
foreach arc $cell_arcs {
  set edge [get_timing_edges -from [lindex $arc 0] -to [lindex $arc 1]]
  foreach property {delay_max_rise delay_max_fall} {
    puts "edge [lindex $arc 0] [lindex $arc 1] $property [get_property $edge $property]"
  }
}
foreach load $loads {
  set edge [get_timing_edges -from $driver -to $load]
  foreach property {delay_max_rise delay_max_fall} {
    puts "edge $driver $load $property [get_property $edge $property]"
  }
}
foreach pin [lsort -unique [concat [list $driver] $loads [lmap arc $cell_arcs {lindex $arc 1}]]] {
  foreach property {slew_max_rise slew_max_fall} {
    puts "pin $pin $property [get_property [get_pins $pin] $property]"
  }
}
puts "== end"
