* bablna bias mirror

.subckt bias iref bias1 b2 na nb neb neb2 vcc vss

* split iref between the legs
xrs iref na vss rppd w=2u l=23.19u b=0         ; 3.05k, drops 153 mV at 50 uA and so gives leg A a quarter of iref
xrc iref nb vss rppd w=4u l=3.26u b=0         ; 230, sets the iref node at 0.99 V at slow_hot, under the 1.0 V that the PTAT source needs

* copy Q1 at its own density
xqa na na vss vss npn13G2 Nx=1                ; 50 uA in one emitter, Q1's density, so Ic1 = 18 x Ic(xqa)
xrf1 na bias1 vss rppd w=1u l=4.09u b=0       ; 1.13k, 19 ns into 15.3 pF at slow_cold (start-up limit 26 ns)

* copy Q2 in two unit cells
xqb nb nbb neb vss npn13G2 Nx=1               ; 69 uA, what is left of iref split over two cells, so Ic2 = 43.5 x Ic(xqb + xqb2)
xreb neb vss vss rppd w=4u l=16.50u b=0       ; 1.09k, 87 x RE2 for Q2's emitter drop plus 520 for the Vbe step to Q2's density (5.4 times), less Q2's own emitter resistance
xqb2 nb nbb neb2 vss npn13G2 Nx=1             ; second draw, cuts the cells' share of Q2's mismatch by sqrt(2)
xreb2 neb2 vss vss rppd w=4u l=16.50u b=0     ; as xreb
xrbb nb nbb vss rppd w=1u l=938.2u b=0       ; 244k = 1.87 x 43.5 x R_f2, see below
xrf2 nb b2 vss rppd w=1u l=11.4u b=0          ; 3k, at least 2.5k (10 x RL1) at the bcs corner

* The base currents of Q1 and Q2 are drawn from iref, 5 % of it at tt and 12 % at
* slow_hot. xrbb is made 87 % larger than the plain 43.5 x R_f2, so its extra drop
* lifts nb and the iref node as beta falls. That returns the robbed current to leg B
* and pushes more into leg A through xrs, which also covers Q1's drop on R_f1, so xqa
* needs no base resistor. Ic1 and Ic2 stay within 5 % at the four corners (beta 290
* to 3700).
*
* Layout: xqb and xqb2 sit side by side, each with its own xreb in one orientation,
* next to Q2. xqa sits next to Q1 in the same orientation. xrs, xrc and the two xreb
* are the precision resistors: keep them in one orientation near the references.
* vcc is not used.
.ends bias
