Shunt capacitor between 50 ohm ports, coarse sweeps
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 1 portnum 2 z0 50

* 1 mohm link, then 3.1831 pF, whose reactance is 50 ohm at 1 GHz
rlink in out 1m
cshunt out 0 3.1831p

.control
sp lin 16 0.5g 8g
write coarse.raw
sp lin 8 3g 10g
write high.raw
.endc
.end
