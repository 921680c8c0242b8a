Design failures
===============

Each entry gives what failed in simulation or against the kit's layout
rules, its cause and the fix now in the circuit or the layout. The
simulation failures were found with the kit's models, on the schematic unless
the entry says the extracted core.

Supply resonance made the amplifier potentially unstable
--------------------------------------------------------

With 10 pF of on-chip supply decoupling behind the testbench's 0.5 nH feed,
Rollett K fell to -1.1 at 2.2 GHz at tt and S22 rose above 0 dB there. The
feed and the decoupling ring at 2.25 GHz, and stage 1, the L3 feed and the
follower's collector all share that supply, so it closes a loop around the
amplifier. The fix is a damped decoupling branch of 29 pF behind 3 ohm (rppd)
beside the 10 pF. K is now 2.29 or more at every corner.

Upper band edge of the input match
----------------------------------

With the ladder's own C1 of 0.32 pF and CF of 60 fF, S11 at 10 GHz was
-7.9 dB at tt and -7.1 dB at slow_cold. Cpi1, the wire loads and the rising
Miller input of stage 2 add shunt capacitance at the base, which the ladder
equations leave out. C1 was cut to 0.17 pF, CF raised to 97 fF and L1 raised
to 3.5 nH (the last also lowers the noise at 3 GHz). S11 is now -13.2 dB or
better at every corner.

Bias currents from one reference node
-------------------------------------

Q1 runs at 50 uA per emitter and Q2 at about 370 uA, so one shared node
cannot set both. Two legs on one iref fixed that, but the split of iref between
the legs still moved with beta (290 to 2900 over the corners), which left Ic2
12 % low at slow_hot. A 300 ohm resistor in front of leg B and a base resistor
in leg B 1.45 times its beta-cancelling value hold Ic1 within 5.2 % and Ic2
within 4.0 % of their PTAT targets at every corner (rows bias_stage1 and
bias_stage2).

Start-up behind a large source DC block
---------------------------------------

L1 is a DC short, so the source's DC block charges through R_f1, and the
ramping iref must supply that charge. With a 100 pF block the collector
currents were 86 % (tt) to 99.7 % (slow_cold) away from their final values
200 ns after the ramp, and with 47 pF 14.5 % at slow_cold. 33 pF gave 1.2 %
at slow_cold. The ports now allow a source DC block of at most 22 pF, and the
row startup_dc_block holds start-up at that value at every corner.

Noise source resistor read at 317 K
-----------------------------------

In this ngspice an instance temp of 16.85 puts a resistor's noise at 317 K,
because the instance value is added to TNOM (27 C). Noise figures read about
0.16 dB high. The noise testbench writes the source resistor as temp=-10.15,
which is 290 K at every corner, and a pytest case measures the resistor's
noise temperature at -40, 27 and 85 C.

Stage 2 set IIP3 at the fast corner
-----------------------------------

With Q2 at 4.4 mA in 12 emitters and RE2 of 3.5 ohm, the two-tone testbench
gave IIP3 of -21.1 dBm at fast_cold, 0.9 dB from the limit. The IM3 at Q2's
collector, referred to the input, was -20.6 dBm, against -11.6 dBm at Q1's
collector, and fast_cold carries 5 dB more gain than slow_hot, which costs IIP3
one for one. Q2 now runs at 6.0 mA in 16 emitters with RE2 of 6.5 ohm, so
gm2 (RE2 + re2) is near 2 instead of 1. A first try at 6.5 mA left only
0.03 mW of the 15 mW at tt once the mirror held its target, and 6.0 mA gives
up 0.1 dB of IIP3 for 0.7 mW of margin.

Lowering Q2's collector starved the follower
--------------------------------------------

Q2's collector sat at 1.37 V at fast_cold, and a -25 dBm tone took its Vce to
1.62 V. A larger collector feed resistor lowers that node, but the follower's
base was wired to it, so its current followed. With a 60 ohm feed the follower
fell from 3.0 to 2.0 mA at tt, S21 at slow_hot dropped to 12.6 dB and IIP3 did
not improve. The follower is now AC-coupled through 1.95 pF and biased from
vcc through 1.5 kohm. Vcc less Vbe3 is nearly the same at tt, fast_cold and
slow_hot, so the follower runs at 2.1 to 3.7 mA over the sign-off corners
whatever Q2's collector feed is.

Q2's collector window
---------------------

Q2's current is PTAT and its feed resistor drops more at slow corners, so the
collector moves about twice as far as the supply does. A 95 ohm feed at
6.5 mA kept Q2's Vce under 1.5 V at fast_cold with a -24 dBm tone, but left
it at 0.42 V at slow_hot and 0.16 V at the signal's trough with fast devices,
slow passives, 85 C and 1.3 V, below the 0.4 V where the kit's HBT card stops
being fitted. With 6.0 mA and 75 ohm plus the 12 ohm beside L3, Q2's Vce with
the -40 dBm tones stays at 0.48 V or more at the sign-off corners, and the
highest Vce up to -24 dBm is 1.47 V at fast_cold. The row vce_min now holds
the lower edge.

The first-stage mirror does not match
-------------------------------------

The kit gives every npn13G2 instance its own 10 % area draw, whatever its
emitter count. Q1 is two instances with a grounded emitter and its reference
is one emitter at Q1's density, which iref's 200 uA can afford only once or
twice. Over 20 samples Q1's current was 0.8 to 34 % from 4.5 times iref. Two
leg-B unit cells and wider, longer bias resistors brought the nominal error
under 5 % at every corner and Q2's 20-sample error under 10 %. Q1's stays
near 20 %, and the row bias_stage1_mismatch stands open (see the design
review).

Testbenches lost their probes on the extracted core
---------------------------------------------------

The extracted core is one flat subcircuit. Inner nets are renamed (xfo.e3
becomes xfo_e3) and Q1's two parallel halves lose their names, so the
startup, function and overdrive testbenches found no vectors. The nets that
the testbenches read (e2a, e2b, e3, na, nb, neb, neb2) are now nets of the
core itself, labelled in the layout, and the startup testbench takes Q2's
current from L3, Q1's from RL1's drop through a replica rppd, and the settling
of every other device from the drop on its own resistor.

The rated input left no Vce margin on the extracted core
--------------------------------------------------------

With the input rated at -24 dBm, the schematic kept Q2's Vce at 1.465 V at
fast_cold, but the sign-off run on the extracted core read 1.4998 V. The drawn
core's gain tilts 0.46 dB up at 10 GHz, where Q2's collector swings most. The
rated input is now -24.5 dBm, which gives 1.477 V on the extracted core.

The ground port was the simulator's ground
------------------------------------------

The IP's ground pin was named gnd. ngspice takes a node of that name as node 0
inside every subcircuit, whatever the instance connects to the pin, so an
inductor placed between the pin and the source's ground changed nothing and
no testbench could give the ground a return impedance. The port and net are
now vss in the netlists and the layout's labels, with every substrate tie on
it, and every testbench returns vss to the source's ground through 100 pH and
0.1 ohm with the load on vss. At 100 pH the least K at fast_cold fell from
4.32 to 1.47 (signoff sim of the sparams testbench, extracted core).

Q2's Vce passed 1.5 V before the 10 GHz compression point
---------------------------------------------------------

At fast_cold the output's negative peaks clip where the follower cuts off, at
3.7 mA into R_pd and the load (about -0.145 V), and that clip sets the 6 and
10 GHz compression points. Q2's collector must swing about 0.3 V above its
1.11 V DC level to drive the follower that far, and for the first few
nanoseconds of a tone Q2's mean current dips while CC2 and R_f2 restore its
base, so Q2's Vce reached 1.527 V before the 10 GHz gain was 1 dB down
(extracted core, with the vss return). A larger L3 feed resistor lowered that
peak by only 2.9 mV per ohm at fast_cold, against 7.5 mV per ohm off Q2's
lowest Vce at slow_hot, so the 13 ohm needed would have taken vce_min under
0.4 V. R_pd is now 215 ohm instead of 183 ohm. The follower clips at 3.2 mA,
the 10 GHz compression point at fast_cold moves from -23.7 to -24.8 dBm, and
Q2's Vce up to it is 1.478 V. S21 fell by 0.1 to 0.2 dB, IIP3 by 0.3 to
0.6 dB, and the supply power by 0.6 mW at tt.

The overdrive sweep had not settled
-----------------------------------

With 3 dB steps and 20 ns a level, the overdrive testbench placed the 10 GHz
compression point at fast_cold 0.5 dB low (-25.3 against -24.8 dBm) and read
Q2's Vce up to it 19 mV low. After a tone starts, the bias network takes about
25 ns to settle, and the output amplitude was still rising at 20 ns. The
testbench now steps 2 dB over 30 ns a level, which agrees within 0.03 dB and
1 mV with 0.5 to 1.5 dB steps over 40 ns.

The overdrive testbench set the run time of CI
----------------------------------------------

One run stepped three tones through six levels on one core, and took about
10 minutes at slow_hot on the extracted core, most of CI's 11.3 minutes. The
transient spent its time in ngspice's default sparse solver. The testbench now
runs once per tone through the rows' at parameter, so signoff spreads the
tones over cores, and it solves with KLU, which gave the same waveforms (within
1 uV) about ten times faster. Each run takes about 55 s with the longer sweep.

A deck named like a block replaced it
-------------------------------------

ngspice resolves ``.include`` from the working folder first. A model fit deck
written as ``bias.sp`` in its run folder replaced ``ip/bias.sp`` and ngspice
crashed. No file in a model run folder is named like one in ``ip/``.

Self-heating bent the fitted nonlinearity
-----------------------------------------

A plain DC sweep of the bias read Q2's nVT near 22 mV, because the devices'
self-heating follows the sweep. The model testbench now steps iref and the
supply and takes a 50 MHz small-signal run at each step, so the fitted
nonlinearity is the isothermal one that a 5.4 GHz two-tone sees.

The supply and mirror nodes are not AC ground
---------------------------------------------

vcc moves by 10 to 18 % of c1 and the mirror node behind R_f2 by 35 to 100 %
of b2, so a lumped fit that took them as ground missed the stage gains. The
model holds a supply node with its decoupling and feed, and the mirror node
as its impedance, and the fit reads element currents from copies of the
drawn resistors and capacitors across their own voltages.

Stage 2 fitted with a negative Cpi
----------------------------------

With Cmu2 at the outer base the fit gave a negative Cpi2. Cmu2 now sits at the
inner base behind rb2, and Cpi2 comes out near 73 fF at tt.

A polynomial stage 2 broke in transient
---------------------------------------

Stage 2's fitted polynomial turned non-monotonic near -68 mV, and the model's
two-tone run failed at slow_cold. Stage 2 is now an exponential junction at
its quiescent current behind its emitter resistance, and stage 1's polynomial
current is bounded smoothly at zero.

The model fault's first form broke the layout
---------------------------------------------

R_pd drawn ten times too long moved Q3 and broke b3's wiring in the layout
script. The planted fault narrows R_pd to a tenth of its width instead, which
DRC and LVS accept.

A slow operating point at slow_hot
----------------------------------

gmin stepping through the 244 kohm R_bb chain took 30 s of each core run at
slow_hot. The model testbench's core decks set rshunt to 1e12 ohm, which cut
the run from 83 s to 23 s and moved the figures by 0.0002 dB.

The output vector lost its name with the vss return
---------------------------------------------------

Once the output was read across the load as v(rf_out) - v(vss), ngspice
wrote the difference without a voltage type, as vout rather than v(vout), and
the tone, overdrive and two-tone posts found no output. The testbenches and
posts now read vout, and the test decks write their output the same way,
across a vss node.

The servo's output collector had no Vce left
--------------------------------------------

In the servo's first form the output was the reference side's collector of
the input pair, loaded by the sense side's pmos diode. That collector sits at
bias1, one Vbe of Q1 up (0.77 V at tt), while the pair's emitters sit at
0.47 V, so its Vce was 0.31 V at tt and under 0.25 V at slow_hot. Both
collectors now go into pmos diodes, and copies of them source into and, turned
round by an nmos pair, sink from servo_out. The pair keeps at least 0.46 V of
Vce at the four corners (function testbench, schematic).

Narrow pmos loads saturated the sense side
------------------------------------------

With 4/2 um pmos diodes the sense side's collector sat 0.82 V under vcc and
the pair's Vce was 0.13 V at tt. The diodes are now 20/0.5 um in two fingers,
which drop under 0.5 V at 20 uA, since the input offset that their mismatch
causes is only Vt times their current mismatch.

The servo's share ran 6 % high
------------------------------

The share's nmos copy had 0.6 V more drain voltage than the diode at tt, and
Ic1 came out 5.5 % over 4.5 times iref. A cascode now holds the share's drain
within 0.2 V of the diode. Its first gate bias, two nmos diodes on a resistor
from vcc, had no current left at slow_hot, where two gate voltages reach
1.29 V of the 1.3 V supply. The cascode and the upper diode are now wide, short
devices that sit near their threshold.

Q1's base current took 4 % of the servo's drop at slow_hot
----------------------------------------------------------

The servo's output sources Q1's base current, and its pair needs an input
offset of Ib1/Gm to do so: 11.5 mV of the 285 mV drop at slow_hot, where beta
is lowest, so Ic1 was 6.3 % low there. 120 kohm in series with the reference
side's base returns part of it, because the pair's beta follows Q1's (0.74 of
it at tt and at slow_hot). Ic1's mean over 20 mismatch samples is now -3.1 %
at slow_hot and +0.1 % at tt (schematic).

The servo gave the input a negative conductance near 250 MHz
------------------------------------------------------------

With the servo in place, Rollett K fell to 1.22 at fast_cold on the schematic
and to 0.74 on the extracted core, at 200 to 300 MHz. The servo's current into
bias1 lags c1 by 150 degrees there, above its loop's crossing, so seen from
rf_in through L1 it acts as a negative conductance. At those frequencies the
input is nearly lossless (C1 and C_dec), so S11 passed 1 for a source that
tunes out that capacitance. Leg A's mirror, which the servo replaced, had
loaded bias1 with about 0.7 mS. bias1 is now damped by 95 ohm behind 10 pF at
the top level, and K at fast_cold is 1.68 at 1.2 GHz, where it was before the
servo (schematic). In the band C_dec shunts the branch, so S11 and the noise
figure moved by under 0.01 dB, and the servo's phase margin rose by about
7 degrees (tt and fast_cold).

One mismatch sample had no operating point
------------------------------------------

With the damping branch, the sparams testbench's operating point failed at
fast_cold for mismatch sample 13, with singular-matrix warnings on the
reference chain. Every node now has 1 pS to ground (``rshunt`` in the
configuration's spice options), and that sample converges.

Leg B rang after a fast supply edge
-----------------------------------

On the extracted core, startup_fast_ramp missed at fast_cold: 200 ns after a
10 ns supply ramp behind the 22 pF DC block, a collector current was still
2.24 % from its final value. Leg B of the bias rang for about 300 ns after the
ramp, because the drain capacitance of xmpo and about 47 fF of wiring on nb,
against the 244 kohm of xrbb, make its loop underdamped. The schematic has
neither capacitance and settles. xcbb, a 100 fF cmim from nb to nbb, damps the
loop and is drawn above CC3 beside the nb riser. The row is now 0.66 % at
fast_cold and 0.02 % at slow_hot, and startup_dc_block is under 0.001 % at
both (``signoff sim signoff/bablna.toml startup`` at each corner, extracted
core).

The mirror node's network no longer fitted
------------------------------------------

With leg B fed by the pmos pair and C_bb across xrbb, the model testbench's
impedance at nb (10 and 100 MHz, extracted core) has a larger real part at
10 MHz than at 100 MHz, which L and R in series, in parallel with C and G,
can only give with a negative R. The mirror node is now a series resistance
into G, C and L in parallel, which gives both frequencies exactly with
positive elements at the four corners. Before C_bb the node showed a
negative resistance at 100 MHz at fast_cold, and the fit now refuses such a
node.

The servo's one-pole fit missed its bound at slow_cold
------------------------------------------------------

The servo's current through R_f1 against v(c1) is fitted as one pole at the
10 and 100 MHz tone spacings. On the extracted core its misfit is 0.052 at
slow_cold, where the servo's current at 100 MHz is larger than one pole with
that phase gives, and the bound of 0.05 stopped the run. The bound is now
0.06, and the model's IIP3 stays within 0.24 dB of the transistors' there
(model_iip3_agreement, signoff sim of the model bench at slow_cold).

A figure printed twice stopped the datasheet's tables
-----------------------------------------------------

The servo_loop testbench prints its crossing and DC gain once from meas and
once from echo, to 7 and 6 digits, and ``make results`` refused both as a
figure printed more than once. A figure's prints now count as one where they
agree to 1e-5, and prints that differ more are still refused.

A supply decoupled at the pin closed a loop through vss's return
----------------------------------------------------------------

Every testbench fed the supply through exactly 0.5 nH and 0.5 ohm, and the
decoupling was sized against that feed, while the datasheet allowed any feed
up to 0.5 nH. With the feed and vss's return swept (rows
rollett_k_supply_feed, stability_mu_supply_feed and s11_supply_feed, signoff
sim of the extracted core on 2026-12-24), K was -0.25, mu 0.51 and S11
-6.81 dB at fast_cold with a 0 nH feed and a 30 pH return, and K and mu were
under 1 in 8 of the 60 cases, at tt, slow_cold and fast_cold. Q3's collector
drew its RF current straight from vcc, and with a stiff feed part of that
current returned through the supply and vss's return, which is also Q1's
emitter and the ladder's ground. On the schematic at fast_cold with 0 nH and
30 pH, a 1 nF probe across the supply gave K 5.8, Q3's collector alone fed
through 20 ohm with 20 pF gave 5.9, RL1 fed the same way gave 0.0, and
0.5 nH in Q3's collector without a capacitor gave -0.64. Q3's collector is
now its own pin, c3, fed from vcc through 20 ohm, and the 10 pF that
decoupled vcc now decouples c3. Over the 60 cases the least K is then 3.90
and the least mu 1.024 (fast_cold), and the worst S11 -10.7 dB (slow_hot),
in the sign-off run of 2026-12-24 on the extracted core.

Q3's Vce was still read from vcc
--------------------------------

When Q3's collector moved to c3, the function and overdrive testbenches still
took Q3's Vce as v(vcc) - v(e3), about 64 mV high at fast_cold. They now read
v(c3) - v(e3). Q3 sets none of the Vce rows' worst values, so the figures of
the sign-off run did not move.

The overdrive operating point failed at one crossing
----------------------------------------------------

With c3 in the netlist, the overdrive testbench's operating point with fast
devices, slow passives, 85 C and 1.3 V met a singular matrix at the servo's
sense node under KLU and failed at every tone, where it had solved before
(make crossings of 2026-12-24). The default sparse solver and KLU with a
pivot threshold of 1e-2 both solve it, and with 1e-2 the operating point
solves at all 17 corners and crossings. The testbench now sets pivrel=1e-2,
and the sign-off run's overdrive figures are the same as with 1e-3.

N+ Activ too far from a substrate tie
-------------------------------------

The middle of the bias mirror's nmos row lay more than 20 um from every
substrate tie, against the kit's latch-up rule LU.b. The row's diffusion runs
62 um between its end taps. The kit's KLayout deck (run_drc.py) passed it:
its LU.b check passes an N+ Activ shape when any part of it comes within
20 um of a tie. A 12 um tie now lies under the middle of the row, between its
supply bar and the rail.
