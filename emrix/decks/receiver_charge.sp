* EMRIX receiver charge ${label}
${models}
.include "${netlist}"
.temp ${temperature}
.option seed=${seed} ${truncation} ${options}

* supplies and wells
${supplies}

* related pin ramp, set for each point by alter
vin ${related} 0 pulse(0 ${vdd} ${start} 1e-11 1e-11 1 2)

* side inputs held by DC sources
${side_sources}

xcell ${ports} ${cell}

* output load, the index less the pin's own capacitance
cload ${output} 0 1e-15

* three-state set-up of the timing group
${three_state}

.control
set num_threads=1

* one entry per point: rising (1) or falling (0) input, slew, load, ramp
let count = ${count}
compose rising values ${rising}
compose slews values ${slews}
compose loads values ${loads}
compose ramps values ${ramps}

let index = 0
while index < count
  let slew = slews[index]
  let load = loads[index]
  let ramp = ramps[index]
  if rising[index] > 0.5
    set direction = rise
    let from = 0
    let to = ${vdd}
    let first = ${rise_first}
    let middle = ${rise_middle}
    let second = ${rise_second}
  else
    set direction = fall
    let from = ${vdd}
    let to = 0
    let first = ${fall_first}
    let middle = ${fall_middle}
    let second = ${fall_second}
  end
  alter @vin[pulse] = [ $&from $&to ${start} $&ramp $&ramp 1 2 ]
  alter cload $&load

  * Stop just past the ramp. The windows close at the second slew threshold.
  let tmax = ramp / ${steps_per_ramp}
  let tstop = ${start} + ramp * ${stop_per_ramp}
  tran $&tmax $&tstop 0 $&tmax

  * charge through the source between the crossings, in time order
  unlet receiver_start receiver_middle receiver_end receiver_charge1 receiver_charge2
  meas tran receiver_start when v(${related})=$&first $direction=1
  meas tran receiver_middle when v(${related})=$&middle $direction=1
  meas tran receiver_end when v(${related})=$&second $direction=1
  meas tran receiver_charge1 integ i(vin) from=$&receiver_start to=$&receiver_middle
  meas tran receiver_charge2 integ i(vin) from=$&receiver_middle to=$&receiver_end
  echo EMRIX_POINT $&index $direction $&slew $&load receiver_charge1=$&receiver_charge1 receiver_charge2=$&receiver_charge2
  let index = index + 1
end
.endc
.end
