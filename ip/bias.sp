* bablna bias mirror

.subckt bias iref bias1 b2 vcc gnd

* stage 1 reference
xrs iref na gnd rppd w=1u l=10.43u b=0        ; 2.75k, drops the 137 mV between the legs at 50 uA and so sets leg A's share of iref
xqa na nab gnd gnd npn13G2 Nx=1               ; 50 uA in one emitter, Q1's density, so Ic1 = 18 x Ic(xqa)
xrba na nab gnd rppd w=1u l=97.82u b=0        ; 25.2k = 18 x R_f1, repeats Q1's base-current drop
xrf1 na bias1 gnd rppd w=1u l=5.18u b=0       ; 1.4k, 23 ns into 15.3 pF at slow_cold (start-up limit 26 ns)

* stage 2 reference
xrc iref nb gnd rppd w=1u l=0.9u b=0          ; 300, lifts iref by 43 mV so the split moves less with beta
xqb nb nbb neb gnd npn13G2 Nx=1               ; 144 uA, what is left of iref, so Ic2 = 30.7 x Ic(xqb)
xrbb nb nbb gnd rppd w=1u l=754.94u b=0       ; 196k = 1.45 x 45 x R_f2, see below
xreb neb gnd gnd rppd w=1u l=1.575u b=0       ; 480 = 45 x RE2 plus xqb's emitter density, 2.8 times below Q2's
xrf2 nb b2 gnd rppd w=1u l=11.4u b=0          ; 3k, at least 2.5k (10 x RL1) at the bcs corner

* Q2's base current is drawn from iref and robs leg B, so xrbb is made 45 % larger
* than the plain 30.7 x R_f2. The extra drop raises nb by about the amount the
* robbed current takes away, which keeps Ic2 within 4 % at every corner (beta 290
* to 2900).
* vcc is not used.
.ends bias
