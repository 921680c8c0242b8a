bablna noise figure, 3 to 10 GHz
.include ../ip/lna.sp

* supply through bond wire and package resistance
vsup sup 0 {vdd}
lsup sup sup_r 0.5n
rsup sup_r vcc 0.5

* IP ground back to the source's ground through bond wire and package
lvss vss vss_r 100p
rvss vss_r 0 0.1

* PTAT reference, 200 uA at 27 C
biref 0 iref i = 200u*(temper + 273.15)/300.15

* source EMF, its 50 ohm at 290 K whatever the corner, DC block
* This ngspice puts an instance temp at temp + 273.15 + TNOM (27) kelvin, so
* 290 K is written as -10.15. A pytest case holds the resistor to 290 K.
vs src 0 dc 0 ac 1
rs src p1 50 temp=-10.15
cac p1 rf_in 10p

* mixer load, noiseless because the mixer owns its noise
rload rf_out vss 50 noisy=0

xlna rf_in rf_out iref vcc vss lna

.control
set num_threads=1
noise v(rf_out, vss) vs lin 71 3g 10g
setplot noise1
write noise.raw inoise_spectrum onoise_spectrum
.endc
.end
