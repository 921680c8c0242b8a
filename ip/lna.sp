* bablna top level
.include coil.sp
.include lna_core.sp

.subckt lna rf_in rf_out iref vcc vss

* ladder
* C1 is half of the 0.32 pF of the ladder equations, because Cpi1, the wires
* and stage 2's Miller input already load the upper band edge
xc1 rf_in vss cap_cmim w=10.5u l=10.5u
* L1 above the ladder's 2.65 nH, because its loss shunts the source (0.4 dB
* less noise at 3 GHz for 0.5 dB of S11)
xl1 rf_in bias1 coil l=3.5n
xl2 rf_in b1 coil l=0.8n

* C_dec, an RF ground for L1. With C1 and C_ac it sets the start-up time.
xcdec bias1 vss cap_cmim w=57.7u l=57.7u

* Damp bias1 from 100 MHz to 1 GHz, 95 ohm behind 10 pF. Above the servo's
* crossing its current lags c1 by more than 90 degrees, so without a loss here
* the input shows a negative conductance near 250 MHz and K falls under 1 at
* fast_cold. In the band C_dec shunts the branch.
xrdb bias1 ndb vss rppd w=4u l=1.2u b=0
xcdb ndb vss cap_cmim w=81.6u l=81.6u

* L3 and its feed. The 75 + 12 ohm drop sets Q2's Vce near 1.15 V at fast_cold, so
* it stays under 1.5 V up to the rated input, and near 0.5 V at slow_hot, above the
* 0.4 V bottom of the range that the HBT card is fitted over
xl3 vcc_l3 nl3 coil l=1n
xrl3 vcc vcc_l3 vss rppd w=10u l=2.62u b=0

* 12 ohm in series with L3 lifts the load at 3 GHz, where the gain is lowest,
* by 1.1 dB and at 10 GHz by 0.1 dB
xrs3 nl3 c2 vss rppd w=20u l=0.65u b=0
xcl3a vcc_l3 vss cap_cmim w=72u l=72u
xcl3b vcc_l3 vss cap_cmim w=72u l=72u
xcl3c vcc_l3 vss cap_cmim w=72u l=72u
xcl3d vcc_l3 vss cap_cmim w=72u l=72u
xcl3e vcc_l3 vss cap_cmim w=72u l=72u

* Q3's collector feed. Q3's collector carries the output's RF current. 20 ohm
* against the 10 pF (1.6 ohm at 10 GHz) keeps that current on chip, so a supply
* decoupled at the pin does not return it through vss's bond wire, which is
* also Q1's emitter and the ladder's ground. The drop, about 64 mV at
* fast_cold's 3.2 mA, comes off Q3's Vce alone; Q2's feed is unchanged.
xrc3 vcc c3 vss rppd w=20u l=1.27u b=0
xcdc3 c3 vss cap_cmim w=81.6u l=81.6u

* damped decoupling, 29 pF behind 3 ohm: the on-chip return for the RF current
* of what vcc feeds directly (RL1, the mirror, the servo and Q3's base feed).
* Without it the least K over the supply-feed rows falls from 3.6 to 1.6 at
* fast_cold (schematic).
xcdampa vcc vdamp cap_cmim w=70u l=70u
xcdampb vcc vdamp cap_cmim w=70u l=70u
xcdampc vcc vdamp cap_cmim w=70u l=70u
xcdampd vcc vdamp cap_cmim w=70u l=70u
xrdamp vdamp vss vss rppd w=40u l=0.2u b=0

xcore b1 bias1 c2 c3 rf_out iref vcc vss lna_core

* estimated loads of the undrawn wiring from the core's edge to the coils and pads
cw_rf_in rf_in vss 10f
cw_b1 b1 vss 4f
cw_bias1 bias1 vss 4f
cw_c2 c2 vss 6f
cw_rf_out rf_out vss 10f
.ends lna
