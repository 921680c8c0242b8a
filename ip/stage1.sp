* First stage, Miller-fed common emitter

.subckt stage1 b1 c1 vcc vss

* Q1, two 9-emitter devices for noise at slow_hot (rb halved)
xq1a c1 b1 vss vss npn13G2 Nx=9
xq1b c1 b1 vss vss npn13G2 Nx=9

* RL1 250 ohm, gain near 8 at 0.9 mA with a drop under 0.3 V
xrl1 vcc c1 vss rppd w=2u l=1.66u b=0

* CF 97 fF, so Cpi1 + (1 + gm1 RL1) CBC makes the ladder's series C
xcf b1 c1 cap_cmim w=8u l=8u
.ends stage1
