* bablna follower

.subckt follower c2 rf_out vcc gnd

* 10 emitters, the most one device takes, for the lowest re3 (2.9 ohm) at 0.3 mA per emitter
xq3 vcc c2 e3 gnd npn13G2 Nx=10

* 117 ohm pull-down gives 3 mA at tt from an emitter near 0.35 V. Width 6 um keeps the 4.2 mA of fast_cold at 60 % of the rppd limit (1.2 mA/um)
xrpd e3 gnd gnd rppd w=6u l=2.45u b=0

* 9.8 pF output block in two halves, since one cmim is limited to 8 pF. 5.4 ohm of reactance at 3 GHz against the 50 ohm load
xcouta e3 rf_out cap_cmim w=57u l=57u
xcoutb e3 rf_out cap_cmim w=57u l=57u

* No damping element is fitted. Q2's Cmu feedback loads c2 to about 60 ohm real above 8 GHz, so f Im(Zc2)/fT stays under 1.5 ohm against 1/gm3 + re3 of 7 ohm or more

.ends follower
