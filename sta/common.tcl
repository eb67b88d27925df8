# INPUTS
proc require_inputs {names} {
  global env
  foreach name $names {
    if {![info exists env($name)] || $env($name) eq ""} {
      puts "Error: $name is not set"
      exit 1
    }
  }
}

# DESIGN
proc read_design {} {
  global env
  read_liberty $env(POLAR_LIBERTY)
  read_verilog $env(POLAR_VERILOG)
  link_design $env(POLAR_DESIGN)
}

# CLOCK
# Command units come first, so that the input transition is read in ps. The fall at
# 1000 ps is CLOCK_FALL of polar.sta.opensta, which the expected arrivals add.
proc clock_the_port {} {
  global env
  set_cmd_units -time ps -capacitance fF -resistance ohm
  create_clock -name clock -period 2000 -waveform {0 1000} [get_ports $env(POLAR_CLOCK)]
  set_propagated_clock [all_clocks]
  set_input_transition $env(POLAR_SLEW_PS) [get_ports $env(POLAR_CLOCK)]
}

# PINS OF THE NET
proc net_pins {net} {
  set driver ""
  set loads {}
  foreach pin [get_pins -of_objects [get_nets $net]] {
    if {[get_property $pin direction] eq "output"} {
      set driver [get_full_name $pin]
    } else {
      lappend loads [get_full_name $pin]
    }
  }
  return [list $driver [lsort -dictionary $loads]]
}
