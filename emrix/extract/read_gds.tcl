# Cell read from a GDS

# Read the cell from its cut, which the runner names above these lines as gds with the kit's ports
gds read $gds
load $cell

# Set a box, since port answers no query of a name without one
box values 0 0 0 0

# List the cell's labels
select top cell
select area labels
set labels {}
foreach label [lindex [what -list] 1] {
    lappend labels [lindex $label 0]
}
select clear

# Make a port of each kit port that the GDS gives only as a label on no pin shape, which Magic reads as text.
# Give each its own index, since port make without one never returns
set next [expr {max([port last], 0) + 1}]
foreach port $ports {
    if {[port $port index -quiet] eq "" && [lsearch -exact $labels $port] >= 0} {
        goto $port
        port $port make $next
        puts "Port $port made from its label"
        incr next
    }
}
