bablna S-parameters, 0.1 to 30 GHz
.include ../ip/lna.sp

* Supply feed and ground return inductances. The defaults are the bond wires
* of every testbench; the supply-feed rows sweep both down to 0, a supply
* decoupled on the board right at the pin.
.param lfeed=0.5n lret=100p

* supply through bond wire and package resistance
vsup sup 0 {vdd}
lsup sup sup_r {lfeed}
rsup sup_r vcc 0.5

* IP ground back to the source's ground through bond wire and package
lvss vss vss_r {lret}
rvss vss_r 0 0.1

* PTAT reference, 200 uA at 27 C
biref 0 iref i = 200u*(temper + 273.15)/300.15

* ports: 50 ohm source behind its 10 pF DC block, 50 ohm mixer input
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
cac p1 rf_in 10p
vp2 rf_out vss dc 0 ac 0 portnum 2 z0 50

xlna rf_in rf_out iref vcc vss lna

.control
set num_threads=1
sp lin 300 100meg 30g
write sparams.raw s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
