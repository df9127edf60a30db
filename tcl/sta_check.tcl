# One setup or hold check of one cell timed in one pocv mode. jetskew.checks.staread sets the STA_READ_
# variables and reads the output.

source [file join [file dirname [info script]] sta_setting.tcl]

read_liberty [setting LIBERTY]
read_verilog [setting NETLIST]
link_design [setting TOP]
set_cmd_units -time ns -capacitance pF

# Clock and data
set related [get_ports [setting RELATED]]
set data [get_ports [setting PIN]]
# A 2 ns period keeps the setup required time below 2 ns, where OpenSTA's single
# precision resolves about 0.1 fs. At 20 ns it would resolve only 2 fs.
create_clock -name launch -period 2 $related
# propagated, so that the clock pin sees the port's input transition
set_propagated_clock [all_clocks]
set_input_transition [setting RELATED_TRANSITION] $related
set_input_delay 0 -clock launch $data
set_input_transition [setting PIN_TRANSITION] $data

# Checks
set endpoint [get_pins [setting INSTANCE]/[setting PIN]]
foreach edge [setting EDGES] {
  puts "sta_read check [setting CHECK] $edge"
  report_checks -${edge}_to $endpoint -path_delay [setting PATH_DELAY] \
    -format full_clock_expanded -fields {capacitance slew} -digits 9
}

# Required time moments
puts "sta_read required"
report_required -report_variance -digits 9 $endpoint
puts "sta_read end"
