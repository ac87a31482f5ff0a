* clkinv_8 A falling at slew 0.0531329 ns into 1.38154 pF, run until Y is within 0.01% of VDD
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25
.option seed=1

* supplies and wells
vvpwr vpwr 0 1.8
vvgnd vgnd 0 0
vvpb vpb 0 1.8
vvnb vnb 0 0

* input falls at 0.1 ns in 0.0885548 ns from 100% to 0, which is the 20% to 80% slew over 0.6
vin a 0 pwl(0 1.8 100p 1.8 188.5548p 0)

xcell a vgnd vnb vpb vpwr y sky130_fd_sc_hd__clkinv_8

* ideal load
cload y 0 1.38154p

.tran 1p 30n 0 10p

* charge of each supply from the start of the input edge to the end
.measure tran q_vpwr integ i(vvpwr) from=100p to=30n
.measure tran q_vpb integ i(vvpb) from=100p to=30n

* output at both ends of the window, whose step carried the load's charge
.measure tran y_start find v(y) at=100p
.measure tran y_end find v(y) at=30n

* supply currents of the state before the edge and of the state at the end
.measure tran i_vpwr_before find i(vvpwr) at=50p
.measure tran i_vpb_before find i(vvpb) at=50p
.measure tran i_vpwr_after find i(vvpwr) at=30n
.measure tran i_vpb_after find i(vvpb) at=30n

.control
set num_threads=1
.endc
.end
