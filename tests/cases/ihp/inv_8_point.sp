* sg13g2_inv_8 at one grid point: slew 0.174 ns, load 0.312 pF
.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
.endc
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_tt
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.temp 25
.option seed=1

* supplies
vvdd vdd 0 1.2
vvss vss 0 0

* input ramps of 0.29 ns from 0 to 100%, which is the 20% to 80% slew over 0.6
* rise at 0.1 ns, fall at 2 ns once the output has settled
vin a 0 pwl(0 0 100p 0 390p 1.2 2000p 1.2 2290p 0)

xcell y a vdd vss sg13g2_inv_8

* ideal load
cload y 0 312f

.tran 1p 4000p 0 1p

* input rising, output falling
.measure tran cell_fall trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
.measure tran fall_transition trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1

* input falling, output rising
.measure tran cell_rise trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1
.measure tran rise_transition trig v(y) val=0.24 rise=1 targ v(y) val=0.96 rise=1

* input slews, which must equal the grid slew
.measure tran input_rise_slew trig v(a) val=0.24 rise=1 targ v(a) val=0.96 rise=1
.measure tran input_fall_slew trig v(a) val=0.96 fall=1 targ v(a) val=0.24 fall=1

* output levels before each input edge and at the end
.measure tran settled_high_start find v(y) at=100p
.measure tran settled_low find v(y) at=2000p
.measure tran settled_high_end find v(y) at=4000p

.control
set num_threads=1
.endc
.end
