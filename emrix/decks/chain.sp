* EMRIX timed path ${chain}
${models}
.include "${netlist}"
.temp ${temperature}
.option seed=${seed} ${truncation} ${options}

* supplies and wells
vvpwr VPWR 0 ${vdd}
vvgnd VGND 0 0
vvpb VPB 0 ${vdd}
vvnb VNB 0 0

* launch ramp at the chain input, retimed for each edge by alter
vin ${input} 0 pulse(0 ${vdd} ${start} ${ramp} ${ramp} 1 2)

* side inputs tied to the rails
vtie0 tie0 0 0
vtie1 tie1 0 ${vdd}

* stages
${instances}

* wires, the RC ladders of the SPEF
${wires}

* load at the chain output
cport ${port} 0 ${output_load}

.control
set num_threads=1

* rising launch
let settle = ${settle}
let tries = 0
let settled = 0
while settled < 1
  let tstop = ${start} + ${ramp} + settle
  tran ${step} $&tstop 0 ${step}
  let final = v(${last})[length(v(${last})) - 1]
  if final ${rise_settled}
    let settled = 1
  else
    let settle = settle * 2
    let tries = tries + 1
    if tries > ${max_tries}
      echo EMRIX_UNSETTLED rise
      let settled = 1
    end
  end
end
${rise_measures}
echo EMRIX_POINT 0 rise ${slew} 0 ${rise_values} tstop=$&tstop

* falling launch
alter @vin[pulse] = [ ${vdd} 0 ${start} ${ramp} ${ramp} 1 2 ]
let settle = ${settle}
let tries = 0
let settled = 0
while settled < 1
  let tstop = ${start} + ${ramp} + settle
  tran ${step} $&tstop 0 ${step}
  let final = v(${last})[length(v(${last})) - 1]
  if final ${fall_settled}
    let settled = 1
  else
    let settle = settle * 2
    let tries = tries + 1
    if tries > ${max_tries}
      echo EMRIX_UNSETTLED fall
      let settled = 1
    end
  end
end
${fall_measures}
echo EMRIX_POINT 1 fall ${slew} 0 ${fall_values} tstop=$&tstop
.endc
.end
