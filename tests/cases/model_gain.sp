Macromodel gain against the closed form
* Coils, couplings and supply are made shorts or opens, every capacitance of the
* stages is zero and every beta very large, so the gain is three plain stages:
* gm1 RL1, rs3 / (nvt2/ic2 + rser2 + re2), and RL / (RL + nvt3/iq3 + rser3) with RL = rpd || 50.
.param gm1=0.04 rl1=200 ic2=5m nvt2=25m rser2=1 re2=10 rs3=30 iq3=2m nvt3=25m rser3=5 rpd=200

.model bablna_test bablna
+ cpad=1e-18 l1=1e-3 l2=1e-15 cdec=0 rdec=1 rdb=1 cdb=0 gservo=0
+ rb1=1e-3 cpi1=0 cbc=0 gm1={gm1} k2_1=0 k3_1=0 beta1=1e9 rl1={rl1} cl=0 rser1=0 ic1=1m
+ cc2=1e-6 rf2=1e9 rnb=1 lnb=1e-15 cnb=0 gnb=0
+ rb2=1e-3 cpi2=0 cmu2=0 cb2=0 ic2={ic2} nvt2={nvt2} rser2={rser2} beta2=1e9 re2={re2} cc2x=0
+ rs3={rs3} l3=1e-15 rl3=1 cl3=1e-6
+ cc3=1e-6 rb3=1e9 cpi3=0 cmu3=0 cb3=0 iq3={iq3} nvt3={nvt3} rser3={rser3} beta3=1e9 ce3=0
+ rpd={rpd} cout=1e-6 co=0
+ rfeed=1 lfeed=1e-15 rc3=1 cdc3=1e-6 cdamp=0 rdamp=1

vs src 0 dc 0 ac 1
rs src rf_in 50
rload rf_out 0 50
nlna rf_in rf_out 0 bablna_test

.control
pre_osdi bablna.osdi
ac lin 1 1g 1g
write model_gain.raw v(rf_out) v(rf_in)
.endc
.end
