50 ohm through
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 1 portnum 2 z0 50

* 1 mohm link, 9e-5 dB of loss
rlink in out 1m

.control
sp lin 300 100meg 30g
write sparams.raw
.endc
.end
