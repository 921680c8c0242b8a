bablna function, three tones into 50 ohm
.include ../ip/lna.sp

* supply through bond wire and package resistance
vsup sup 0 {vdd}
lsup sup sup_r 0.5n
rsup sup_r vcc 0.5

* IP ground back to the source's ground through bond wire and package
lvss vss vss_r 100p
rvss vss_r 0 0.1
biref 0 iref i = 200u*(temper + 273.15)/300.15

* -40 dBm available per tone (6.325 mV EMF) at 3, 6 and 10 GHz
vt3 src t6 dc 0 sin(0 6.325m 3g)
vt6 t6 t10 dc 0 sin(0 6.325m 6g)
vt10 t10 0 dc 0 sin(0 6.325m 10g)
rs src p1 50
cac p1 rf_in 10p
rload rf_out vss 50

xlna rf_in rf_out iref vcc vss lna

.option method=gear reltol=1e-4
.control
set num_threads=1
save none
save v(rf_out) v(vss) v(vcc) v(xlna.c3) v(xlna.xcore.c1) v(xlna.c2) v(xlna.xcore.e2a) v(xlna.xcore.e2b)
+ v(xlna.xcore.e3) v(xlna.xcore.nb) v(xlna.xcore.neb) v(xlna.xcore.neb2)
+ v(xlna.xcore.tail) v(xlna.xcore.ns) v(xlna.xcore.nr) v(xlna.xcore.kick) v(xlna.xcore.ktail)
tran 1p 10n 0 1p

* output across the mixer's load
let vout = v(rf_out) - v(vss)

* collector-emitter voltage of every transistor
let vce_q1 = v(xlna.xcore.c1) - v(vss)
let vce_q2a = v(xlna.c2) - v(xlna.xcore.e2a)
let vce_q2b = v(xlna.c2) - v(xlna.xcore.e2b)
let vce_q3 = v(xlna.c3) - v(xlna.xcore.e3)
let vce_qs = v(xlna.xcore.ns) - v(xlna.xcore.tail)
let vce_qr = v(xlna.xcore.nr) - v(xlna.xcore.tail)
let vce_qk = v(xlna.xcore.kick) - v(xlna.xcore.ktail)
let vce_qkr = v(vcc) - v(xlna.xcore.ktail)
let vce_qb = v(xlna.xcore.nb) - v(xlna.xcore.neb)
let vce_qb2 = v(xlna.xcore.nb) - v(xlna.xcore.neb2)
write function.raw vout vce_q1 vce_q2a vce_q2b vce_q3 vce_qs vce_qr vce_qk vce_qkr vce_qb vce_qb2
.endc
.end
