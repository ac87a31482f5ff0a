* ebufn_2 TE_B to Z enable with A high at one grid point: slew 0.122474 ns, load 0.01988875 pF
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25
.option seed=1

* supplies and wells
vvpwr vpwr 0 1.8
vvgnd vgnd 0 0
vvpb vpb 0 1.8
vvnb vnb 0 0

* A held high
va a 0 1.8

* enable ramp of 0.204123 ns from 100% to 0, which is the 20% to 80% slew over 0.6
vte te_b 0 pwl(0 1.8 100p 1.8 304.123p 0)

xcell a te_b vgnd vnb vpb vpwr z sky130_fd_sc_hd__ebufn_2

* load capacitor, the written index_2 less the written Z capacitance
cload z 0 19.88875f

* Start Z at 0 V. With TE_B high it floats between the rails.
.ic v(z)=0

.tran 1p 2000p 0 1p

* Z level at the start and at the end
.measure tran output_start find v(z) at=0
.measure tran output_end find v(z) at=2000p

* TE_B falling, Z rising
.measure tran cell_rise trig v(te_b) val=0.9 fall=1 targ v(z) val=0.9 rise=1
.measure tran rise_transition trig v(z) val=0.36 rise=1 targ v(z) val=1.44 rise=1

* input slew, which must equal the grid slew
.measure tran input_slew trig v(te_b) val=1.44 fall=1 targ v(te_b) val=0.36 fall=1

.control
set num_threads=1
.endc
.end
