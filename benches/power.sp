bablna supply power
.include ../ip/lna.sp

* supply through bond wire and package resistance, up in 10 ns
vsup sup 0 pwl(0 0 10n {vdd})
lsup sup sup_r 0.5n
rsup sup_r vcc 0.5

* IP ground back to the source's ground through bond wire and package
lvss vss vss_r 100p
rvss vss_r 0 0.1
biref 0 iref_pin i = 200u*(temper + 273.15)/300.15*min(time/10n, 1)
viref iref_pin iref 0

* quiet 50 ohm source behind its 10 pF DC block, mixer load
rs p1 0 50
cac p1 rf_in 10p
rload rf_out vss 50

xlna rf_in rf_out iref vcc vss lna

.option method=gear reltol=1e-4
.control
set num_threads=1
save none
save v(sup) i(vsup) v(iref) i(viref)
tran 0.5n 400n 0 1n

* mean over the last 100 ns, supply and reference together
let psupply = -v(sup)*i(vsup)
let preference = v(iref)*i(viref)
meas tran supply_w avg psupply from=300n to=400n
meas tran reference_w avg preference from=300n to=400n
let total_mw = 1000*(supply_w + reference_w)
echo "supply_mw = $&total_mw"
.endc
.end
