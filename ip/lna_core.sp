* bablna core
.include stage1.sp
.include stage2.sp
.include follower.sp
.include bias.sp
.include servo.sp

.subckt lna_core b1 bias1 c2 c3 rf_out iref vcc vss
* The emitter and reference nets are brought out to this level, so the testbenches
* probe one name in the schematic and in the extracted layout.
xs1 b1 c1 vcc vss stage1
xs2 c1 b2 c2 e2a e2b vss stage2
xfo c2 rf_out b3 c3 e3 vcc vss follower
xbi iref ref b2 nb neb neb2 vcc vss bias
xsv c1 ref bias1 servo_out tail ns nr kick ktail vcc vss servo
.ends lna_core
