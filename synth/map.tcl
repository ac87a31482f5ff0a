# Map a design onto one library
#
# Arguments: Liberty file, folder of the generated gate library and techmap
# rules, design, top module, mapped netlist to write.
yosys -import
if {$argc != 5} {
    puts stderr "usage: yosys -c map.tcl -- LIBERTY FOLDER DESIGN TOP NETLIST"
    exit 1
}
lassign $argv liberty folder design top netlist

# read the cells as black boxes and elaborate the design
read_liberty -lib $liberty
read_verilog $design
hierarchy -check -top $top
procs

# turn each z assignment into a three-state buffer before opt sees it
tribuf
flatten
synth -top $top -run coarse

# restructure into AND, OR and XOR gates so that full adders show as clean cuts
techmap
opt -fast
abc -g AND,OR,XOR
opt -fast
extract_fa -fa
opt_clean

# full adders and three-state buffers onto their cells, any full adder left into gates
techmap -map $folder/cells_map.v
techmap
opt -fast

# the remaining gates onto the library's own and tied cells
# Run ABC's older mapper, since its default one, &nf, stops with a segmentation
# fault on these gates. A library without a gate of two inputs gets no gate
# library, because ABC stops on one of inverters alone, and its inverters are
# mapped directly.
if {[file exists $folder/cells.genlib]} {
    abc -genlib $folder/cells.genlib -script "+strash;dch;map"
    techmap -map $folder/tied_map.v
} else {
    techmap -map $folder/inverter_map.v
}
opt_clean

hierarchy -check -top $top
check -assert
stat
write_verilog -noattr $netlist
