bablna start-up, 1 us supply ramp
.include ../ip/lna.sp

* supply and reference ramp together from zero, over 1 us unless a row sets it
.param ramp=1u
.csparam ramp={ramp}
vsup sup 0 pwl(0 0 {ramp} {vdd})
lsup sup sup_r 0.5n
rsup sup_r vcc 0.5

* IP ground back to the source's ground through bond wire and package
lvss vss vss_r 100p
rvss vss_r 0 0.1
biref 0 iref_pin i = 200u*(temper + 273.15)/300.15*min(time/{ramp}, 1)
viref iref_pin iref 0

* quiet 50 ohm source behind its DC block, mixer load
.param cac=10p
rs p1 0 50
cac p1 rf_in {cac}
rload rf_out vss 50

xlna rf_in rf_out iref vcc vss lna

* replica of RL1 across RL1's own voltage, for Q1's current. The core is
* extracted flat, so the transistors cannot be probed by name.
brl1 rl1_top 0 v = v(vcc) - v(xlna.xcore.c1)
vrl1 rl1_top rl1_in 0
xrl1 rl1_in 0 0 rppd w=2u l=1.66u b=0

.option method=gear reltol=1e-4
.control
set num_threads=1
save none
save v(sup) i(vsup) i(viref) i(vrl1) v(vcc) v(iref) v(vss) v(xlna.xcore.c1) v(xlna.xcore.e3)
+ v(xlna.xcore.neb) v(xlna.xcore.neb2) v(xlna.xcore.ref) v(xlna.xcore.tail) v(xlna.xcore.ktail)
+ l.xlna.xl3.lcore#branch
tran 0.5n 3u 0 1n

* Each current 200 ns after the ramp against its value at 3 us: Q1 through
* RL1's drop, Q2 through L3, Q3 through its pull-down, leg B through its
* emitter resistors, and the servo's share, pair and kick pair through the
* reference resistor and their tails
let drop_q1 = v(vcc) - v(xlna.xcore.c1)
let current_q2 = abs(l.xlna.xl3.lcore#branch)
let drop_q3 = v(xlna.xcore.e3) - v(vss)
let drop_qb = v(xlna.xcore.neb) - v(vss)
let drop_qb2 = v(xlna.xcore.neb2) - v(vss)
let drop_share = v(vcc) - v(xlna.xcore.ref)
let drop_pair = v(xlna.xcore.tail) - v(vss)
let drop_kick = v(xlna.xcore.ktail) - v(vss)
let early_time = ramp + 200n
let worst = 0
foreach name drop_q1 current_q2 drop_q3 drop_qb drop_qb2 drop_share drop_pair drop_kick
  meas tran early find $name at=$&early_time
  meas tran final find $name at=3u
  let error = 100*abs(early/final - 1)
  echo "$name $&early $&final $&error"
  let worst = max(worst, error)
end
echo "settle_error_pct = $&worst"

* stage currents against the mirror ratios, 4.5 and 30 times iref
meas tran iref_final find i(viref) at=3u
meas tran ic1 find i(vrl1) at=3u
meas tran ic2 find current_q2 at=3u
let ic1_deviation = 100*(ic1/(4.5*iref_final) - 1)
let ic2_deviation = 100*(ic2/(30*iref_final) - 1)
let ic1_error = abs(ic1_deviation)
let ic2_error = abs(ic2_deviation)
echo "ic1_deviation_pct = $&ic1_deviation"
echo "ic2_deviation_pct = $&ic2_deviation"
echo "ic1_error_pct = $&ic1_error"
echo "ic2_error_pct = $&ic2_error"

* Read the settled supply power with iref's share, as the power testbench does,
* and the iref pin's voltage, which the reference source must reach
let psupply = -v(sup)*i(vsup) + v(iref)*i(viref)
meas tran supply_w find psupply at=3u
let supply_mw = 1000*supply_w
echo "supply_mw = $&supply_mw"
let iref_pin = v(iref) - v(vss)
meas tran iref_pin_v find iref_pin at=3u
.endc
.end
