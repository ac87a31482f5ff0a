# Two written cells, the first also driving two added loads
name = "two_loads"
description = "clkinv_8 into nor3b_4 and nor3b_4 into the port, the first net also driving clkinv_8 A and nor3b_4 B"
input_transition = 0.1
output_load = 0.005
wire_capacitance = 0.01
ohm_per_pf = 3000.0
segments = 2

[[stages]]
cell = "clkinv_8"
input = "A"
output = "Y"
loads = [{ cell = "clkinv_8", input = "A" }, { cell = "nor3b_4", input = "B", ties = { A = 0, C_N = 1 } }]

[[stages]]
cell = "nor3b_4"
input = "A"
output = "Y"
ties = { B = 0, C_N = 1 }
