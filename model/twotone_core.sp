bablna two-tone of the extracted core at -40 dBm each
* The extracted core comes first, so ngspice keeps it and sets aside the
* schematic lna_core that ip/lna.sp includes.
.include header.spice
.include core.spice
.include top.spice
.include corner.spice

* The model testbench and the two-tone record set the tones and the record
* length. The defaults are the twotone testbench's 5.35 and 5.45 GHz, with
* 5 ns of settling and then one 20 ns common period. At 5.40 and 5.41 GHz the
* IM3 lines lie one 10 MHz bin from the tones, so 20 ns of settling precede
* one 100 ns common period.
.param f1=5.35g f2=5.45g stop=25n
.csparam stop={stop}
.param vtone = {sqrt(0.4*pwr(10, -40/10))}

* supply through bond wire and package resistance
vsup sup 0 {vdd}
lsup sup sup_r 0.5n
rsup sup_r vcc 0.5

* IP ground back to the source's ground through bond wire and package
lvss vss vss_r 100p
rvss vss_r 0 0.1
iiref 0 iref dc {iref0}

vt1 src t2 dc 0 sin(0 {vtone} {f1})
vt2 t2 0 dc 0 sin(0 {vtone} {f2})
rs src p1 50
cac p1 rf_in 10p
rload rf_out vss 50

xlna rf_in rf_out iref vcc vss lna

* As the twotone testbench, a tight reltol keeps the IM3 clear of the
* numerical floor.
* 1 Tohm from every node to ground spares the operating point a long gmin
* stepping on the bias resistor chain, which took most of the run at slow_hot
.option method=gear reltol=1e-5 rshunt=1e12
.control
set num_threads=1
save none
save v(rf_out) v(vss) v(xlna.xcore.extracted_marker)
tran 2p $&stop 0 2p
let vout = v(rf_out) - v(vss)
settype voltage vout
write twotone_core.raw vout v(xlna.xcore.extracted_marker)
.endc
.end
