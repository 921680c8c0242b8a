Design review of the plan
=========================

The plan was reviewed before any circuit was designed. The reviewers had no
part in the plan and got only the requirements and the plan. They worked
concrete cases by hand from the kit's model cards and the reference's
equations, and ran no simulation. A second review of the plan and the
requirements, also without simulation, followed as the first cut was built.
Its cases were each run in the shortest simulation that shows them. The first
review's fixes are in the first cut, and the rows and tests named beside them
are run by the sign-off configuration and by pytest. A third review read the
first cut and ran its testbenches, and the changes that it led to were
reviewed again by a reviewer who had no part in them. No requirement was
eased.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A plain mirror with a grounded emitter ignores RE2: Ic2 comes to
       2.85 mA instead of 4.4 mA at tt, and S21 at 3 GHz to 11.6 dB at
       slow_hot.
     - serious
     - Two reference legs on one iref. Leg B carries R_EB, RE2 scaled by
       the current ratio, and each leg's base resistor matches its feed by
       the same ratio. RE2 and R_EB are rppd.
     - s21 at every corner, s21_mismatch
   * - R2
     - A 44-emitter Q2 at equal density loads stage 1 with 165 to 200 fF,
       moving the stage-1 pole to 1.35 GHz and S21 to 11 dB. The Miller
       current of its Cmu through L3 gives S11 of -3.5 dB at 10 GHz.
     - serious
     - Q2 has 10 to 16 emitters at high current density from its own bias
       leg. The sizing script carries the whole stage-2 input admittance,
       real part included, into the stage-1 load.
     - s11 and s21 at tt, ``make sizing``
   * - R3
     - L1 is a DC short, so C1 and the source's DC block also charge
       through R_f1. With 5 kohm, 5 pF and 20 pF, Ic1 is 3.3 % short
       200 ns after the ramp.
     - serious
     - R_f1 (C_dec + C1 + C_ac) under 26 ns at wcs and -40 C, with
       C_ac = 10 pF in every testbench.
     - startup at every corner
   * - R4
     - A series base resistor cannot damp the follower. Its output
       impedance carries the source impedance times j f / f_T, so the
       resistor adds only reactance, and the negative real part reaches
       -20 to -48 ohm at 20 GHz at fast_cold.
     - serious
     - Damping must act on the real part. In the first cut Q2's Cmu
       feedback loads Q2's collector to about 60 ohm real above 8 GHz, so
       f Im(Z_c2) / f_T stays under 1.5 ohm against 1/gm3 + re3 of 7 ohm or
       more, and no damping element is fitted. A supply resonance that
       did make K negative is described in the design failures.
     - rollett_k and stability_mu at fast_cold
   * - R5
     - A coil model whose Q falls to 1.8 at 30 GHz hides the follower's
       negative resistance in the K and mu rows.
     - serious
     - Q = 5 within 10 % from 3 to 10 GHz, and loss that grows no faster
       than frequency above.
     - coil Q test, stability rows
   * - R6
     - Q2's collector sits at vcc through L3 and swings about it. At
       fast_cold Vce reaches 1.55 V with three -40 dBm tones.
     - serious
     - L3 is fed through a decoupled rppd drop. vce_max reads the function
       testbench, which amplifies tones at every corner.
     - vce_max at fast_cold
   * - R7
     - IIP3 binds at fast_cold (-22.2 dBm by the plan's method), and RE2 in
       rsil loses its degeneration there.
     - serious
     - RE2 in rppd, gm2 (RE2 + re2) near 1, L3 near 1.0 nH. gm2 RE2 stays
       away from 0.5.
     - iip3 at every corner, transistor two-tone run
   * - R8
     - Equation (22) of the reference squares the source EMF amplitude over
       2 Rs, which reads 6 dB above the available power.
     - serious
     - IIP3 is defined from the available power of each tone.
     - two-tone test with a known cubic, tones in both orders
   * - R9
     - Noise figure at slow_hot and 10 GHz comes to 5.15 to 5.35 dB with a
       single 9-emitter Q1.
     - moderate
     - Q1 is two 9-emitter devices in parallel.
     - noise_figure at slow_hot
   * - R10
     - The gain budget left out the internal emitter resistances, 1.6 dB
       in all.
     - moderate
     - Budgets use gm/(1 + gm re) and 1/gm3 + re3.
     - ``make sizing`` against s21 at tt
   * - R11
     - A band switch beside CF has no gate overdrive at slow_cold.
     - moderate
     - Each switch sits between two cmim halves with drain and source tied
       to gnd through high-value rppd. Band selection is not built yet.
     - band-mode rows (not built yet)
   * - R12
     - Equation (13) takes Cpi1 + CBC in series, where they sit in shunt at
       the base, and undersizes CF by about 13 %.
     - minor
     - The sizing script solves the base admittance directly.
     - s11 at tt, ``make sizing``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - One shared bias node cannot give Q1 its 50 uA per emitter and Q2
       its 370 uA per emitter. Q2's base must sit VT ln(7) plus the RE2
       drop above Q1's, so one of the two currents is far off.
     - serious
     - The case held. Leg A's diode is fed from the iref node through
       2.75 kohm and feeds R_f1. Leg B sits behind 300 ohm and feeds R_f2,
       and its R_EB also copies the density difference, which tracks with
       the PTAT current. Ic1 and Ic2 stay within 5.2 % and 4.0 % of 4.5 and
       22 times iref at every corner.
     - bias_stage1 and bias_stage2 at every corner, s21_mismatch
   * - S2
     - Start-up depends on the source's DC block. A 100 pF block at 27 C
       leaves Ic1 about 40 % low 200 ns after the ramp, because iref must
       also supply its charge.
     - serious
     - The case held: with 100 pF the collector currents were still 86 %
       (tt) to 99.7 % (slow_cold) away from their final values. The ports
       allow a source DC block of at most 22 pF, and the datasheet says so.
       33 pF still settles to 1.2 % at slow_cold, 47 pF does not.
     - startup_dc_block (22 pF) at every corner
   * - S3
     - The extracted core loses the estimated wire loads, and the kit's
       LVS extraction gives no wire resistance. 25 fF on Q1's collector
       and 1 ohm in Q2's emitter cost 1.2 dB at slow_hot.
     - serious
     - The extracted netlist must carry wire R and C. Where the extractor
       gives none, they are calculated from the drawn wires and added
       around the extracted core in every testbench. The layout is not
       drawn yet, so the rule stands with the layout on the pending list.
     - layout and extraction (not built yet)

Review of the first cut
-----------------------

These cases came from reading the first cut's netlists and running its
testbenches. The figures after each fix come from ``signoff run
signoff/bablna.toml`` of 2026-12-23 on the extracted core, the run that the
datasheet's figures come from, unless they name another run.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Stage 2 sets IIP3. Two tones at 5.35 and 5.45 GHz, -30 dBm each,
       give -19.1 dBm at tt and -21.1 dBm at fast_cold, where the gain is
       5 dB above slow_hot. Referred to the input, Q2's collector gives
       -20.6 dBm and Q1's -11.6 dBm.
     - serious
     - Q2 runs at 6.0 mA in 16 emitters with RE2 of 6.5 ohm, so
       gm2 (RE2 + re2) is near 2. A 12 ohm rppd in series with L3 lifts the
       3 GHz gain and flattens the band. IIP3 is -19.65 dBm at fast_cold
       (2.35 dB margin), and -40 dBm tones give a 0.4 to 1.2 dB higher
       figure. Trials on the schematic: 6.0 mA and 5.7 ohm gave -20.2 dBm,
       6.5 mA and 6.5 ohm -19.8 dBm, 20 emitters no better.
     - iip3_transistors at every corner
   * - F2
     - The bias mirror does not match. Over 20 samples at tt Q1's current
       is 0.8 to 34 % from 4.5 times iref and Q2's up to 12.6 % from its
       target, and S21 at slow_hot falls to 13.72 dB.
     - serious
     - Partly fixed. Leg B has two unit cells with their own emitter
       resistors, the bias resistors are 2 to 4 um wide, and the split and
       the beta make-up were retuned. The nominal rows hold within 4.7 %
       at every corner and Q2's 20-sample row within 9.9 %. Q1's 20-sample
       row stays open at 30 % (tt, sample 17): the kit draws each
       npn13G2 instance's area with 10 % sigma whatever its emitter count,
       Q1 has no emitter resistor, and iref affords one or two references
       at Q1's density. Three attempts are listed in ``signoff/pending``.
       S21 over 20 samples is 13.96 dB or more at every corner.
     - bias_stage1, bias_stage2 and their 20-sample rows at tt and
       slow_hot, s21_mismatch and s11_mismatch at every corner
   * - F3
     - Q2's collector sits near 1.47 V at fast_cold, so any swing takes its
       Vce past 1.5 V: 2.22 V with -25 dBm tones.
     - serious
     - Q2's feed is 75 ohm plus the 12 ohm beside L3, and the follower is
       AC-coupled and biased from vcc, so its current no longer follows Q2's
       collector. The rated maximum input is -24.5 dBm, a single tone. Up to
       it no Vce exceeds 1.5 V at any corner, and the band's 1 dB
       compression point lies at or below it. At 10 GHz alone the 1 dB
       point lies above the rated input, and Vce passes 1.5 V before it at
       fast_cold (stretch row). At -24 dBm the extracted core left 0.2 mV
       of Vce margin at fast_cold, so the rating is -24.5 dBm.
     - overdrive_vce, input_p1db, vce_min, overdrive_vce_each_tone
       (stretch)
   * - F4
     - The crossing runner rebuilt the corner header, read the locked
       limits and judged rows itself.
     - moderate
     - The runner and its tests are gone. ``make crossings`` runs every
       testbench through ``signoff sim`` at all thirteen crossings of
       transistor corner, passive corner, supply and temperature outside
       the sign-off corners, and gathers signoff's own values and verdicts
       into ``doc/crossings.csv``.
     - make crossings
   * - S3
     - (second review, wiring) The extraction gives no wire resistance.
     - serious
     - The emitter and ground returns and the collector feeds are drawn
       wide, and the layout script prints each path's resistance from the
       drawn shapes with the kit's typical sheet and cut resistance. All
       are 0.044 to 0.180 ohm, under the 0.2 ohm allowed, so none is added
       around the core.
     - make layout (printed), lna_core.toml

Review of the changes
---------------------

The stage-2, collector-feed and follower changes and the overdrive testbench
were reviewed by reading and hand calculation, with single runs to confirm
each case, by a reviewer who had no part in them. The mirror was under
redesign at the time, so cases marked (bias) were worked at the mirror's
target currents by hand.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - (bias) The mirror as first committed missed its rows: Ic1 13.6 to
       23.2 % high, Ic2 15.2 % low at slow_hot.
     - high
     - The redesigned mirror (F2) holds both within 4.7 %.
     - bias_stage1, bias_stage2
   * - C2
     - (bias) Q2's collector at slow_hot is 0.60 V with a 95 ohm feed, and
       at the 6.5 mA target Q2's Vce falls to 0.42 V, below the 0.4 to
       2.0 V range that the HBT card is fitted over once signal is added.
     - high
     - Q2 runs at 6.0 mA and the feed is 75 ohm. Q2's lowest Vce with the
       -40 dBm tones is 0.48 V at slow_hot, held by a new row.
     - vce_min at every corner
   * - C3
     - (bias) Fast devices, slow passives, 85 C and 1.3 V: Q2's Vce 0.46 V
       DC and 0.38 V at the trough of the -40 dBm tones.
     - high
     - As C2. ``make crossings`` now runs this crossing (and the five
       others that were missing), and vce_min is judged there.
     - vce_min in make crossings
   * - C4
     - (bias) At the targets the supply takes 14.86 mW at tt, 0.14 mW from
       the limit.
     - medium
     - Ic2 is 6.0 mA, 30 times iref. The supply takes 14.31 mW at tt.
     - power
   * - C5
     - The follower runs at 2.1 mA at slow_cold and clips the output's
       negative peaks at about 83 mV, -27 to -29 dBm in.
     - medium
     - Kept. Raising it costs about 1.9 mW at tt, which the budget does
       not have. The datasheet gives each corner's compression points.
     - input_p1db
   * - C6
     - The two-tone row is measured at -30 dBm per tone, where the gain is
       already 0.7 to 1.7 dB down, so its IIP3 is an extrapolation.
     - medium
     - The row keeps the -30 dBm level, and the same testbench also runs
       -40 dBm tones with reltol 1e-5 (iip3_low_dbm). The -40 dBm figures
       read higher, so the row is the conservative one.
     - iip3_transistors
   * - C7
     - The first compression row only showed that -24 dBm compressed one
       tone by 1 dB, and a worse design passed it more easily.
     - medium
     - Replaced by a level sweep that places each tone's 1 dB compression
       point, a row holding the band's lowest between -30 dBm and the rated
       input, and a stretch row on Vce up to each tone's own point.
     - input_p1db, overdrive_vce_each_tone
   * - C8
     - Highest single-tone Vce is 1.455 V (Q2, 10 GHz, fast_cold), reached
       at the tone's onset.
     - none found
     - The row includes the onset.
     - overdrive_vce
   * - C9
     - Two tones with the same total power peak 3 dB higher than one: Vce
       about 1.48 to 1.52 V (hand).
     - low
     - The rated input is a single tone, and the datasheet says so.
     - datasheet
   * - C10
     - The transistor two-tone is 100 MHz apart, the plan's 10 MHz.
     - low
     - The model testbench runs 5.40 and 5.41 GHz on the model, and
       ``make twotone-transistors`` on the extracted core.
     - iip3, doc/twotone_transistors.csv
   * - C11
     - S21 is 15.2 dB at 0.1 GHz at tt, 1.2 dB more than before.
     - low
     - No requirement covers it. The datasheet notes the gain below band.
     - sparams (not judged below 3 GHz)
   * - C12 to C18
     - Stability with the new coupling capacitor, supply ripple into the
       follower's base, start-up of the follower's bias, Q3 at Vcb near
       0 V, rppd current density, noise figure, run time.
     - none found
     - K is 4.3 or more and mu 1.022 or more; the new time constants are
       under 4 ns; every new rppd stays under 65 % of its current rating.
     - rollett_k, stability_mu, startup, noise_figure

Review of the model plan
------------------------

The plan for the Verilog-A model was reviewed against the circuit and the
logs of the extracted core, by hand.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1
     - The follower sees R_pd || 50 ohm at RF and R_pd alone at DC, and an
       iref sweep does not move its bias. It gives most of the compression at
       -30.5 dBm and about 40 % of the -40 dBm IM3, so a follower made of a
       gain and a resistance reads IIP3 about 2 dB high.
     - high
     - The follower is an exponential emitter junction at the quiescent
       current read from R_pd's drop, driving R_pd, C_out and the port as
       separate elements. Its nVT comes from supply steps, which move only
       its current.
     - iip3, model_iip3_agreement; compression printed
   * - M2
     - Stage 1's cubic outside its CF loop: its IM3 current flows into
       about 112 ohm instead of 58 ohm, and the model reads 1 to 2.5 dB high.
     - high
     - Stage 1 is a transconductor with first- to third-order terms behind
       rb1, inside CBC from b1 to c1, with RL1, CL and CC2 at c1. gm1, rb1,
       Cpi1, CBC and CL are fitted together from the b1 admittance and the
       c1 node.
     - test_stage1_network_recovered, model_iip3_agreement
   * - M3
     - Under a layout fault only labelled nets keep their names, so the fit
       would stop on c1 and its row fail for the wrong reason.
     - medium
     - c1, b2, nb, b3 and e3 are labelled in the layout (b3 is brought to
       the core level). The command names a missing net before it fits.
     - test_renamed_probe_net_fails, test_command_fails_on_a_renamed_net
   * - M4
     - The planted RE2 slip is under the kit's minimum length and is caught
       only by accident.
     - medium
     - The planted fault draws R_pd at a tenth of its width, a legal size.
       Worked by hand first, it takes the model's IIP3 to -24.7 dBm at
       slow_hot and lower elsewhere, through the follower's quiescent
       current, with every Vce at the operating point between 0.56 and
       1.35 V.
     - fault rpd_tenth_width
   * - M5
     - The IM3 lines lie one 10 MHz bin from the tones, so a record must be
       whole 100 ns periods, and Q2's base sees the mirror through R_f2 at
       10 MHz.
     - high
     - The model's record is 20 ns of settling and one 100 ns period, and a
       record of part periods is refused. The model holds CC2, R_f2, the
       mirror node's impedance at 10 and 100 MHz and Q2's base current. At
       tt, fast_cold and slow_hot the model reads within 0.22 dB of the
       extracted core at 5.40 and 5.41 GHz. Both read 0.2 to 2.2 dB higher
       there than at 100 MHz spacing, not lower.
     - test_record_of_part_periods_refused, doc/twotone_transistors.csv


Review of the drawn core
------------------------

These cases came from reading the drawn core's netlists, its extracted
netlist and a clean-clone sign-off run, and from 400 mismatch samples of the
sparams testbench run outside CI.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - Q2's Vce reaches 1.513 V at fast_cold up to the 10 GHz tone's own
       1 dB compression point, and the row that held it was a stretch.
       input_p1db had an upper limit of -24.5 dBm, which fails when
       linearity improves (-24.2 dBm at slow parts, 85 C, 1.5 V).
     - serious
     - R_pd is 215 ohm, so the follower clips earlier at fast_cold and Q2's
       Vce stays at 1.478 V or less up to each tone's compression point.
       The Vce row is binding at every corner, and input_p1db keeps its
       lower limit alone. The earlier clip costs 0.1 to 0.2 dB of S21 and
       0.3 to 0.6 dB of IIP3, and the worst mismatch sample's S21 margin
       falls from 0.82 to 0.61 dB (signoff/pending). A larger L3 feed
       resistor was tried first and would have taken vce_min under 0.4 V
       at slow_hot.
     - overdrive_vce_each_tone, input_p1db, overdrive_vce
   * - D2
     - The -30 dBm two-tone peaks at -24 dBm, above the 6 GHz compression
       point at fast_cold, so iip3_transistors reads about 1.2 dB under the
       -40 dBm figure there.
     - low
     - The row keeps the stricter -30 dBm figure. The datasheet gives the
       -40 dBm figure as the intercept and the -30 dBm figure as the IIP3 at
       -30 dBm per tone, and the model's IIP3 is compared with the -40 dBm
       figure.
     - iip3_transistors, model_iip3_agreement, datasheet figure table
   * - D3
     - One overdrive run at slow_hot took about 10 of CI's 11.3 minutes on
       one core.
     - moderate
     - The testbench runs once per tone, and with KLU, about 55 s a run.
     - overdrive, and CI's wall time
   * - D4
     - Over 400 samples S11 at fast_cold has a mean of -11.6 dB and a sigma
       of 1.5 dB, so S11 over mismatch holds at about 3 sigma, set by Q1's
       bias (sigma near 12 %).
     - medium
     - No change to the circuit yet, because the remedy (Q1's bias made
       independent of the HBT's area draw) comes with band selection.
       bias_stage1_mismatch stays pending with its three attempts, and the
       datasheet gives each mismatch row's worst sample with the mean and
       sigma of the sign-off run's 20 samples.
     - s11_mismatch, bias_stage1_mismatch (pending), datasheet results table
   * - D5
     - The layout picture was 800 by 200 pixels with no block names.
     - low
     - The picture is 2400 pixels wide, with every block and pin named from
       the drawn cell's instances and labels.
     - make layout-picture
   * - D6
     - ngspice takes a node named gnd as node 0 in every subcircuit, so no
       testbench could give the IP's ground a return impedance. With one
       inductance shared by the IP, the source and the load, K fell to 0.42
       at fast_cold with 20 pH.
     - serious
     - The ground port and net are vss in the netlists and the layout's
       labels, with the substrate ties on it. Every testbench returns vss
       through 100 pH and 0.1 ohm with the load on vss, and every row holds
       (least K 1.47 at fast_cold). ``make ground-return`` sweeps the shared
       inductance with the load off chip. K and mu stay above 1 at every
       corner up to 10 pH and fall under 1 at fast_cold from 15 pH, and the
       datasheet gives 10 pH as the limit for a test chip.
     - every row, doc/ground_return.csv


Review of the model and the datasheet
-------------------------------------

These cases came from reading the model, its fit and decks, the netlists and
a clean-clone sign-off run, and from runs outside CI with a second mismatch
seed. The lines for B3, B4, S1 and S4 answer cases of the reviews of the
band-selection and bias-servo plan and of its work items, which the servo
closes. Figures named "sign-off run" are from ``make signoff`` of 2026-12-23
on the extracted core with the servo drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - Q1's current over 40 startup samples at tt with a second seed had a
       mean error of 7.0 % and a worst of 20.8 %, and 100 sparams samples
       gave S11 of -9.90 dB at fast_cold and S21 of 14.04 dB at slow_hot.
       Q1 and its single reference instance set the spread.
     - serious
     - Q1 is biased by the servo, which holds RL1's drop equal to that of
       a share of iref across 18 units of RL1. Over the sign-off run's 20
       samples the worst error is 5.06 % (fast_cold) and the sigma 1.5 % or less at every corner.
     - bias_stage1_mismatch at every corner, s11_mismatch, s21_mismatch
   * - E2
     - The model's S11 error in dB read 3.65 dB at tt at the null near
       4 GHz, where the reflection coefficients differ by under 0.05.
     - moderate
     - The model testbench prints the largest vector error of S11 from 3 to
       10 GHz, and the datasheet's model table gives it beside the dB
       figure, saying which is which.
     - s11_vector_error_max, test of the vector error with a known answer
   * - E3
     - The servo senses c1's average drop, which RF can shift, and the
       Vce, stage-2 mismatch and mu rows had little margin.
     - serious
     - Every overdrive, function and stability row runs with the servo.
       Over the sign-off run, Vce up to the rated input is 1.469 V (fast_cold, 10 GHz), Q2's
       current over mismatch at most 6.90 % (tt), mu at least 1.026 (fast_cold), and
       input P1dB at least -29.11 dBm (fast_cold, 3 GHz). The servo holds Q1's mean current
       under drive, which costs about 1.2 dB of input P1dB at 3 GHz against
       a frozen bias (schematic, fast_cold, run outside CI), and leaves
       0.89 dB of margin there. The model holds the servo as a
       transconductance fitted at the 10 and 100 MHz tone spacings.
     - overdrive_vce, overdrive_vce_each_tone, input_p1db, vce_min,
       bias_stage2_mismatch, stability_mu, the model's servo fit
   * - E4
     - The model's fit was one 175-line function, and the two transistor
       two-tone decks were copies.
     - low
     - The fit is one function a block, named after the reference's
       sections (ladder, stage 1 in its CF loop, stage 2 with L3,
       follower, supply and bias), and one two-tone deck takes its tones
       and record length as parameters.
     - the model's tests, make twotone-transistors
   * - B3
     - Band switches would eat the last S11 margin of the worst mismatch
       sample.
     - serious
     - The servo landed first. The worst S11 over the sign-off run's
       samples is -10.58 dB (slow_hot) and the worst S21 14.50 dB (slow_hot).
     - s11_mismatch, s21_mismatch
   * - B4
     - An npn mirror for the servo's share would add 14 % sigma, and a
       pair of single npn instances 1.6 % of RL1's drop in offset.
     - serious
     - The share comes from an sg13_lv_nmos mirror of 40 um2 units at
       about 0.2 V overdrive, the pair has four npn13G2 instances a side,
       interleaved in one orientation, with an rppd tail, and c1 is sensed
       through 10 kohm.
     - bias_stage1_mismatch at every corner, make layout (DRC, LVS)
   * - S1
     - A share split from a resistor drop against an npn Vbe would be near
       twice nominal at slow_cold and under half at slow_hot.
     - serious
     - All of iref goes into one nmos diode (the iref pin at 0.45 to
       0.64 V), the share and leg B's feed are copies of it, leg B's
       turned round by a pmos pair, and leg B's base compensation is
       derived again (xrbb, 244 kohm).
     - bias_stage1, bias_stage2 at every corner, the iref pin voltage
   * - S4
     - A stability figure taken through iref would pass a 35 degree loop,
       because the nmos diode's pole hides the peaking.
     - serious
     - The servo_loop testbench injects an AC current, and separately a
       1 uA step, into bias1 by its hierarchical name and reads the
       servo's current through R_f1 from its two labelled ends. Over the
       sign-off run the phase margin is at least 61.6 degrees and the gain
       margin at least 29.6 dB.
     - servo_phase_margin, servo_gain_margin with 10 and 22 pF DC blocks
   * - E5
     - A supply decoupled at the pin returned Q3's RF current through vss's
       return: K -0.25 at fast_cold with 0 nH and 30 pH.
     - serious
     - Q3's collector is fed through 20 ohm with its own 10 pF.
     - rollett_k_supply_feed, stability_mu_supply_feed, s11_supply_feed
