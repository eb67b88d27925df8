# INPUTS
foreach name {POLAR_LIBERTY POLAR_VERILOG POLAR_SPEF POLAR_DESIGN} {
  if {![info exists env($name)] || $env($name) eq ""} {
    puts "Error: $name is not set"
    exit 1
  }
}

# DESIGN
read_liberty $env(POLAR_LIBERTY)
read_verilog $env(POLAR_VERILOG)
link_design $env(POLAR_DESIGN)
read_spef $env(POLAR_SPEF)

# REPORTS
set_cmd_units -capacitance fF -resistance ohm
puts "== annotation"
report_parasitic_annotation -report_unannotated
puts "== net clk"
report_net -digits 4 clk
puts "== end"
