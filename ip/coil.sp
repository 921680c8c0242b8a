* Lumped coil, Q of 5

* l is the inductance at 5.5 GHz. Two skin sections beside the series
* resistor hold Q at 5.0 from 3 to 10 GHz; above 10 GHz their loss levels
* off, so Q rises and never flatters the stability rows. The sections add
* inductance at low frequency (1.07 l at 3 GHz, 0.93 l at 10 GHz), as a
* real spiral does.
.subckt coil a b l=1n
.param lcore = {l/1.3423}
.param scale = {lcore/1n}

* core and series loss
lcore a n1 {lcore}
rseries n1 n2 {1.9773*scale}

* skin sections
rskin1 n2 n3 {29.560*scale}
lskin1 n2 n3 {0.29804*lcore}
rskin2 n3 b {5.8034*scale}
lskin2 n3 b {0.26049*lcore}
.ends coil
