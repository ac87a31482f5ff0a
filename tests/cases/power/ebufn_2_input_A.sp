* ebufn_2 A switching at slew 0.122474 ns with TE_B high, so that Z floats on 0.5 fF and does not move
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25
.option seed=1

* supplies and wells
vvpwr vpwr 0 1.8
vvgnd vgnd 0 0
vvpb vpb 0 1.8
vvnb vnb 0 0

* TE_B held high; A rises at 0.1 ns in 0.2041233 ns, the slew over 0.6
vte te_b 0 1.8
va a 0 pulse(0 1.8 100p 204.1233p 204.1233p 1 2)

xcell a te_b vgnd vnb vpb vpwr z sky130_fd_sc_hd__ebufn_2

* least load of Z
cload z 0 0.5f

.control
set num_threads=1

* A rising
tran 1p 3.3n 0 1p
meas tran q_rise_vpwr integ i(vvpwr) from=100p to=3.3n
meas tran q_rise_vpb integ i(vvpb) from=100p to=3.3n
meas tran i_rise_vpwr_before find i(vvpwr) at=50p
meas tran i_rise_vpb_before find i(vvpb) at=50p
meas tran i_rise_vpwr_after find i(vvpwr) at=3.29n
meas tran i_rise_vpb_after find i(vvpb) at=3.29n

* A falling
alter @va[pulse] = [ 1.8 0 100p 204.1233p 204.1233p 1 2 ]
tran 1p 3.3n 0 1p
meas tran q_fall_vpwr integ i(vvpwr) from=100p to=3.3n
meas tran q_fall_vpb integ i(vvpb) from=100p to=3.3n
meas tran i_fall_vpwr_before find i(vvpwr) at=50p
meas tran i_fall_vpb_before find i(vvpb) at=50p
meas tran i_fall_vpwr_after find i(vvpwr) at=3.29n
meas tran i_fall_vpb_after find i(vvpb) at=3.29n
.endc
.end
