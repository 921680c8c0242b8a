Series coil between two ports
.include $ROOT/ip/coil.sp

v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
xl p1 p2 coil l=1n

.control
sp lin 300 100meg 30g
write sparams.raw
.endc
.end
