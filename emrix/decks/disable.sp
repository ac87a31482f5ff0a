* EMRIX three-state disable group ${label}
.lib "${model_library}" ${section}
.include "${netlist}"
.temp ${temperature}
.option seed=${seed} ${options}

* supplies and wells
vvpwr VPWR 0 ${vdd}
vvgnd VGND 0 0
vvpb VPB 0 ${vdd}
vvnb VNB 0 0

* disable ramp, retimed for each point by alter
vin ${related} 0 pulse(${from_level} ${to_level} ${start} 1e-11 1e-11 1 2)

* side inputs held by DC sources
${side_sources}

xcell ${ports} ${cell}

* ideal load behind a zero-volt current probe
vload ${output} load 0
cload load 0 1e-15

* Pull the output toward the opposite rail, so that it moves once the driver lets go
rpull ${output} pull ${pull_resistance}
vpull pull 0 ${pull_level}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let point = 0

* disabling edge
let settle = ${settle_floor}
let previous_load = ${first_load}
foreach load ${loads}
  let settle = settle * $load / previous_load
  let previous_load = $load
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

    * double the window until the output has moved past its mark
    let tries = 0
    let settled = 0
    while settled < 1
      let tstop = ${start} + ramp + settle
      tran $&tmax $&tstop 0 $&tmax
      let driven = v(${output})[0]
      let mark = driven ${move}
      let final = v(${output})[length(v(${output})) - 1]
      if final ${passed} mark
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

    unlet cell_delay pin_charge t_moved receiver_start receiver_middle receiver_end receiver_charge1 receiver_charge2
    meas tran cell_delay trig v(${related}) val=${edge_input_level} ${edge}=1 targ v(${output}) val=$&mark ${edge_out}=1
    meas tran pin_charge integ i(vin) from=${start} to=$&tstop

    * charge into the pin over each half of its edge, in time order
    meas tran receiver_start when v(${related})=${edge_receiver_first} ${edge}=1
    meas tran receiver_middle when v(${related})=${edge_input_level} ${edge}=1
    meas tran receiver_end when v(${related})=${edge_receiver_second} ${edge}=1
    meas tran receiver_charge1 integ i(vin) from=$&receiver_start to=$&receiver_middle
    meas tran receiver_charge2 integ i(vin) from=$&receiver_middle to=$&receiver_end
    meas tran t_moved when v(${output})=$&mark ${edge_out}=1
    echo EMRIX_POINT $&point ${edge} $slew $load cell_delay=$&cell_delay pin_charge=$&pin_charge receiver_charge1=$&receiver_charge1 receiver_charge2=$&receiver_charge2 tstop=$&tstop output_start=$&driven
    let settle = (t_moved - ${start} - ramp) * 1.25
    if settle < ${settle_floor}
      let settle = ${settle_floor}
    end
    let point = point + 1
  end
end
.endc
.end
