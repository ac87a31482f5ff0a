# Cell extraction in Magic

# Load the cell, which the runner sets above these lines with the mode (c or rc)
load $cell

# Select the cell first, or extresist finds no cell and writes no resistor, though Magic exits 0
if {$mode eq "rc"} {
    select top cell
}
extract all

# Split nets into resistors
if {$mode eq "rc"} {
    extresist tolerance 10
    extresist all
    ext2spice extresist on
}

# Write a subcircuit with its ports and every coupling capacitance
ext2spice lvs
ext2spice cthresh 0
ext2spice
