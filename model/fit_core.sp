bablna model fit, block simulations of the extracted core
* The extracted core comes first, so ngspice keeps it and sets aside the
* schematic lna_core that ip/lna.sp includes.
.include header.spice
.include core.spice
.include top.spice
.include corner.spice

* supply through bond wire and package resistance
vsup sup 0 {vdd}
lsup sup sup_r 0.5n
rsup sup_r vcc 0.5

* IP ground back to the source's ground through bond wire and package
lvss vss vss_r 100p
rvss vss_r 0 0.1

* PTAT reference as a plain source, so it can be swept
iiref 0 iref dc {iref0}

* source EMF, its 50 ohm at 290 K, DC block and the mixer's load
vs src 0 dc 0 ac 1
rs src p1 50 temp=-10.15
cac p1 rf_in 10p
rload rf_out vss 50 noisy=0

xlna rf_in rf_out iref vcc vss lna

* copies of the core's resistors and capacitors across their own voltages
.include replicas.spice

* 1 Tohm from every node to ground spares the operating point a long gmin
* stepping on the bias resistor chain, which took most of the run at slow_hot
.option method=gear reltol=1e-5 rshunt=1e12
.control
set num_threads=1
op
write fit_op.raw all

* small signal across the band, and at the 10 and 100 MHz tone spacings
ac lin 31 1g 16g
write fit_ac.raw all
ac lin 10 10meg 100meg
write fit_low.raw all

* Bias steps, each with a small-signal run at 50 MHz. The heating of the
* transistors cannot follow that, so these give the isothermal nonlinearity that
* the RF tones see, which a DC sweep would not.
let iref0 = @iiref[dc]
set iref0v = $&iref0
let vdd0 = @vsup[dc]
set vdd0v = $&vdd0
set appendwrite
foreach scale 0.7 0.8 0.9 1.0 1.1 1.2 1.3
  let value = $scale*$iref0v
  alter iiref dc = $&value
  op
  write fit_iref_op.raw all
  ac lin 1 50meg 50meg
  write fit_iref_ac.raw all
end
alter iiref dc = $iref0v

* supply steps, which move only the follower's current
foreach shift -0.1 -0.05 0 0.05 0.1
  let value = $vdd0v + $shift
  alter vsup dc = $&value
  op
  write fit_vdd_op.raw all
  ac lin 1 50meg 50meg
  write fit_vdd_ac.raw all
end
alter vsup dc = $vdd0v
unset appendwrite

* noise at the output across the band
noise v(rf_out, vss) vs lin 15 3g 10g
setplot previous
write fit_noise.raw inoise_spectrum onoise_spectrum
.endc
.end
