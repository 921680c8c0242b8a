One tone at a time through a 6 dB attenuator that compresses at the rated input
* The source sees a matched 50 ohm, and the output is half of that node, 6 dB
* below a through. At -24 dBm its output is scaled by
* comp (1 dB, 0.8913, unless a test sets it), and at 10 GHz by comp2 as well.
* Two probe nodes stand in for collector-emitter voltages with known peaks.
.param pin=-40 ftone=6g comp=0.8913 comp2=1 vlow=0.9 vhigh=1.2
.param vemf = {sqrt(0.4*pwr(10, pin/10))}
.param scale = {pin > -30 ? comp : 1}
.param scale2 = {pin > -30 && ftone > 8e9 ? comp2 : 1}
vt src 0 dc 0 sin(0 {vemf} {ftone})
rs src in 50
rin in 0 50
bout rf_out 0 v = 0.5*v(in)*{scale*scale2}
vlow low 0 dc {vlow} sin({vlow} 0.1 1g)
vhigh high 0 dc {vhigh} sin({vhigh} 0.2 1g)
.control
foreach tone 3g 6g 10g
  foreach level -40 -24
    alterparam ftone = $tone
    alterparam pin = $level
    reset
    tran 1p 4n 0 1p
    let vce_low = v(low)
    let vce_high = v(high)
    set name = "overdrive_{$tone}_{$level}.raw"
    write $name v(rf_out) vce_low vce_high
  end
end
.endc
.end
