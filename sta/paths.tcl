source [file join [file dirname [info script]] common.tcl]

# INPUTS
require_inputs {POLAR_LIBERTY POLAR_VERILOG POLAR_SPEF POLAR_DESIGN POLAR_NET POLAR_CLOCK POLAR_SLEW_PS
                POLAR_THROUGH POLAR_TO POLAR_ENDS POLAR_DECK POLAR_CELLS POLAR_MODELS}

# DESIGN
read_design
read_spef $env(POLAR_SPEF)
clock_the_port

# ANNOTATION
puts "== annotation"
report_parasitic_annotation -report_unannotated

# DECK
# One path holds the whole net, since the written deck carries every load pin of each
# stage as its transistor netlist. The cell file's transistor lines are indented, or
# 3.1.0 reads each X line as a subcircuit call (error 1605).
puts "== deck"
write_path_spice -path_args [list -through $env(POLAR_THROUGH) -to $env(POLAR_TO) -unconstrained] \
  -spice_file $env(POLAR_DECK) -lib_subckt_file $env(POLAR_CELLS) -model_file $env(POLAR_MODELS) \
  -power VPWR -ground VGND -simulator ngspice
puts "written $env(POLAR_DECK)"

# ARRIVALS
# dmp_ceff_elmore, the default calculator. The clock's fall adds CLOCK_FALL of
# polar.sta.opensta to each arrival launched by it.
sta::find_timing
puts "== arrivals"
foreach pin $env(POLAR_ENDS) {
  foreach property {arrival_max_rise arrival_max_fall} {
    puts "pin $pin $property [get_property [get_pins $pin] $property]"
  }
}

# PINS OF THE NET
lassign [net_pins $env(POLAR_NET)] driver loads
set input [get_full_name [get_property [lindex [get_timing_edges -to [get_pins $driver]] 0] from_pin]]
puts "== pins"
foreach pin [list $input $driver {*}$loads] {
  foreach property {arrival_max_rise arrival_max_fall slew_max_rise slew_max_fall} {
    puts "pin $pin $property [get_property [get_pins $pin] $property]"
  }
}
puts "== end"
