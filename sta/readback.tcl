# INPUTS
foreach name {POLAR_LIBERTY POLAR_VERILOG POLAR_DESIGN POLAR_SDF POLAR_NET POLAR_CLOCK POLAR_SLEW_PS} {
  if {![info exists env($name)] || $env($name) eq ""} {
    puts "Error: $name is not set"
    exit 1
  }
}

# DESIGN
# No SPEF, so that an arc the file leaves out shows up as unannotated.
read_liberty $env(POLAR_LIBERTY)
read_verilog $env(POLAR_VERILOG)
link_design $env(POLAR_DESIGN)
read_sdf $env(POLAR_SDF)

# CONSTRAINTS
set_cmd_units -time ps -capacitance fF -resistance ohm
create_clock -name clock -period 2000 -waveform {0 1000} [get_ports $env(POLAR_CLOCK)]
set_propagated_clock [all_clocks]
set_input_transition $env(POLAR_SLEW_PS) [get_ports $env(POLAR_CLOCK)]
sta::find_timing

# ANNOTATION
puts "== annotated"
report_annotated_delay -report_unannotated

# ARRIVALS
set driver ""
set loads {}
foreach pin [get_pins -of_objects [get_nets $env(POLAR_NET)]] {
  if {[get_property $pin direction] eq "output"} {
    set driver [get_full_name $pin]
  } else {
    lappend loads [get_full_name $pin]
  }
}
set pins [list $driver]
foreach load [lsort -dictionary $loads] {
  lappend pins $load
  foreach edge [get_timing_edges -from [get_pins $load]] {
    lappend pins [get_full_name [get_property $edge to_pin]]
  }
}

# Fall arrivals carry the clock's fall at 1000 ps, which the expected arrivals add.
puts "== arrivals"
foreach pin [lsort -unique $pins] {
  foreach property {arrival_max_rise arrival_max_fall} {
    puts "pin $pin $property [get_property [get_pins $pin] $property]"
  }
}
puts "== end"
