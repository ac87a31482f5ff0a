* clkinv_8 at one grid point: slew 0.122474 ns, load 0.0984538 pF
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25
.option seed=1

* supplies and wells
vvpwr vpwr 0 1.8
vvgnd vgnd 0 0
vvpb vpb 0 1.8
vvnb vnb 0 0

* input ramps of 0.204123 ns from 0 to 100%, which is the 20% to 80% slew over 0.6
* rise at 0.1 ns, fall at 1.5 ns once the output has settled
vin a 0 pwl(0 0 100p 0 304.123p 1.8 1500p 1.8 1704.123p 0)

xcell a vgnd vnb vpb vpwr y sky130_fd_sc_hd__clkinv_8

* ideal load
cload y 0 98.4538f

.tran 1p 3000p 0 1p

* input rising, output falling
.measure tran cell_fall trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
.measure tran fall_transition trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1

* input falling, output rising
.measure tran cell_rise trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
.measure tran rise_transition trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1

* input slews, which must equal the grid slew
.measure tran input_rise_slew trig v(a) val=0.36 rise=1 targ v(a) val=1.44 rise=1
.measure tran input_fall_slew trig v(a) val=1.44 fall=1 targ v(a) val=0.36 fall=1

* output levels before each input edge and at the end
.measure tran settled_high_start find v(y) at=100p
.measure tran settled_low find v(y) at=1500p
.measure tran settled_high_end find v(y) at=3000p

.control
set num_threads=1
.endc
.end
