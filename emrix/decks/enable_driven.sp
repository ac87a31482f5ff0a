* EMRIX three-state enable group ${label}, output prepared by a driven and pulled cycle
${models}
.include "${netlist}"
.temp ${temperature}
.option seed=${seed} ${truncation} ${options}

* supplies and wells
${supplies}

* Enable pin: enabled from the start, disabled, then enabled again by the timed edge.
* alter moves the end of the enabling edge for each point.
vin ${related} 0 pwl(0 ${to_level} ${disable_start} ${to_level} ${disable_end} ${from_level} ${enable_start} ${from_level} ${enable_end} ${to_level})

* side inputs held by DC sources
${side_sources}

xcell ${ports} ${cell}

* ideal load behind a zero-volt current probe
vload ${output} load 0
cload load 0 1e-15

* Pull the output to the rail opposite its driven level while the driver is off.
* The conductance follows the time axis, so the pull is off at the operating point
* and after its release.
bpull ${output} 0 i=(v(${output}) - ${pull_level}) * pwl(time, 0, 0, ${pull_start}, 0, ${pull_on}, ${pull_conductance}, ${pull_off}, ${pull_conductance}, ${release}, 0, 1, 0)

.control
set num_threads=1
let point = 0

* enabling edge after the driven preparation
let settle = ${settle_floor}
let previous_load = ${first_load}
foreach load ${loads}
  let settle = settle * $load / previous_load
  let previous_load = $load
  foreach slew ${slews}
    let ramp = $slew * ${edge_ramp_per_slew}
    let enable_end = ${enable_start} + ramp
    alter @vin[pwl] = [ 0 ${to_level} ${disable_start} ${to_level} ${disable_end} ${from_level} ${enable_start} ${from_level} $&enable_end ${to_level} ]
    alter cload $load
    let tmax = $slew / ${steps_per_slew}
    if tmax < ${min_step}
      let tmax = ${min_step}
    end
    if tmax > ${max_step}
      let tmax = ${max_step}
    end

    * Double the window until the mean of the output's last step has settled
    let tries = 0
    let settled = 0
    while settled < 1
      let tstop = ${enable_start} + ramp + settle
      tran $&tmax $&tstop 0 $&tmax
      let last = length(v(${output})) - 1
      let final = (v(${output})[last] + v(${output})[last - 1]) / 2
      if final ${edge_settled}
        let settled = 1
      else
        let settle = settle * 2
        let tries = tries + 1
        if tries > ${max_tries}
          echo EMRIX_UNSETTLED ${edge} $slew $load
          let settled = 1
        end
      end
    end

    * Check that each phase of the preparation left the output at its level
    unlet driven_level disabled_level pulled_level output_start cell_delay transition t_settled
    meas tran driven_level find v(${output}) at=${disable_start}
    meas tran disabled_level find v(${output}) at=${pull_start}
    meas tran pulled_level find v(${output}) at=${release}
    if driven_level ${driven_unsettled}
      echo EMRIX_UNSETTLED drive $slew $load driven_level=$&driven_level
    end
    if disabled_level ${driven_unsettled}
      echo EMRIX_UNSETTLED disable $slew $load disabled_level=$&disabled_level
    end
    if pulled_level ${pulled_unsettled}
      echo EMRIX_UNSETTLED pull $slew $load pulled_level=$&pulled_level
    end

    * time the enabling edge alone
    meas tran output_start find v(${output}) at=${enable_start}
    meas tran cell_delay trig v(${related}) val=${edge_input_level} ${edge}=1 td=${enable_start} targ v(${output}) val=${edge_output_level} ${edge_out}=1 td=${enable_start}
    meas tran transition trig v(${output}) val=${edge_slew_first} ${edge_out}=1 td=${enable_start} targ v(${output}) val=${edge_slew_second} ${edge_out}=1 td=${enable_start}
    meas tran t_settled when v(${output})=${edge_settle_level} cross=last
    echo EMRIX_POINT $&point ${edge} $slew $load cell_delay=$&cell_delay transition=$&transition tstop=$&tstop output_start=$&output_start driven_level=$&driven_level disabled_level=$&disabled_level pulled_level=$&pulled_level
    let settle = (t_settled - ${enable_start} - ramp) * 1.25
    if settle < ${settle_floor}
      let settle = ${settle_floor}
    end
    let point = point + 1
  end
end
.endc
.end
