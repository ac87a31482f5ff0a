* EMRIX pin capacitance ${label}
.lib "${model_library}" ${section}
.include "${netlist}"
.temp ${temperature}
.option seed=${seed}

* supplies and wells
vvpwr VPWR 0 ${vdd}
vvgnd VGND 0 0
vvpb VPB 0 ${vdd}
vvnb VNB 0 0

* pin ramp from one rail to the other
vin ${related} 0 pwl(0 ${initial} ${start} ${initial} ${end} ${final})

* side inputs held by DC sources
${side_sources}

xcell ${ports} ${cell}

* ideal load
cload ${output} 0 ${load}

* run a little past the window so that every measure lies inside the run
.tran ${step} ${finish} 0 ${step}

* charge through the pin source over the edge
.measure tran charge integ i(vin) from=${start} to=${stop}

* charge through the pin source from the ramp's first slew threshold to its delay threshold
.measure tran threshold integ i(vin) from=${first} to=${middle}

* charge over the last part of the window, which must be negligible
.measure tran tail integ i(vin) from=${tail} to=${stop}

* output level at the end
.measure tran output find v(${output}) at=${stop}

.control
set num_threads=1
.endc
.end
