# Two written cells, each driving a resistive net
name = "rc_net"
description = "clkinv_8 into nor3b_4 and nor3b_4 into the port, each net 50 fF and 300 ohm"
input_transition = 0.1
output_load = 0.005
wire_capacitance = 0.05
ohm_per_pf = 6000.0
segments = 3

[[stages]]
cell = "clkinv_8"
input = "A"
output = "Y"

[[stages]]
cell = "nor3b_4"
input = "A"
output = "Y"
ties = { B = 0, C_N = 1 }
