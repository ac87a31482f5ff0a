* Inverter of two kit transistors, one point
.lib "${model_library}" tt
.temp 25
.option seed=1

* supplies and input ramp
vvpwr vpwr 0 1.8
vin a 0 pulse(0 1.8 20p 50p 50p 1 2)

* inverter under test
xmp y a vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15
xmn y a 0 0 ${nfet} w=0.65 l=0.15

* load behind a zero-volt current probe
vload y load 0
cload load 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 500p
meas tran cell_delay trig v(a) val=0.9 rise=1 targ v(y) val=${target} fall=1
meas tran transition trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1
echo EMRIX_POINT 0 rise 5e-11 5e-15 cell_delay=$&cell_delay transition=$&transition
wrdata wave0 v(y) i(vload)
.endc
.end
