# Timed path with RC wires
#
# Run with `sta -no_splash -exit sta/path.tcl`, with these set.
#
#   EMRIX_LIBERTY           the written library
#   EMRIX_NETLIST           the chain's Verilog, input port in, output port out
#   EMRIX_TOP               its module name
#   EMRIX_SPEF              the chain's wires
#   EMRIX_INPUT_TRANSITION  slew at port in, ns
#   EMRIX_OUTPUT_LOAD       pin load at port out, pF
#   EMRIX_SDF_FOLDER        where the SDF files go
#   EMRIX_DCALC_FROM        input pin of the arc whose delay calculation is printed
#   EMRIX_DCALC_TO          its output pin
#
# Each report stands between a line "emrix KIND LABEL" and a line "emrix end".

# read the inputs
foreach name {EMRIX_LIBERTY EMRIX_NETLIST EMRIX_TOP EMRIX_SPEF EMRIX_INPUT_TRANSITION EMRIX_OUTPUT_LOAD
              EMRIX_SDF_FOLDER EMRIX_DCALC_FROM EMRIX_DCALC_TO} {
  if {![info exists env($name)]} {
    puts "path.tcl: error: $name is not set"
    exit 1
  }
}
read_liberty $env(EMRIX_LIBERTY)
read_verilog $env(EMRIX_NETLIST)
link_design $env(EMRIX_TOP)
read_spef $env(EMRIX_SPEF)
set_input_transition $env(EMRIX_INPUT_TRANSITION) [get_ports in]
set_load -pin_load $env(EMRIX_OUTPUT_LOAD) [get_ports out]
set sdf_folder $env(EMRIX_SDF_FOLDER)

# report the path of a rising and of a falling launch
proc report_launches {label} {
  foreach launch {rise fall} {
    puts "emrix path $label $launch"
    report_checks -${launch}_from [get_ports in] -to [get_ports out] -unconstrained -digits 6 -fields {slew cap}
    puts "emrix end"
  }
}

# Print the delay calculation of one arc under dmp_ceff_elmore only, since
# report_dcalc of this OpenSTA stops with a segmentation fault under ccs_ceff.
set_delay_calculator dmp_ceff_elmore
report_launches dmp_ceff_elmore
puts "emrix dcalc $env(EMRIX_DCALC_FROM) $env(EMRIX_DCALC_TO)"
report_dcalc -from $env(EMRIX_DCALC_FROM) -to $env(EMRIX_DCALC_TO) -digits 6
puts "emrix end"
write_sdf -digits 6 -no_timestamp -no_version $sdf_folder/dmp_ceff_elmore.sdf

set_delay_calculator ccs_ceff
report_launches ccs_ceff
puts "emrix limits ccs_ceff"
report_check_types -max_capacitance -max_slew -violators -digits 6
puts "emrix end"
write_sdf -digits 6 -no_timestamp -no_version $sdf_folder/ccs_ceff.sdf

# read each SDF back and time the chain with its delays
foreach calculator {ccs_ceff dmp_ceff_elmore} {
  read_sdf $sdf_folder/$calculator.sdf
  report_launches sdf_$calculator
}
puts "emrix done"
