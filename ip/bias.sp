* bablna bias mirror

.subckt bias iref ref b2 nb neb neb2 vcc vss

* All of iref into one nmos diode, four 10/4 units at 50 uA each, about 0.2 V
* overdrive, so the iref pin stays near 0.55 V
xmd iref iref vss vss sg13_lv_nmos w=40u l=4u ng=8

* The servo's share, one unit, iref/4 through the reference resistor. Its
* cascode holds its drain near the diode's 0.55 V: unshielded, the 0.6 V more
* across it added 6 % to the share.
xms share iref vss vss sg13_lv_nmos w=10u l=4u ng=2
xmsc ref cascode share vss sg13_lv_nmos w=20u l=0.5u ng=2

* Cascode gate, a copy of the diode at about a fifth of its current under a
* short device at the cascode's density. The share's drain then sits within
* 0.2 V of the diode at every corner, against 0.4 to 0.9 V without it.
xrcas vcc cascode vss rppd w=1u l=150u b=0
xmca cascode cascode stack vss sg13_lv_nmos w=4u l=0.5u ng=1
xmcb stack stack vss vss sg13_lv_nmos w=2u l=4u ng=1

* leg B's feed, one unit turned round by a pmos pair of 1 to 3, so 150 uA into nb
xmb pfeed iref vss vss sg13_lv_nmos w=10u l=4u ng=2
xmpd pfeed pfeed vcc vcc sg13_lv_pmos w=20u l=2u ng=2
xmpo nb pfeed vcc vcc sg13_lv_pmos w=60u l=2u ng=6

* copy Q2 in two unit cells
xqb nb nbb neb vss npn13G2 Nx=1               ; up to 75 uA each, Q2's current over 40
xreb neb vss vss rppd w=4u l=15.20u b=0       ; 80 x RE2 for Q2's emitter drop plus the Vbe step to Q2's density, less Q2's own emitter resistance, set for 6.0 mA at tt
xqb2 nb nbb neb2 vss npn13G2 Nx=1             ; second draw, cuts the cells' share of Q2's mismatch by sqrt(2)
xreb2 neb2 vss vss rppd w=4u l=15.20u b=0     ; as xreb
xrbb nb nbb vss rppd w=1u l=938.2u b=0        ; 244k, see below
xcbb nb nbb cap_cmim w=8.2u l=8.2u            ; 100 fF, damps leg B's ring after a fast supply edge (nb's drain and wiring capacitance against xrbb's 244k)
xrf2 nb b2 vss rppd w=1u l=11.4u b=0          ; 3k, at least 2.5k (10 x RL1) at the bcs corner

* Q2's base current comes out of leg B's fixed 150 uA, 27 uA of it at slow_hot,
* so the cells' own current falls as beta falls. xrbb's drop (122 mV at
* slow_hot, 10 mV at fast_cold) is larger than the one that would match R_f2's
* (80 and 4 mV), which lowers the cells' Vbe and gives Q2 a larger share of the
* copy. With 244k Ic2 stays within 5 % of 30 x iref at the four corners; 130k
* left it 12 to 25 % low and 364k up to 20 % high.
.ends bias
