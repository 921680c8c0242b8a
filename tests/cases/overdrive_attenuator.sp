One tone through a 6 dB attenuator that compresses above -30.5 dBm
* The source sees a matched 50 ohm, and the output is half of that node, 6 dB
* below a through. Above -30.5 dBm the output falls by slope dB for each dB of
* input. Two probe nodes stand in for collector-emitter voltages: vlow is flat,
* and vhigh rises by 10 mV a dB.
.param pin=-40 ftone=6g slope=0.25 vlow=0.9 vhigh=1.0
.param vemf = {sqrt(0.4*pwr(10, pin/10))}
.param drop = {max(0, pin + 30.5)*slope}
.param phigh = {vhigh + 0.01*(pin + 40)}
vt src 0 dc 0 sin(0 {vemf} {ftone})
rs src in 50
rin in 0 50
vvss vss 0 dc 0
bout rf_out vss v = 0.5*v(in)*{pwr(10, -drop/20)}
vlow low 0 dc {vlow} sin({vlow} 0.1 1g)
vhigh high 0 dc {phigh} sin({phigh} 0.2 1g)
.control
foreach level -40 -30.5 -28.5 -26.5 -24.5 -22.5 -20.5 -18.5
  alterparam pin = $level
  reset
  tran 1p 4n 0 1p
  let vce_low = v(low)
  let vce_high = v(high)
  let vout = v(rf_out) - v(vss)
  set name = "overdrive_{$level}.raw"
  write $name vout vce_low vce_high
end
.endc
.end
