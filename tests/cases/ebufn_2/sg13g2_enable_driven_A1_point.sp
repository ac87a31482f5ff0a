* sg13g2_ebufn_2 TE_B to Z enable with A high after a driven preparation: slew 1.574 ns, load 0.0068 pF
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

* A held high, so the enabled cell drives Z high
va a 0 1.2

* TE_B low (enabled) until 1 ns, high (disabled) from 1.1 ns, then the enabling
* ramp of 2.623333 ns from 4.64 ns, which is the 20% to 80% slew over 0.6
vte te_b 0 pwl(0 0 1n 0 1.1n 1.2 4.64n 1.2 7.263333n 0)

xcell z a te_b vdd vss sg13g2_ebufn_2

* load capacitor, the deck load of the grid point
cload z 0 6.8f

* Pull Z to ground through 500 Ohm from 1.61 ns to 3.13 ns. The switch closes
* above 0.6 V and opens below 0.4 V of its control ramp.
vpull pull 0 pwl(0 0 1.6n 0 1.62n 1 3.12n 1 3.14n 0)
spull z 0 pull 0 pullswitch
.model pullswitch sw vt=0.5 vh=0.1 ron=500 roff=1e12

.tran 1p 9n 0 1p

* Z driven high, pulled low at the release, and its level at the enabling edge
.measure tran driven find v(z) at=1n
.measure tran pulled find v(z) at=3.14n
.measure tran output_start find v(z) at=4.64n

* TE_B falling, Z rising, both after the enabling edge starts
.measure tran cell_rise trig v(te_b) val=0.6 fall=1 td=4.64n targ v(z) val=0.6 rise=1 td=4.64n
.measure tran rise_transition trig v(z) val=0.24 rise=1 td=4.64n targ v(z) val=0.96 rise=1 td=4.64n

* input slew, which must equal the grid slew
.measure tran input_slew trig v(te_b) val=0.96 fall=1 td=4.64n targ v(te_b) val=0.24 fall=1 td=4.64n

.control
set num_threads=1
.endc
.end
