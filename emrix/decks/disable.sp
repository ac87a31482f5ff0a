* EMRIX three-state disable group ${label}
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

* load capacitor, which the hold source keeps at a fixed voltage
cload ${output} 0 1e-15

* Hold the output at the rail opposite its driven level behind a zero-volt probe.
* The probe then carries the driver's own current, and no fixture sets the delay.
${hold}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let point = 0

* disabling edge
let settle = ${settle_floor}
foreach load ${loads}
  foreach slew ${slews}
    let ramp = $slew * ${edge_ramp_per_slew}
    alter @vin[pulse] = [ ${from_level} ${to_level} ${start} $&ramp $&ramp 1 2 ]
    alter cload $load
    let tmax = $slew / ${steps_per_slew}
    if tmax < ${min_step}
      let tmax = ${min_step}
    end
    if tmax > ${max_step}
      let tmax = ${max_step}
    end

    * double the window until the driver current has fallen past its mark
    let tries = 0
    let released = 0
    while released < 1
      let tstop = ${start} + ramp + settle
      tran $&tmax $&tstop 0 $&tmax
      let current = abs(i(${probe}))
      let driven = current[0]
      let mark = driven * ${release_fraction}
      let final = current[length(current) - 1]
      if final < mark
        let released = 1
      else
        let settle = settle * 2
        let tries = tries + 1
        if tries > ${max_tries}
          echo EMRIX_UNSETTLED ${edge} $slew $load
          let released = 1
        end
      end
    end

    unlet cell_delay pin_charge t_released driven_current receiver_start receiver_middle receiver_end receiver_charge1 receiver_charge2
    meas tran driven_current find i(${probe}) at=${start}
    meas tran cell_delay trig v(${related}) val=${edge_input_level} ${edge}=1 targ current val=$&mark fall=1
    meas tran pin_charge integ i(vin) from=${start} to=$&tstop

    * charge into the pin over each half of its edge, in time order
    meas tran receiver_start when v(${related})=${edge_receiver_first} ${edge}=1
    meas tran receiver_middle when v(${related})=${edge_input_level} ${edge}=1
    meas tran receiver_end when v(${related})=${edge_receiver_second} ${edge}=1
    meas tran receiver_charge1 integ i(vin) from=$&receiver_start to=$&receiver_middle
    meas tran receiver_charge2 integ i(vin) from=$&receiver_middle to=$&receiver_end
    meas tran t_released when current=$&mark fall=1
    echo EMRIX_POINT $&point ${edge} $slew $load cell_delay=$&cell_delay pin_charge=$&pin_charge receiver_charge1=$&receiver_charge1 receiver_charge2=$&receiver_charge2 tstop=$&tstop driven_current=$&driven_current
    let settle = (t_released - ${start} - ramp) * 1.25
    if settle < ${settle_floor}
      let settle = ${settle_floor}
    end
    let point = point + 1
  end
end
.endc
.end
