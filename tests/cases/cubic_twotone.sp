Cubic two-tone
.param a1=4 a3=80 vemf=0.1

* two tones in series behind 50 ohm, terminated in 50 ohm
vtone1 mid 0 dc 0 sin(0 {vemf} 5g)
vtone2 src mid dc 0 sin(0 {vemf} 5.1g)
rs src x 50
rin x 0 50

bcubic out 0 v = {a1}*v(x) + {a3}*v(x)*v(x)*v(x)
rload out 0 50

.control
tran 1p 20n 0 1p
write twotone.raw v(out) v(x)
.endc
.end
