bablna overdrive, one tone at a time up to 4 dB above the rated maximum input
.include ../ip/lna.sp

.param pin=-40 ftone=6g
.param vemf = {sqrt(0.4*pwr(10, pin/10))}

* supply through bond wire and package resistance
vsup sup 0 {vdd}
lsup sup sup_r 0.5n
rsup sup_r vcc 0.5

* IP ground back to the source's ground through bond wire and package
lvss vss vss_r 100p
rvss vss_r 0 0.1
biref 0 iref i = 200u*(temper + 273.15)/300.15

vt src 0 dc 0 sin(0 {vemf} {ftone})
rs src p1 50
cac p1 rf_in 10p
rload rf_out vss 50

xlna rf_in rf_out iref vcc vss lna

.option method=gear reltol=1e-4
.control
set num_threads=1
save none
save v(rf_out) v(vss) v(vcc) v(xlna.xcore.c1) v(xlna.c2) v(xlna.xcore.e2a) v(xlna.xcore.e2b)
+ v(xlna.xcore.e3) v(xlna.xcore.na) v(xlna.xcore.nb) v(xlna.xcore.neb) v(xlna.xcore.neb2)

* -40 dBm for the small-signal gain, then 3 dB steps through the 1 dB compression
* point to 6 dB above the rated maximum input, -24.5 dBm, each read over the last
* 2 ns of 20. The extracted core runs about ten times slower than the schematic,
* so these are coarser than 2 dB steps over 40 ns, which place each compression
* point 0.3 to 0.6 dB higher.
foreach tone 3g 6g 10g
  foreach level -40 -30.5 -27.5 -24.5 -21.5 -18.5
    alterparam ftone = $tone
    alterparam pin = $level
    reset
    tran 2p 20n 0 2p
    let vout = v(rf_out) - v(vss)
    let vce_q1 = v(xlna.xcore.c1) - v(vss)
    let vce_q2a = v(xlna.c2) - v(xlna.xcore.e2a)
    let vce_q2b = v(xlna.c2) - v(xlna.xcore.e2b)
    let vce_q3 = v(vcc) - v(xlna.xcore.e3)
    let vce_qa = v(xlna.xcore.na) - v(vss)
    let vce_qb = v(xlna.xcore.nb) - v(xlna.xcore.neb)
    let vce_qb2 = v(xlna.xcore.nb) - v(xlna.xcore.neb2)
    set name = "overdrive_{$tone}_{$level}.raw"
    write $name vout vce_q1 vce_q2a vce_q2b vce_q3 vce_qa vce_qb vce_qb2
  end
end
.endc
.end
