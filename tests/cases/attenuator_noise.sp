6 dB pi attenuator, noise
.temp 16.85

vs src 0 dc 0 ac 1
* Instance temp=T puts this resistor's noise at T + 273.15 K plus TNOM in degrees C,
* whatever the circuit temperature, so -10.15 gives 290 K
rs src in 50 temp=-10.15

rshunt1 in 0 150
rseries in out 37.5
rshunt2 out 0 150

* noiseless load, as in the LNA bench
rload out 0 50 noisy=0

.control
noise v(out) vs lin 71 3g 10g
setplot noise1
write noise.raw
.endc
.end
