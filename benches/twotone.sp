bablna two-tone, 5.35 and 5.45 GHz at -30 and -40 dBm each into 50 ohm
.include ../ip/lna.sp

.param pin=-30
.param vtone = {sqrt(0.4*pwr(10, pin/10))}

* supply through bond wire and package resistance
vsup sup 0 {vdd}
lsup sup sup_r 0.5n
rsup sup_r vcc 0.5

* IP ground back to the source's ground through bond wire and package
lvss vss vss_r 100p
rvss vss_r 0 0.1
biref 0 iref i = 200u*(temper + 273.15)/300.15

vt1 src t2 dc 0 sin(0 {vtone} 5.35g)
vt2 t2 0 dc 0 sin(0 {vtone} 5.45g)
rs src p1 50
cac p1 rf_in 10p
rload rf_out vss 50

xlna rf_in rf_out iref vcc vss lna

* The tighter reltol keeps the -40 dBm run's IM3 clear of the numerical floor.
* Each run settles for 5 ns, then one 20 ns common period is read.
.option method=gear reltol=1e-5
.control
set num_threads=1
save none
save v(rf_out) v(vss)
foreach level -30 -40
  alterparam pin = $level
  reset
  tran 2p 25n 0 2p
  let vout = v(rf_out) - v(vss)
  set name = "twotone_{$level}.raw"
  write $name vout
end
.endc
.end
