* bablna Q1 bias servo

.subckt servo c1 ref bias1 servo_out tail ns nr kick ktail vcc vss

* reference, 18 RL1 units in series carrying the mirror's share (iref/4), so
* its drop equals RL1's at Ic1 = 18 x iref/4 = 0.9 mA. The tap after 11 units
* is the kick comparator's threshold, 61 % of the full drop.
xrr1 vcc rr1 vss rppd w=2u l=1.66u b=0
xrr2 rr1 rr2 vss rppd w=2u l=1.66u b=0
xrr3 rr2 rr3 vss rppd w=2u l=1.66u b=0
xrr4 rr3 rr4 vss rppd w=2u l=1.66u b=0
xrr5 rr4 rr5 vss rppd w=2u l=1.66u b=0
xrr6 rr5 rr6 vss rppd w=2u l=1.66u b=0
xrr7 rr6 rr7 vss rppd w=2u l=1.66u b=0
xrr8 rr7 rr8 vss rppd w=2u l=1.66u b=0
xrr9 rr8 rr9 vss rppd w=2u l=1.66u b=0
xrr10 rr9 rr10 vss rppd w=2u l=1.66u b=0
xrr11 rr10 ref_tap vss rppd w=2u l=1.66u b=0
xrr12 ref_tap rr12 vss rppd w=2u l=1.66u b=0
xrr13 rr12 rr13 vss rppd w=2u l=1.66u b=0
xrr14 rr13 rr14 vss rppd w=2u l=1.66u b=0
xrr15 rr14 rr15 vss rppd w=2u l=1.66u b=0
xrr16 rr15 rr16 vss rppd w=2u l=1.66u b=0
xrr17 rr16 rr17 vss rppd w=2u l=1.66u b=0
xrr18 rr17 ref vss rppd w=2u l=1.66u b=0

* Sense c1 through 10k, which keeps the pair's capacitance off Q1's collector.
* The reference side has the same resistor, so the base currents' drops cancel.
xris c1 sense vss rppd w=1u l=38u b=0
xrir ref refx vss rppd w=1u l=38u b=0

* The output must source Q1's base current, which needs an input offset of
* Ib1/Gm (4 % of the drop at slow_hot). The pair's own base current through
* 120k on the reference side gives much of it back, since the pair's beta
* follows Q1's (0.74 of it at tt and at slow_hot).
xrx refx refin vss rppd w=1u l=461u b=0

* input pair, four single-emitter devices a side for 1.8 mV of offset sigma
xqs1 ns sense tail vss npn13G2 Nx=1
xqr1 nr refin tail vss npn13G2 Nx=1
xqs2 ns sense tail vss npn13G2 Nx=1
xqr2 nr refin tail vss npn13G2 Nx=1
xqs3 ns sense tail vss npn13G2 Nx=1
xqr3 nr refin tail vss npn13G2 Nx=1
xqs4 ns sense tail vss npn13G2 Nx=1
xqr4 nr refin tail vss npn13G2 Nx=1

* The tail is a resistor because the emitters sit near 0.3 V at slow_cold
xrtail tail vss vss rppd w=1u l=50u b=0

* Both collectors into pmos diodes, so the pair keeps 0.45 V of Vce at every
* corner. Wide and short, so each diode drops under 0.5 V and its pole stays
* far above the loop's crossing. Their current mismatch, about 3 %, is under
* 1 mV at the input.
xmps ns ns vcc vcc sg13_lv_pmos w=20u l=0.5u ng=2
xmpr nr nr vcc vcc sg13_lv_pmos w=20u l=0.5u ng=2

* Output: the sense side's copy sources into servo_out and the reference side's,
* turned round by an nmos pair, sinks from it, so a high c1 (too little Ic1)
* lifts bias1. bias1 sits one Vbe up, too low for a collector of the pair.
xmos servo_out ns vcc vcc sg13_lv_pmos w=20u l=0.5u ng=2
xmor nlift nr vcc vcc sg13_lv_pmos w=20u l=0.5u ng=2
xrlift nlift nm vss rppd w=1u l=115u b=0         ; 30k lifts xmor's drain to xmos's, so the short pmos copies match
xmnd nm nm vss vss sg13_lv_nmos w=10u l=2u ng=2
xmno servo_out nm vss vss sg13_lv_nmos w=10u l=2u ng=2

xrf1 servo_out bias1 vss rppd w=1u l=4.09u b=0

* Kick for start-up, since the pair's 20 to 50 uA tail alone would take 0.4 to
* 1 us to charge bias1 behind a 22 pF DC block. While RL1 drops less than the
* tap, xqk steers its tail into xrk and xmk lifts bias1. In operation the drop
* is 90 mV past the tap, so xrk drops 100 mV at most and xmk is off.
xqk kick sense ktail vss npn13G2 Nx=1
xqkr vcc ref_tap ktail vss npn13G2 Nx=1
xrkt ktail vss vss rppd w=1u l=50u b=0
xrk vcc kick vss rppd w=1u l=190u b=0
xmk servo_out kick vcc vcc sg13_lv_pmos w=40u l=0.5u ng=4
.ends servo
