* Operating point of a resistor whose value the model library's section sets
.lib "${model_library}" ${section}
vsupply vdd 0 1.8
rload vdd 0 {rload_value}
.control
op
let current = -i(vsupply)
echo EMRIX_POINT 0 rise 0 0 current=$&current
.endc
.end
