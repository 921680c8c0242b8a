bablna model, S-parameters from 0.1 to 30 GHz for the datasheet curves
.include header.spice
.include model.spice

* IP ground back to the source's ground through bond wire and package
lvss vss vss_r 100p
rvss vss_r 0 0.1

* ports: 50 ohm source behind its 10 pF DC block, 50 ohm mixer input
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
cac p1 rf_in 10p
vp2 rf_out vss dc 0 ac 0 portnum 2 z0 50

nlna rf_in rf_out vss bablna_fit

.control
pre_osdi bablna.osdi
set num_threads=1
sp lin 300 100meg 30g
write model_sparams.raw s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
