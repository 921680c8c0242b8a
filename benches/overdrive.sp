bablna overdrive, one tone stepped up to 6 dB above the rated maximum input
.include ../ip/lna.sp

* ftone comes from the row, one run per tone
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

* KLU runs this transient about ten times faster than the default sparse solver,
* with the same waveforms. It is kept out of the noise testbench, where it fails.
* With KLU's default pivot threshold of 1e-3, the operating point with fast
* devices, slow passives, 85 C and 1.3 V met a singular matrix at the servo's
* sense node and failed; 1e-2 solves it at every corner and crossing.
.option method=gear reltol=1e-4 klu pivrel=1e-2
.control
set num_threads=1
save none
save v(rf_out) v(vss) v(vcc) v(xlna.c3) v(xlna.xcore.c1) v(xlna.c2) v(xlna.xcore.e2a) v(xlna.xcore.e2b)
+ v(xlna.xcore.e3) v(xlna.xcore.nb) v(xlna.xcore.neb) v(xlna.xcore.neb2)
+ v(xlna.xcore.tail) v(xlna.xcore.ns) v(xlna.xcore.nr) v(xlna.xcore.kick) v(xlna.xcore.ktail)

* -40 dBm for the small-signal gain, then 2 dB steps through the 1 dB compression
* point to 6 dB above the rated maximum input, -24.5 dBm, each read over the last
* 2 ns of 30. The bias takes about 25 ns to settle after a tone starts at fast_cold,
* and 20 ns records in 3 dB steps placed the 10 GHz compression point 0.5 dB low there.
foreach level -40 -30.5 -28.5 -26.5 -24.5 -22.5 -20.5 -18.5
  alterparam pin = $level
  reset
  tran 2p 30n 0 2p
  let vout = v(rf_out) - v(vss)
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
  set name = "overdrive_{$level}.raw"
  write $name vout vce_q1 vce_q2a vce_q2b vce_q3 vce_qs vce_qr vce_qk vce_qkr vce_qb vce_qb2
end
.endc
.end
