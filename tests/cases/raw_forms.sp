Raw file forms
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 1 portnum 2 z0 50
rseries in out 25
rshunt out 0 100

.control
sp lin 11 1g 11g
noise v(out) v1 lin 11 1g 11g
write binary.raw sp1.all noise1.all
write single.raw sp1.all
set filetype=ascii
write ascii.raw sp1.all noise1.all
.endc
.end
