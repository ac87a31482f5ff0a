* EMRIX three-state enable group ${label}
${models}
.include "${netlist}"
.temp ${temperature}
.option seed=${seed} ${truncation} ${options}

* supplies and wells
${supplies}

* enable ramp, retimed for each point by alter
vin ${related} 0 pulse(${from_level} ${to_level} ${start} 1e-11 1e-11 1 2)

* side inputs held by DC sources
${side_sources}

xcell ${ports} ${cell}

* ideal load behind a zero-volt current probe
vload ${output} load 0
cload load 0 1e-15

* Start the output at the opposite rail. With the driver off it floats between
* the rails and would never cross its thresholds into a bare capacitor.
.ic v(${output})=${output_start} v(load)=${output_start}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let point = 0

* enabling edge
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

    * Double the window until the mean of the output's last step has settled, as the
    * vector's window tests it; the settle level lies 10 uV inside that window's level.
    let tries = 0
    let settled = 0
    while settled < 1
      let tstop = ${start} + ramp + settle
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

    unlet cell_delay transition pin_charge t_settled receiver_start receiver_middle receiver_end receiver_charge1 receiver_charge2 output_start supply_charge load_charge
    meas tran output_start find v(${output}) at=${start}
    meas tran cell_delay trig v(${related}) val=${edge_input_level} ${edge}=1 targ v(${output}) val=${edge_output_level} ${edge_out}=1
    meas tran transition trig v(${output}) val=${edge_slew_first} ${edge_out}=1 targ v(${output}) val=${edge_slew_second} ${edge_out}=1
    meas tran pin_charge integ i(vin) from=${start} to=$&tstop

    * charge into the pin over each half of its edge, in time order
    meas tran receiver_start when v(${related})=${edge_receiver_first} ${edge}=1
    meas tran receiver_middle when v(${related})=${edge_input_level} ${edge}=1
    meas tran receiver_end when v(${related})=${edge_receiver_second} ${edge}=1
    meas tran receiver_charge1 integ i(vin) from=$&receiver_start to=$&receiver_middle
    meas tran receiver_charge2 integ i(vin) from=$&receiver_middle to=$&receiver_end
    meas tran t_settled when v(${output})=${edge_settle_level} cross=last

    * End the energy window where the output settles, or where the input ramp ends if
    * later. The window's own end moves by doublings, and a supply tail cut there
    * would move the energy with the solver's tolerance.
    let energy_stop = t_settled
    if energy_stop < ${start} + ramp
      let energy_stop = ${start} + ramp
    end

    * charge drawn from the power supplies and carried into the load over the energy window
    let supply = ${supply_current}
    meas tran supply_charge integ supply from=${start} to=$&energy_stop
    meas tran load_charge integ i(vload) from=${start} to=$&energy_stop
    echo EMRIX_POINT $&point ${edge} $slew $load cell_delay=$&cell_delay transition=$&transition pin_charge=$&pin_charge receiver_charge1=$&receiver_charge1 receiver_charge2=$&receiver_charge2 supply_charge=$&supply_charge load_charge=$&load_charge energy_stop=$&energy_stop tstop=$&tstop output_start=$&output_start
    wrdata wave$&point v(${output}) i(vload)
    let settle = (t_settled - ${start} - ramp) * 1.25
    if settle < ${settle_floor}
      let settle = ${settle_floor}
    end
    let point = point + 1
  end
end
.endc
.end
