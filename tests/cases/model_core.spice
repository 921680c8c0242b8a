* lna_core in the form of an extracted netlist, one device of each kind that the model fit copies
.subckt lna_core b1 bias1 c2 c3 rf_out iref vcc vss
X0 e3 rf_out cap_cmim l=57u w=57u
X1 vcc c1 vss rppd l=1.66u w=1u b=0
X2 b2 c1 cap_cmim l=36u w=36u
X3 vcc c1 vss rppd l=1.66u w=1u b=0
X4 nb b2 vss rppd l=11.4u w=1u b=0
X5 e2a vss vss rppd l=2.03u w=46u b=0
X6 e2b vss vss rppd l=2.03u w=46u b=0
X7 b1 c1 cap_cmim l=8u w=8u
X8 b3 c2 cap_cmim l=36u w=36u
X9 vcc b3 vss rppd l=11.27u
+ w=2u b=0
X10 e3 vss vss rppd l=3.95u w=6u b=0
X11 e3 rf_out cap_cmim l=57u w=57u
X12 servo_out bias1 vss rppd l=4.09u w=1u b=0
X13 c1 b1 vss vss npn13g2 nx=9
X14 c2 b2 e2a vss npn13g2 nx=8
X15 c2 b2 e2b vss npn13g2 nx=8
X16 c3 b3 e3 vss npn13g2 nx=10
X17 servo_out nm vss vss sg13_lv_nmos w=10u l=2u ng=2
X18 servo_out ns vcc vcc sg13_lv_pmos w=20u l=0.5u ng=2
Cw0 b2 c1 3.01e-15
Cw1 b1 vss 15.6e-15
.ends lna_core
