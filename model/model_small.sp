bablna model, small signal and noise
.include header.spice
.include model.spice

* IP ground back to the source's ground through bond wire and package
lvss vss vss_r 100p
rvss vss_r 0 0.1

* source EMF, its 50 ohm at 290 K, DC block and the mixer's load
vs src 0 dc 0 ac 1
rs src p1 50 temp=-10.15
cac p1 rf_in 10p
rload rf_out vss 50 noisy=0

nlna rf_in rf_out vss bablna_fit

.control
pre_osdi bablna.osdi
set num_threads=1
ac lin 31 1g 16g
write model_ac.raw v(p1) v(rf_out) v(vss)
noise v(rf_out, vss) vs lin 15 3g 10g
setplot previous
write model_noise.raw inoise_spectrum onoise_spectrum
.endc
.end
