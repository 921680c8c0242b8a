bablna two-tone, 5.35 and 5.45 GHz at -30 dBm each into 50 ohm
.include ../ip/lna.sp

* supply through bond wire and package resistance
vsup sup 0 {vdd}
lsup sup sup_r 0.5n
rsup sup_r vcc 0.5
biref 0 iref i = 200u*(temper + 273.15)/300.15

* -30 dBm available per tone (20 mV EMF)
vt1 src t2 dc 0 sin(0 20m 5.35g)
vt2 t2 0 dc 0 sin(0 20m 5.45g)
rs src p1 50
cac p1 rf_in 10p
rload rf_out 0 50

xlna rf_in rf_out iref vcc 0 lna

* 5 ns to settle, then one 20 ns common period
.option method=gear reltol=1e-4
.control
set num_threads=1
save none
save v(rf_out)
tran 2p 25n 0 2p
write twotone.raw v(rf_out)
.endc
.end
