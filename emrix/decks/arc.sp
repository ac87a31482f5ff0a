* EMRIX timing group ${label}
${models}
.include "${netlist}"
.temp ${temperature}
.option seed=${seed} ${truncation} ${options}

* supplies and wells
${supplies}

* related pin ramp, retimed for each point by alter
vin ${related} 0 pulse(0 ${vdd} ${start} 1e-11 1e-11 1 2)

* side inputs held by DC sources
${side_sources}

xcell ${ports} ${cell}

* ideal load behind a zero-volt current probe
vload ${output} load 0
cload load 0 1e-15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let point = 0

* input rising
let settle = ${settle_floor}
let previous_load = ${first_load}
foreach load ${loads}
  let settle = settle * $load / previous_load
  let previous_load = $load
  foreach slew ${slews}
    let ramp = $slew * ${rise_ramp_per_slew}
    alter @vin[pulse] = [ 0 ${vdd} ${start} $&ramp $&ramp 1 2 ]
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
      if final ${rise_settled}
        let settled = 1
      else
        let settle = settle * 2
        let tries = tries + 1
        if tries > ${max_tries}
          echo EMRIX_UNSETTLED rise $slew $load
          let settled = 1
        end
      end
    end

    unlet cell_delay transition pin_charge t_settled receiver_start receiver_middle receiver_end receiver_charge1 receiver_charge2 supply_charge load_charge
    meas tran cell_delay trig v(${related}) val=${rise_input_level} rise=1 targ v(${output}) val=${rise_output_level} ${rise_out}=1
    meas tran transition trig v(${output}) val=${rise_slew_first} ${rise_out}=1 targ v(${output}) val=${rise_slew_second} ${rise_out}=1
    meas tran pin_charge integ i(vin) from=${start} to=$&tstop

    * charge into the pin over each half of its edge, in time order
    meas tran receiver_start when v(${related})=${rise_receiver_first} rise=1
    meas tran receiver_middle when v(${related})=${rise_input_level} rise=1
    meas tran receiver_end when v(${related})=${rise_receiver_second} rise=1
    meas tran receiver_charge1 integ i(vin) from=$&receiver_start to=$&receiver_middle
    meas tran receiver_charge2 integ i(vin) from=$&receiver_middle to=$&receiver_end
    meas tran t_settled when v(${output})=${rise_settle_level} cross=last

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
    echo EMRIX_POINT $&point rise $slew $load cell_delay=$&cell_delay transition=$&transition pin_charge=$&pin_charge receiver_charge1=$&receiver_charge1 receiver_charge2=$&receiver_charge2 supply_charge=$&supply_charge load_charge=$&load_charge energy_stop=$&energy_stop tstop=$&tstop
    wrdata wave$&point v(${output}) i(vload)
    let settle = (t_settled - ${start} - ramp) * 1.25
    if settle < ${settle_floor}
      let settle = ${settle_floor}
    end
    let point = point + 1
  end
end

* input falling
let settle = ${settle_floor}
let previous_load = ${first_load}
foreach load ${loads}
  let settle = settle * $load / previous_load
  let previous_load = $load
  foreach slew ${slews}
    let ramp = $slew * ${fall_ramp_per_slew}
    alter @vin[pulse] = [ ${vdd} 0 ${start} $&ramp $&ramp 1 2 ]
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
      if final ${fall_settled}
        let settled = 1
      else
        let settle = settle * 2
        let tries = tries + 1
        if tries > ${max_tries}
          echo EMRIX_UNSETTLED fall $slew $load
          let settled = 1
        end
      end
    end

    unlet cell_delay transition pin_charge t_settled receiver_start receiver_middle receiver_end receiver_charge1 receiver_charge2 supply_charge load_charge
    meas tran cell_delay trig v(${related}) val=${fall_input_level} fall=1 targ v(${output}) val=${fall_output_level} ${fall_out}=1
    meas tran transition trig v(${output}) val=${fall_slew_first} ${fall_out}=1 targ v(${output}) val=${fall_slew_second} ${fall_out}=1
    meas tran pin_charge integ i(vin) from=${start} to=$&tstop

    * charge into the pin over each half of its edge, in time order
    meas tran receiver_start when v(${related})=${fall_receiver_first} fall=1
    meas tran receiver_middle when v(${related})=${fall_input_level} fall=1
    meas tran receiver_end when v(${related})=${fall_receiver_second} fall=1
    meas tran receiver_charge1 integ i(vin) from=$&receiver_start to=$&receiver_middle
    meas tran receiver_charge2 integ i(vin) from=$&receiver_middle to=$&receiver_end
    meas tran t_settled when v(${output})=${fall_settle_level} cross=last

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
    echo EMRIX_POINT $&point fall $slew $load cell_delay=$&cell_delay transition=$&transition pin_charge=$&pin_charge receiver_charge1=$&receiver_charge1 receiver_charge2=$&receiver_charge2 supply_charge=$&supply_charge load_charge=$&load_charge energy_stop=$&energy_stop tstop=$&tstop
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
