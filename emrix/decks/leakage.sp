* EMRIX leakage of ${cell} in every state of its inputs
${models}
.include "${netlist}"
.temp ${temperature}

* Shrink gmin far below its default of 1e-12 S. At the default, the shunts that
* ngspice puts across every junction carry more current than the devices leak.
* Allow 2000 Newton iterations for each operating point. At this gmin the stepping
* methods can fail, and the transient fallback then settles in a wrong state.
.option seed=${seed} gmin=${gmin} itl1=2000 ${options}

* supplies and wells
${supplies}

* inputs held by DC sources, set for each state by alter
${input_sources}

xcell ${ports} ${cell}

.control
set num_threads=1

* level of each input in each state, in volts
${input_levels}

let state = 0
while state < ${states}
${set_inputs}
  op
  let supply = ${supply_current}
  echo EMRIX_STATE $&state ${state_levels} supply_current=$&supply
  let state = state + 1
end
.endc
.end
