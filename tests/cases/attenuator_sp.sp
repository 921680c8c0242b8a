6 dB pi attenuator, S-parameters
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 1 portnum 2 z0 50

* voltage ratio 2 in 50 ohm: shunt 50*3/1, series 50*3/4
rshunt1 in 0 150
rseries in out 37.5
rshunt2 out 0 150

.control
sp lin 300 100meg 30g
write sparams.raw
.endc
.end
