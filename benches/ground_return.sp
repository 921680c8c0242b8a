bablna S-parameters with one shared ground return, 0.1 to 30 GHz
.include ../ip/lna.sp

* common ground inductance and its series loss, 1 ohm per nH. The loss is
* floored at 1 uohm for the zero step, where ngspice would warn and substitute its own
.param lgnd=100p
.param rgnd={max(lgnd*1e9, 1e-6)}

* supply through bond wire and package resistance
vsup sup 0 {vdd}
lsup sup sup_r 0.5n
rsup sup_r vcc 0.5

* IP ground back to the board's ground, which the source and load share
lvss vss vss_r {lgnd}
rvss vss_r 0 {rgnd}

* PTAT reference, 200 uA at 27 C
biref 0 iref i = 200u*(temper + 273.15)/300.15

* ports: 50 ohm source behind its 10 pF DC block, 50 ohm load returned off chip
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
cac p1 rf_in 10p
vp2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

xlna rf_in rf_out iref vcc vss lna

.control
set num_threads=1
sp lin 300 100meg 30g
write sparams.raw s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
