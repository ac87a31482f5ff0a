* ebufn_2 operating point with A high and TE_B high, the driver off and Z open
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25

* Shrink gmin far below its default, whose junction shunts would carry more than the devices leak
.option seed=1 gmin=1e-18

* supplies and wells
vvpwr vpwr 0 1.8
vvgnd vgnd 0 0
vvpb vpb 0 1.8
vvnb vnb 0 0

* inputs
va a 0 1.8
vte te_b 0 1.8

xcell a te_b vgnd vnb vpb vpwr z sky130_fd_sc_hd__ebufn_2

.control
set num_threads=1
op
let i_vpwr = i(vvpwr)
let i_vpb = i(vvpb)
let i_vgnd = i(vvgnd)
let i_vnb = i(vvnb)
print i_vpwr i_vpb i_vgnd i_vnb
.endc
.end
