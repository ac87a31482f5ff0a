* ebufn_2 TE_B rising with A high at slews 0.01 and 1.5 ns: Z drives 0.5 fF, then floats on it
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25
.option seed=1

* supplies and wells
vvpwr vpwr 0 1.8
vvgnd vgnd 0 0
vvpb vpb 0 1.8
vvnb vnb 0 0

* A held high; TE_B rises at 0.1 ns in 0.0166667 ns, the slew of 0.01 ns over 0.6
va a 0 1.8
vte te_b 0 pulse(0 1.8 100p 16.6667p 16.6667p 1 2)

xcell a te_b vgnd vnb vpb vpwr z sky130_fd_sc_hd__ebufn_2

* bare load, which holds Z once the driver lets go
cload z 0 0.5f

.control
set num_threads=1

* fastest slew, 3 ns of window
tran 1p 3.1n 0 1p
meas tran z_fast find v(z) at=100p
meas tran q_fast_vpwr integ i(vvpwr) from=100p to=3.1n
meas tran q_fast_vpb integ i(vvpb) from=100p to=3.1n
meas tran i_fast_vpwr_before find i(vvpwr) at=50p
meas tran i_fast_vpb_before find i(vvpb) at=50p
meas tran i_fast_vpwr_after find i(vvpwr) at=3.09n
meas tran i_fast_vpb_after find i(vvpb) at=3.09n

* slowest slew, a ramp of 2.5 ns and 3 ns after it
alter @vte[pulse] = [ 0 1.8 100p 2.5n 2.5n 1 2 ]
tran 1p 5.6n 0 10p
meas tran z_slow find v(z) at=100p
meas tran q_slow_vpwr integ i(vvpwr) from=100p to=5.6n
meas tran q_slow_vpb integ i(vvpb) from=100p to=5.6n
meas tran i_slow_vpwr_before find i(vvpwr) at=50p
meas tran i_slow_vpb_before find i(vvpb) at=50p
meas tran i_slow_vpwr_after find i(vvpwr) at=5.59n
meas tran i_slow_vpb_after find i(vvpb) at=5.59n
.endc
.end
