bablna model, two tones of -40 dBm available each
.include header.spice
.include model.spice

.param f1=5.40g f2=5.41g
.param vtone = {sqrt(0.4*pwr(10, -40/10))}

* IP ground back to the source's ground through bond wire and package
lvss vss vss_r 100p
rvss vss_r 0 0.1

vt1 src t2 dc 0 sin(0 {vtone} {f1})
vt2 t2 0 dc 0 sin(0 {vtone} {f2})
rs src p1 50
cac p1 rf_in 10p
rload rf_out vss 50

nlna rf_in rf_out vss bablna_fit

.option method=gear reltol=1e-6
.control
pre_osdi bablna.osdi
set num_threads=1

* The IM3 lines lie one 10 MHz bin from the tones, so the record is 20 ns of
* settling and then exactly one 100 ns common period.
tran 1p 120n 0 1p
let vout = v(rf_out) - v(vss)
settype voltage vout
write model_twotone_10m.raw vout

* the tones of the twotone testbench: 5 ns of settling and one 20 ns period
alterparam f1 = 5.35g
alterparam f2 = 5.45g
reset
tran 1p 25n 0 1p
let vout = v(rf_out) - v(vss)
settype voltage vout
write model_twotone_100m.raw vout
.endc
.end
