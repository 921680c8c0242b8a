Three tones through a 6 dB attenuator
* -40 dBm available per tone at 3, 6 and 10 GHz from 50 ohm, into a matched
* 150/37.5/150 ohm pi pad and a 50 ohm load on a vss node at 0 V, as in the testbenches. Two probe nodes stand in for
* collector-emitter voltages with known peaks.
.param emf=6.325m
vt3 src t6 dc 0 sin(0 {emf} 3g)
vt6 t6 t10 dc 0 sin(0 {emf} 6g)
vt10 t10 0 dc 0 sin(0 {emf} 10g)
rs src in 50
rp1 in 0 150
rseries in rf_out 37.5
rp2 rf_out 0 150
rload rf_out vss 50
vvss vss 0 dc 0
vlow low 0 dc 0.9 sin(0.9 0.1 1g)
vhigh high 0 dc 1.2 sin(1.2 0.2 1g)
.control
tran 1p 10n 0 1p
let vce_low = v(low)
let vce_high = v(high)
let vout = v(rf_out) - v(vss)
write function.raw vout vce_low vce_high
.endc
.end
