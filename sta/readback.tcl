source [file join [file dirname [info script]] common.tcl]

# INPUTS
require_inputs {POLAR_LIBERTY POLAR_VERILOG POLAR_DESIGN POLAR_SDF POLAR_NET POLAR_CLOCK POLAR_SLEW_PS}

# DESIGN
# No SPEF, so that an arc the file leaves out shows up as unannotated.
read_design
read_sdf $env(POLAR_SDF)

# CONSTRAINTS
clock_the_port
sta::find_timing

# ANNOTATION
puts "== annotated"
report_annotated_delay -report_unannotated

# ARRIVALS
lassign [net_pins $env(POLAR_NET)] driver loads
set pins [list $driver]
foreach load $loads {
  lappend pins $load
  foreach edge [get_timing_edges -from [get_pins $load]] {
    lappend pins [get_full_name [get_property $edge to_pin]]
  }
}

# The expected arrivals add the clock's fall to each fall launched by it
puts "== arrivals"
foreach pin [lsort -unique $pins] {
  foreach property {arrival_max_rise arrival_max_fall} {
    puts "pin $pin $property [get_property [get_pins $pin] $property]"
  }
}
puts "== end"
