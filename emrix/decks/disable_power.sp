* EMRIX three-state disable energy ${label}
${models}
.include "${netlist}"
.temp ${temperature}
.option seed=${seed} ${truncation} ${options}

* supplies and wells
${supplies}

* disable ramp, retimed for each point by alter
vin ${related} 0 pulse(${from_level} ${to_level} ${start} 1e-11 1e-11 1 2)

* side inputs held by DC sources
${side_sources}

xcell ${ports} ${cell}

* Load the output with a bare capacitor. The cell drives it up to the edge and
* leaves it floating after, so no fixture draws current through the driver.
cload ${output} 0 1e-15

.control
set num_threads=1
let point = 0

* disabling edge, each point from the shortest window
foreach load ${loads}
  foreach slew ${slews}
    let settle = ${settle_floor}
    let ramp = $slew * ${edge_ramp_per_slew}

    * Start the window at the ramp's length. A node that charges through a transistor
    * in subthreshold draws a tail that falls as 1/t, so the quiet window grows with the ramp.
    if settle < ramp
      let settle = ramp
    end
    alter @vin[pulse] = [ ${from_level} ${to_level} ${start} $&ramp $&ramp 1 2 ]
    alter cload $load
    let tmax = $slew / ${steps_per_slew}
    if tmax < ${min_step}
      let tmax = ${min_step}
    end
    if tmax > ${max_step}
      let tmax = ${max_step}
    end

    * Double the window until the mean of the supply current's last step has fallen to a
    * small share of its peak. Single samples alternate in sign where the trapezoidal rule
    * rings after an edge, and would keep the window growing.
    let tries = 0
    let quiet = 0
    while quiet < 1
      let tstop = ${start} + ramp + settle
      tran $&tmax $&tstop 0 $&tmax
      let drawn = ${supply_current}
      let last = length(drawn) - 1
      let final = abs(drawn[last] + drawn[last - 1]) / 2
      let mark = vecmax(abs(drawn)) * ${quiet_fraction}
      if final < mark
        let quiet = 1
      else
        let settle = settle * 2
        let tries = tries + 1
        if tries > ${max_tries}
          echo EMRIX_UNSETTLED ${edge} $slew $load
          let quiet = 1
        end
      end
    end

    * Keep the whole window. The tail below the quiet mark can last nanoseconds and
    * hold several percent of the energy.
    unlet supply_charge output_start
    meas tran output_start find v(${output}) at=${start}
    let supply = ${supply_current}
    let energy_stop = tstop

    * charge drawn from the power supplies over the energy window
    meas tran supply_charge integ supply from=${start} to=$&energy_stop
    echo EMRIX_POINT $&point ${edge} $slew $load supply_charge=$&supply_charge output_start=$&output_start energy_stop=$&energy_stop tstop=$&tstop
    let point = point + 1
  end
end
.endc
.end
