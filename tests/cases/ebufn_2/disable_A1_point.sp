* ebufn_2 TE_B to Z disable with A high at one grid point: slew 0.122474 ns, load 0.0005 pF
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

* disable ramp of 0.204123 ns from 0 to 100%, which is the 20% to 80% slew over 0.6
vte te_b 0 pwl(0 0 100p 0 304.123p 1.8)

xcell a te_b vgnd vnb vpb vpwr z sky130_fd_sc_hd__ebufn_2

* load capacitor, the written index_2 less the written Z capacitance
cload z 0 0.5f

* Pull Z to ground through 100 Ohm. The drop across the resistor is the driver
* current times 100 Ohm, so a voltage on Z tells the current.
rpull z pull 100
vpull pull 0 0

.tran 1p 1000p 0 1p

* driven level of Z against the pull, 0.01212001 V in a run of this deck
.measure tran driven find v(z) at=0
.measure tran driven_before_edge find v(z) at=100p

* TE_B rising, the drop across the pull back to 10% of its driven value:
* 0.1 * 0.01212001 = 0.001212001 V
.measure tran cell_fall trig v(te_b) val=0.9 rise=1 targ v(z) val=0.001212001 fall=1

* input slew, which must equal the grid slew
.measure tran input_slew trig v(te_b) val=0.36 rise=1 targ v(te_b) val=1.44 rise=1

.control
set num_threads=1
.endc
.end
