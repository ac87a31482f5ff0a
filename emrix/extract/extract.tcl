# Cell extraction in Magic

# Load the cell and mode (c or rc) that the runner sets above these lines
load $cell

# Select the cell first, since extresist writes no resistor and no error without it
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
