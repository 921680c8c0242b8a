bablna start-up, 1 us supply ramp
.include ../ip/lna.sp

* supply and reference ramp together from zero over 1 us
vsup sup 0 pwl(0 0 1u {vdd})
lsup sup sup_r 0.5n
rsup sup_r vcc 0.5
biref 0 iref_pin i = 200u*(temper + 273.15)/300.15*min(time/1u, 1)
viref iref_pin iref 0

* quiet 50 ohm source behind its DC block, mixer load
.param cac=10p
rs p1 0 50
cac p1 rf_in {cac}
rload rf_out 0 50

xlna rf_in rf_out iref vcc 0 lna

.option method=gear reltol=1e-4
.control
set num_threads=1
save none
save i(viref)
save @q.xlna.xcore.xs1.xq1a.qnpn13g2[ic]
save @q.xlna.xcore.xs1.xq1b.qnpn13g2[ic]
save @q.xlna.xcore.xs2.xq2a.qnpn13g2[ic]
save @q.xlna.xcore.xs2.xq2b.qnpn13g2[ic]
save @q.xlna.xcore.xfo.xq3.qnpn13g2[ic]
save @q.xlna.xcore.xbi.xqa.qnpn13g2[ic]
save @q.xlna.xcore.xbi.xqb.qnpn13g2[ic]
tran 0.5n 3u 0 1n

* every collector 200 ns after the ramp against its value at 3 us
let worst = 0
meas tran early find @q.xlna.xcore.xs1.xq1a.qnpn13g2[ic] at=1.2u
meas tran final find @q.xlna.xcore.xs1.xq1a.qnpn13g2[ic] at=3u
let error = 100*abs(early/final - 1)
echo "xs1.xq1a $&early $&final $&error"
let worst = max(worst, error)
meas tran early find @q.xlna.xcore.xs1.xq1b.qnpn13g2[ic] at=1.2u
meas tran final find @q.xlna.xcore.xs1.xq1b.qnpn13g2[ic] at=3u
let error = 100*abs(early/final - 1)
echo "xs1.xq1b $&early $&final $&error"
let worst = max(worst, error)
meas tran early find @q.xlna.xcore.xs2.xq2a.qnpn13g2[ic] at=1.2u
meas tran final find @q.xlna.xcore.xs2.xq2a.qnpn13g2[ic] at=3u
let error = 100*abs(early/final - 1)
echo "xs2.xq2a $&early $&final $&error"
let worst = max(worst, error)
meas tran early find @q.xlna.xcore.xs2.xq2b.qnpn13g2[ic] at=1.2u
meas tran final find @q.xlna.xcore.xs2.xq2b.qnpn13g2[ic] at=3u
let error = 100*abs(early/final - 1)
echo "xs2.xq2b $&early $&final $&error"
let worst = max(worst, error)
meas tran early find @q.xlna.xcore.xfo.xq3.qnpn13g2[ic] at=1.2u
meas tran final find @q.xlna.xcore.xfo.xq3.qnpn13g2[ic] at=3u
let error = 100*abs(early/final - 1)
echo "xfo.xq3 $&early $&final $&error"
let worst = max(worst, error)
meas tran early find @q.xlna.xcore.xbi.xqa.qnpn13g2[ic] at=1.2u
meas tran final find @q.xlna.xcore.xbi.xqa.qnpn13g2[ic] at=3u
let error = 100*abs(early/final - 1)
echo "xbi.xqa $&early $&final $&error"
let worst = max(worst, error)
meas tran early find @q.xlna.xcore.xbi.xqb.qnpn13g2[ic] at=1.2u
meas tran final find @q.xlna.xcore.xbi.xqb.qnpn13g2[ic] at=3u
let error = 100*abs(early/final - 1)
echo "xbi.xqb $&early $&final $&error"
let worst = max(worst, error)
echo "settle_error_pct = $&worst"

* stage currents against the mirror ratios, 4.5 and 30 times iref
meas tran iref_final find i(viref) at=3u
meas tran ic1a find @q.xlna.xcore.xs1.xq1a.qnpn13g2[ic] at=3u
meas tran ic1b find @q.xlna.xcore.xs1.xq1b.qnpn13g2[ic] at=3u
meas tran ic2a find @q.xlna.xcore.xs2.xq2a.qnpn13g2[ic] at=3u
meas tran ic2b find @q.xlna.xcore.xs2.xq2b.qnpn13g2[ic] at=3u
let ic1_error = 100*abs((ic1a + ic1b)/(4.5*iref_final) - 1)
let ic2_error = 100*abs((ic2a + ic2b)/(30*iref_final) - 1)
echo "ic1_error_pct = $&ic1_error"
echo "ic2_error_pct = $&ic2_error"
.endc
.end
