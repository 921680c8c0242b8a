bablna model, two tones and one tone across the band
.include header.spice
.include model.spice

.param f1=3g f2=3.01g pin=-40 ftone=3g twotone=1
.param vtone = {twotone*sqrt(0.4*pwr(10, -40/10))}
.param vemf = {(1 - twotone)*sqrt(0.4*pwr(10, pin/10))}

* IP ground back to the source's ground through bond wire and package
lvss vss vss_r 100p
rvss vss_r 0 0.1

* the two tones, 10 MHz apart, and the single tone in series with them
vt1 src t2 dc 0 sin(0 {vtone} {f1})
vt2 t2 t3 dc 0 sin(0 {vtone} {f2})
vt t3 0 dc 0 sin(0 {vemf} {ftone})
rs src p1 50
cac p1 rf_in 10p
rload rf_out vss 50

nlna rf_in rf_out vss bablna_fit

.option method=gear reltol=1e-6
.control
pre_osdi bablna.osdi
set num_threads=1

* two tones of -40 dBm at each GHz, 20 ns of settling and one 100 ns common period
foreach low 3 4 5 6 7 8 9 10
  let high = $low + 0.01
  alterparam twotone = 1
  alterparam f1 = {$low}g
  alterparam f2 = {$&high}g
  reset
  tran 1p 120n 0 1p
  let vout = v(rf_out) - v(vss)
  settype voltage vout
  set name = "sweep_twotone_{$low}g.raw"
  write $name vout
end

* one tone at each GHz, stepped to past the 1 dB compression point, each read
* over the last 2 ns of 20 as the overdrive testbench does
foreach tone 3 4 5 6 7 8 9 10
  foreach level -40 -34 -31 -29 -27 -25 -23 -21 -19 -17
    alterparam twotone = 0
    alterparam ftone = {$tone}g
    alterparam pin = $level
    reset
    tran 1p 20n 0 1p
    let vout = v(rf_out) - v(vss)
    settype voltage vout
    set name = "sweep_tone_{$tone}g_{$level}.raw"
    write $name vout
  end
end
.endc
.end
