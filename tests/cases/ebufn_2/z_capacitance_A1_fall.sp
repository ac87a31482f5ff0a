* ebufn_2 Z capacitance with the driver off (TE_B high) and A high, Z ramped from 1.8 V to 0
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25
.option seed=1

* supplies and wells
vvpwr vpwr 0 1.8
vvgnd vgnd 0 0
vvpb vpb 0 1.8
vvnb vnb 0 0

* inputs held, the driver off
va a 0 1.8
vte te_b 0 1.8

xcell a te_b vgnd vnb vpb vpwr z sky130_fd_sc_hd__ebufn_2

* slow ramp of 2 ns on Z, ten times the ramp of the characterisation run
vz z 0 pwl(0 1.8 100p 1.8 2100p 0)

.tran 1p 5100p 0 1p

* charge into Z over the ramp and a 3 ns hold, and over the last 0.5 ns of the hold
.measure tran charge integ i(vz) from=100p to=5100p
.measure tran tail integ i(vz) from=4600p to=5100p

* Z level at the end
.measure tran output_end find v(z) at=5100p

.control
set num_threads=1
.endc
.end
