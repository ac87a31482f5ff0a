* EMRIX capacitance of three-state output ${output} of ${cell}, driver off
${models}
.include "${netlist}"
.temp ${temperature}
.option seed=${seed} ${truncation} ${options}

* supplies and wells
${supplies}

* inputs held by DC sources, the driver off
${side_sources}

xcell ${ports} ${cell}

* ramp source on the output, retimed for each edge by alter
vout ${output} 0 pulse(0 ${vdd} ${start} ${ramp} ${ramp} 1 2)

.control
set num_threads=1

* Run each edge from its own operating point, since internal nodes drift for
* nanoseconds after an edge and a second edge would not start from rest.
unlet pin_charge
tran ${step} ${stop} 0 ${step}
meas tran pin_charge integ i(vout) from=${start} to=${stop}
echo EMRIX_POINT 0 rise ${slew} 0 pin_charge=$&pin_charge

alter @vout[pulse] = [ ${vdd} 0 ${start} ${ramp} ${ramp} 1 2 ]
unlet pin_charge
tran ${step} ${stop} 0 ${step}
meas tran pin_charge integ i(vout) from=${start} to=${stop}
echo EMRIX_POINT 1 fall ${slew} 0 pin_charge=$&pin_charge
.endc
.end
