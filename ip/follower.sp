* bablna follower

.subckt follower c2 rf_out b3 c3 e3 vcc vss

* AC coupling from Q2's collector, so Q2's collector can sit low for Vce headroom
* while the follower keeps its own operating point. 1.95 pF against about 80 fF at b3.
* The first terminal is the top plate. The bottom plate, with its 14 fF to substrate, is placed on c2,
* so it stays out of the divider at the high-impedance b3
xcc3 b3 c2 cap_cmim w=36u l=36u

* base fed from vcc. Vcc minus Vbe3 stays near 0.55 V at tt, fast_cold and slow_hot,
* because the supply and Vbe corners move together. 1.5k is 25 times the impedance at c2
xrb3 vcc b3 vss rppd w=2u l=11.27u b=0

* 10 emitters, the most one device takes, for the lowest re3 (2.9 ohm) at 0.3 mA per emitter.
* The collector is its own pin, c3, fed and decoupled at the top level
xq3 c3 b3 e3 vss npn13G2 Nx=10

* 215 ohm pull-down gives 2.65 mA at tt from an emitter near 0.57 V (1.8 mA slow_cold, 3.2 mA fast_cold).
* The output's negative peaks clip at this current into R_pd and the load, and at fast_cold that sets
* the 6 and 10 GHz compression points. 183 ohm let Q2's Vce reach 1.53 V before them
xrpd e3 vss vss rppd w=6u l=4.69u b=0

* 9.8 pF output block in two halves, since one cmim is limited to 8 pF. 5.4 ohm of reactance at 3 GHz against the 50 ohm load
xcouta e3 rf_out cap_cmim w=57u l=57u
xcoutb e3 rf_out cap_cmim w=57u l=57u

* No damping element is fitted. Q2's Cmu feedback loads c2 to about 60 ohm real above 8 GHz, so f Im(Zc2)/fT stays under 1.5 ohm against 1/gm3 + re3 of 7 ohm or more

.ends follower
