* rc_net chain on its own: clkinv_8 and nor3b_4 (B low, C_N high), each driving
* three sections of 100 ohm with 50 fF in all, the last into 5 fF at the port
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25
.option seed=1

* supplies and wells
vvpwr vpwr 0 1.8
vvgnd vgnd 0 0
vvpb vpb 0 1.8
vvnb vnb 0 0

* input ramps of 0.166667 ns from 0 to 100%, which is the 20% to 80% slew of 0.1 ns over 0.6
* rise at 0.1 ns, fall at 2 ns once both outputs have settled
vin a 0 pwl(0 0 100p 0 266.667p 1.8 2000p 1.8 2166.667p 0)
vlow low 0 0
vhigh high 0 1.8

xinv a vgnd vnb vpb vpwr y1 sky130_fd_sc_hd__clkinv_8
xnor b1 low high vgnd vnb vpb vpwr y2 sky130_fd_sc_hd__nor3b_4

* first net, y1 to b1
r11 y1 m11 100
r12 m11 m12 100
r13 m12 b1 100
c10 y1 0 8.33333f
c11 m11 0 16.6667f
c12 m12 0 16.6667f
c13 b1 0 8.33333f

* second net, y2 to the port
r21 y2 m21 100
r22 m21 m22 100
r23 m22 port 100
c20 y2 0 8.33333f
c21 m21 0 16.6667f
c22 m22 0 16.6667f
c23 port 0 8.33333f
cport port 0 5f

.tran 1p 4000p 0 1p

* input rising: y1 falls, y2 rises
.measure tran rise_y1 trig v(a) val=0.9 rise=1 targ v(y1) val=0.9 fall=1
.measure tran rise_y2 trig v(a) val=0.9 rise=1 targ v(y2) val=0.9 rise=1

* input falling: y1 rises, y2 falls
.measure tran fall_y1 trig v(a) val=0.9 fall=1 targ v(y1) val=0.9 rise=1
.measure tran fall_y2 trig v(a) val=0.9 fall=1 targ v(y2) val=0.9 fall=1

* levels before each input edge and at the end
.measure tran y2_low_start find v(y2) at=100p
.measure tran y2_high find v(y2) at=2000p
.measure tran y2_low_end find v(y2) at=4000p

.control
set num_threads=1
.endc
.end
