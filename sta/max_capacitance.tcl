# ebufn_2 Z net at max_capacitance and past it
#
# Run with `sta -no_splash -exit sta/max_capacitance.tcl` from the repository
# root, with EMRIX_LIBERTY (the written library), EMRIX_NETLIST (a netlist with
# an ebufn_2 instance named driver whose Z drives port z, in module ebufn_2_net)
# and EMRIX_MAX_CAPACITANCE (the written max_capacitance of Z, in pF) set.

# read the inputs
foreach name {EMRIX_LIBERTY EMRIX_NETLIST EMRIX_MAX_CAPACITANCE} {
  if {![info exists env($name)]} {
    puts "max_capacitance.tcl: error: $name is not set"
    exit 1
  }
}
set max_capacitance $env(EMRIX_MAX_CAPACITANCE)
read_liberty $env(EMRIX_LIBERTY)
read_verilog $env(EMRIX_NETLIST)
link_design ebufn_2_net
set_cmd_units -capacitance pF -time ns

# drive Z from A
set_input_transition 0.1 [get_ports {a te_b}]
set_case_analysis 0 [get_ports te_b]

# Load port z with the limit and then 10% more. OpenSTA adds the capacitance
# of Z itself, so the net's total is the port load plus C_Z.
foreach {case factor} {at_limit 1.0 over_limit 1.1} {
  set load [expr {$max_capacitance * $factor}]
  set_load -pin_load $load [get_ports z]
  puts "emrix case $case: load on port z $load pF"
  report_net -digits 10 z
  report_dcalc -from driver/A -to driver/Z -digits 10
  report_check_types -max_capacitance -violators -digits 10
  puts "emrix end $case"
}
