source [file join [file dirname [info script]] common.tcl]

# INPUTS
require_inputs {POLAR_LIBERTY POLAR_VERILOG POLAR_SPEF POLAR_DESIGN}

# DESIGN
read_design
read_spef $env(POLAR_SPEF)

# REPORTS
set_cmd_units -capacitance fF -resistance ohm
puts "== annotation"
report_parasitic_annotation -report_unannotated
puts "== net clk"
report_net -digits 4 clk
puts "== end"
