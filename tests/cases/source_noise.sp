Source resistor alone, noise
.param circuit_temp=27
.temp {circuit_temp}

vs src 0 dc 0 ac 1
* Instance temp=T puts this resistor's noise at T + 273.15 K plus TNOM in degrees C,
* whatever the circuit temperature, so -10.15 gives 290 K
rs src out 50 temp=-10.15
rload out 0 50 noisy=0

.control
noise v(out) vs lin 71 3g 10g
setplot noise1
write noise.raw
.endc
.end
