bablna bias servo loop gain
.include ../ip/lna.sp

* supply through bond wire and package, reference at its PTAT value
vsup sup 0 {vdd}
lsup sup sup_r 0.5n
rsup sup_r vcc 0.5
lvss vss vss_r 100p
rvss vss_r 0 0.1
biref 0 iref i = 200u*(temper + 273.15)/300.15

* quiet 50 ohm source behind its DC block, mixer load
.param cac=10p
rs p1 0 50
cac p1 rf_in {cac}
rload rf_out vss 50

xlna rf_in rf_out iref vcc vss lna

* Inject into bias1 by its hierarchical name, an AC unit for the loop gain and a
* 1 uA step at 100 ns for the settling. The servo's answer is the current
* through R_f1, read from its two ends.
iinject 0 xlna.bias1 dc 0 ac 1 pwl(0 0 100n 0 101n 1u)

* replica of R_f1, for its value at this corner
iprobe 0 rprobe 1m
xrprobe rprobe 0 0 rppd w=1u l=4.09u b=0

.option method=gear reltol=1e-4
.control
set num_threads=1
save all

* The servo must hold RL1's drop on the reference's before the loop is read
op
let rf1 = v(rprobe)/1m
let error_mv = 1000*(v(xlna.xcore.c1) - v(xlna.xcore.ref))
print rf1 error_mv
if abs(error_mv) > 20
  echo "the servo does not hold RL1's drop, so the loop is not read"
  quit 1
end

* The ratio of the servo's current to the injected one is -T/(1 + T)
ac dec 40 100k 10g
let answer = (v(xlna.xcore.servo_out) - v(xlna.bias1))/op1.rf1
let loop = -answer/(1 + answer)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac loop_crossing_hz when loop_db=0 fall=1
meas ac loop_deg_at_crossing find loop_deg at=loop_crossing_hz
meas ac phase_crossing_hz when loop_deg=-180 fall=1
meas ac loop_db_at_phase_crossing find loop_db at=phase_crossing_hz
meas ac loop_dc_db find loop_db at=100k
let loop_phase_margin_deg = 180 + loop_deg_at_crossing
let loop_gain_margin_db = -loop_db_at_phase_crossing
echo "loop_crossing_hz = $&loop_crossing_hz"
echo "loop_dc_db = $&loop_dc_db"
echo "loop_phase_margin_deg = $&loop_phase_margin_deg"
echo "loop_gain_margin_db = $&loop_gain_margin_db"

* the servo's answer to the step, from 100 ns to 400 ns
tran 0.2n 400n 0 0.5n
let answer_ua = 1e6*(v(xlna.xcore.servo_out) - v(xlna.bias1))/op1.rf1
meas tran before find answer_ua at=99n
meas tran after find answer_ua at=400n
let change = answer_ua - before
let step = after - before
meas tran peak max change from=100n to=400n
meas tran trough min change from=100n to=400n
let overshoot = 100*(max(abs(peak), abs(trough))/abs(step) - 1)
let band = 0.02*abs(step)
let outside = abs(change - step) - band
meas tran last_outside when outside=0 cross=last
let step_settle_ns = 1e9*(last_outside - 100n)
let step_overshoot_pct = max(overshoot, 0)
echo "step_settle_ns = $&step_settle_ns"
echo "step_overshoot_pct = $&step_overshoot_pct"
.endc
.end
