* EMRIX internal energy of input ${related} of ${cell} in a state that moves no output
${models}
.include "${netlist}"
.temp ${temperature}
.option seed=${seed} ${truncation} ${options}

* supplies and wells
${supplies}

* input ramp, retimed for each point by alter
vin ${related} 0 pulse(0 ${vdd} ${start} 1e-11 1e-11 1 2)

* side inputs held by DC sources
${side_sources}

xcell ${ports} ${cell}

* each output on the least load of its grid
${output_loads}

.control
set num_threads=1
let point = 0

* Take the quiet level from the DC current once the input has settled. At a slow
* corner the leakage passes a share of a slow edge's peak, and would never fall below it.
alter @vin[pulse] = [ ${vdd} ${vdd} ${start} 1e-11 1e-11 1 2 ]
op
let rest_now = ${supply_current}
set rest = "$&rest_now"
setplot const

* input rising, each point from the shortest window
foreach slew ${slews}
  let settle = ${settle_floor}
  let ramp = $slew * ${rise_ramp_per_slew}

  * Start the window at the ramp's length. A node that charges through a transistor
  * in subthreshold draws a tail that falls as 1/t, so the quiet window grows with the ramp.
  if settle < ramp
    let settle = ramp
  end
  alter @vin[pulse] = [ 0 ${vdd} ${start} $&ramp $&ramp 1 2 ]
  let tmax = $slew / ${steps_per_slew}
  if tmax < ${min_step}
    let tmax = ${min_step}
  end
  if tmax > ${max_step}
    let tmax = ${max_step}
  end

  * Double the window until the mean of the supply current's last step lies within a
  * small share of its peak of the quiet level. Single samples alternate in sign where
  * the trapezoidal rule rings after an edge, and would keep the window growing.
  let tries = 0
  let quiet = 0
  while quiet < 1
    let tstop = ${start} + ramp + settle
    tran $&tmax $&tstop 0 $&tmax
    let drawn = ${supply_current}
    let last = length(drawn) - 1
    let final = abs((drawn[last] + drawn[last - 1]) / 2 - ($rest))
    let mark = vecmax(abs(drawn - ($rest))) * ${quiet_fraction}
    if final < mark
      let quiet = 1
    else
      let settle = settle * 2
      let tries = tries + 1
      if tries > ${max_tries}
        echo EMRIX_UNSETTLED rise $slew 0
        let quiet = 1
      end
    end
  end

  * Keep the whole window. The tail below the quiet mark can last nanoseconds and
  * hold several percent of the energy.
  unlet supply_charge
  let supply = ${supply_current}
  let energy_stop = tstop

  * charge drawn from the power supplies over the energy window
  meas tran supply_charge integ supply from=${start} to=$&energy_stop
  echo EMRIX_POINT $&point rise $slew 0 supply_charge=$&supply_charge energy_stop=$&energy_stop tstop=$&tstop
  let point = point + 1
end

* Take the quiet level from the DC current once the input has settled. At a slow
* corner the leakage passes a share of a slow edge's peak, and would never fall below it.
alter @vin[pulse] = [ 0 0 ${start} 1e-11 1e-11 1 2 ]
op
let rest_now = ${supply_current}
set rest = "$&rest_now"
setplot const

* input falling, each point from the shortest window
foreach slew ${slews}
  let settle = ${settle_floor}
  let ramp = $slew * ${fall_ramp_per_slew}

  * Start the window at the ramp's length. A node that charges through a transistor
  * in subthreshold draws a tail that falls as 1/t, so the quiet window grows with the ramp.
  if settle < ramp
    let settle = ramp
  end
  alter @vin[pulse] = [ ${vdd} 0 ${start} $&ramp $&ramp 1 2 ]
  let tmax = $slew / ${steps_per_slew}
  if tmax < ${min_step}
    let tmax = ${min_step}
  end
  if tmax > ${max_step}
    let tmax = ${max_step}
  end

  * Double the window until the mean of the supply current's last step lies within a
  * small share of its peak of the quiet level. Single samples alternate in sign where
  * the trapezoidal rule rings after an edge, and would keep the window growing.
  let tries = 0
  let quiet = 0
  while quiet < 1
    let tstop = ${start} + ramp + settle
    tran $&tmax $&tstop 0 $&tmax
    let drawn = ${supply_current}
    let last = length(drawn) - 1
    let final = abs((drawn[last] + drawn[last - 1]) / 2 - ($rest))
    let mark = vecmax(abs(drawn - ($rest))) * ${quiet_fraction}
    if final < mark
      let quiet = 1
    else
      let settle = settle * 2
      let tries = tries + 1
      if tries > ${max_tries}
        echo EMRIX_UNSETTLED fall $slew 0
        let quiet = 1
      end
    end
  end

  * Keep the whole window. The tail below the quiet mark can last nanoseconds and
  * hold several percent of the energy.
  unlet supply_charge
  let supply = ${supply_current}
  let energy_stop = tstop

  * charge drawn from the power supplies over the energy window
  meas tran supply_charge integ supply from=${start} to=$&energy_stop
  echo EMRIX_POINT $&point fall $slew 0 supply_charge=$&supply_charge energy_stop=$&energy_stop tstop=$&tstop
  let point = point + 1
end
.endc
.end
