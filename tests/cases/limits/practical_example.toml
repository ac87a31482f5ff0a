# Practical Example of the reference note "CCS receiver modelling and
# max-transition, max-capacitance limits": one buffer whose NLDM load index
# runs to 0.35 pF while its receiver_capacitance2 tables stop at 0.28 pF.
# The tables that the example leaves unnamed run to the NLDM range.

cell = "buffer"
input = "A"
output = "Y"

# net of the example, in pF
net = 0.31

# limit and table kind the derivation must give
max_capacitance = 0.28
set_by = "receiver_capacitance2"

# limit that the NLDM tables alone would give
nldm_max_capacitance = 0.35

# largest index of each kind is the last entry, in ns and pF
[slews]
nldm = [0.01, 0.5, 1.5]
output_current = [0.01, 0.5, 1.5]
receiver_capacitance1 = [0.01, 0.5, 1.5]
receiver_capacitance2 = [0.01, 0.5, 1.5]
pin_receiver = [0.01, 0.5, 1.5]

[loads]
nldm = [0.001, 0.1, 0.35]
output_current = [0.001, 0.1, 0.35]
receiver_capacitance1 = [0.001, 0.1, 0.35]
receiver_capacitance2 = [0.001, 0.1, 0.28]
