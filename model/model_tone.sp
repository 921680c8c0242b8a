bablna model, one tone at a time for the gain compression
.include header.spice
.include model.spice

.param pin=-40 ftone=6g
.param vemf = {sqrt(0.4*pwr(10, pin/10))}

* IP ground back to the source's ground through bond wire and package
lvss vss vss_r 100p
rvss vss_r 0 0.1

vt src 0 dc 0 sin(0 {vemf} {ftone})
rs src p1 50
cac p1 rf_in 10p
rload rf_out vss 50

nlna rf_in rf_out vss bablna_fit

.option method=gear reltol=1e-5
.control
pre_osdi bablna.osdi
set num_threads=1

* the small-signal level and the level of the overdrive testbench's first step,
* each read over the last 2 ns of 20 as that testbench does
foreach tone 3g 6g 10g
  foreach level -40 -30.5
    alterparam ftone = $tone
    alterparam pin = $level
    reset
    tran 1p 20n 0 1p
    let vout = v(rf_out) - v(vss)
    settype voltage vout
    set name = "model_tone_{$tone}_{$level}.raw"
    write $name vout
  end
end
.endc
.end
