# One arc of one cell timed in one pocv mode. jetskew.checks.staread sets the STA_READ_ variables and
# reads the output.

source [file join [file dirname [info script]] sta_setting.tcl]

# OpenSTA leaves clear and preset arcs out unless asked, and the study times them like any other arc.
set sta_preset_clear_arcs_enabled 1

read_liberty [setting LIBERTY]
read_verilog [setting NETLIST]
link_design [setting TOP]
set_cmd_units -time ns -capacitance pF

# Launch
set related [get_ports [setting RELATED]]
set output [get_ports [setting OUTPUT]]
if {[setting LAUNCH] == "clock"} {
  create_clock -name launch -period 20 $related
  # propagated, so that the clock pin sees the port's input transition
  set_propagated_clock [all_clocks]
} else {
  create_clock -name launch -period 20
  set_input_delay 0 -clock launch $related
}
set_input_transition [setting TRANSITION] $related
set_load [setting LOAD] $output

# Paths
foreach edge [setting EDGES] {
  foreach {side path_delay} {late max early min} {
    puts "sta_read path $side $edge"
    report_checks -from [get_clocks launch] -${edge}_to $output -unconstrained -path_delay $path_delay \
      -format full_clock_expanded -fields {capacitance slew} -digits 9
  }
}

# Arrival moments
puts "sta_read arrival"
report_arrival -report_variance -digits 9 [get_pins [setting INSTANCE]/[setting OUTPUT]]
puts "sta_read end"
