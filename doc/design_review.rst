Design review of the plan
=========================

The plan was reviewed before any circuit was designed. The reviewers had no
part in the plan and got only the requirements and the plan. They worked
concrete cases by hand from the kit's model cards and the reference's
equations, and ran no simulation. A second review of the plan and the
requirements, also without simulation, followed as the first cut was built.
Its cases were each run in the shortest simulation that shows them. The first
review's fixes are in the first cut, and the rows and tests named beside them
are run by the sign-off configuration and by pytest. No requirement was eased.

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
