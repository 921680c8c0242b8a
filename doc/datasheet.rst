bablna datasheet
================

bablna is a 3 to 10 GHz low-noise amplifier for an ultra-wideband receiver on
IHP SG13G2. It gives at least 13 dB of S21 into a 50 ohm mixer input from a
1.3 to 1.5 V supply, with an input match that comes from an LC ladder and the
Miller input of its first common-emitter stage. This edition describes the
first cut. Every figure in it is simulated on the schematic with estimated
wire loads, because the core is not drawn yet, and no figure comes from the
model, which is not built yet.

Source of the figures
---------------------

The figures come from ``signoff run signoff/bablna.toml`` of 2026-12-23
(``build/signoff/bablna/spec/values.csv`` of that run) and the curves from
``make plots`` on the same run. The corners are:

.. list-table::
   :header-rows: 1

   * - Corner
     - hbt, res, cap
     - Supply
     - Temperature
   * - tt
     - typical
     - 1.4 V
     - 27 C
   * - slow_cold
     - wcs
     - 1.3 V
     - -40 C
   * - slow_hot
     - wcs
     - 1.3 V
     - 85 C
   * - fast_cold
     - bcs
     - 1.5 V
     - -40 C

Every testbench feeds vcc through 0.5 nH and 0.5 ohm, drives iref from a
PTAT current of 200 uA at 27 C, and puts the 50 ohm source behind a 10 pF DC
block.

Electrical characteristics
--------------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - Source
   * - S11, worst from 3 to 10 GHz (dB)
     - at most -7
     - -13.7
     - -13.6
     - -14.3
     - -13.2
     - schematic
   * - S21, worst from 3 to 10 GHz (dB)
     - at least 13
     - 17.1
     - 15.4
     - 14.5
     - 19.6
     - schematic
   * - Noise figure, worst from 3 to 10 GHz (dB)
     - at most 5.5
     - 3.49
     - 3.30
     - 4.35
     - 2.86
     - schematic
   * - Noise figure at 6 GHz (dB)
     - at most 4 (stretch)
     - 2.86
     - 2.60
     - 3.50
     - 2.18
     - schematic
   * - Rollett K, least from 0.1 to 30 GHz
     - above 1
     - 3.09
     - 3.59
     - 4.08
     - 2.30
     - schematic
   * - Edwards-Sinsky mu, least from 0.1 to 30 GHz
     - above 1
     - 1.037
     - 1.056
     - 1.071
     - 1.018
     - schematic
   * - Tone gain at 3, 6 and 10 GHz, -40 dBm per tone (dB)
     - at least 13
     - 17.3
     - 15.6
     - 14.7
     - 19.5
     - schematic
   * - Highest collector-emitter voltage with the tones (V)
     - at most 1.5
     - 1.281
     - 1.204
     - 1.107
     - 1.473
     - schematic
   * - Collector currents 200 ns after a 1 us ramp, worst distance from final (%)
     - at most 2
     - 0.001
     - 0.001
     - 0.002
     - 0.0001
     - schematic
   * - The same behind a 22 pF source DC block (%)
     - at most 2
     - 0.06
     - 0.09
     - 0.07
     - 0.04
     - schematic
   * - Q1 current against 4.5 iref (%)
     - at most 10
     - 0.6
     - 2.7
     - 5.1
     - 1.9
     - schematic
   * - Q2 current against 22 iref (%)
     - at most 10
     - 0.2
     - 1.1
     - 4.0
     - 0.5
     - schematic
   * - Supply power at 1.4 V, iref included (mW)
     - at most 15
     - 11.8
     -
     -
     -
     - schematic
   * - IIP3 at 5.4 GHz (dBm)
     - at least -22
     - not built
     - not built
     - not built
     - not built
     - model
   * - Area
     -
     - not drawn
     -
     -
     -
     - layout

Over 20 mismatch samples at tt, S21 stays between 15.9 and 18.7 dB and S11
between -14.6 and -11.6 dB. The kit gives every npn13G2 instance an
independent emitter-area spread of 10 % (one sigma), so the mirror ratios
spread by about 10 % as well, and the gain margin at tt covers it.

Curves
------

.. image:: img/sparams.png

S21 and S11 at the four corners, with the limits dotted and the band shaded.

.. image:: img/noise.png

Noise figure at the four corners, from ``.noise`` with the source resistor at
290 K.

Note that the amplifier keeps gain below the band. S21 is 13 to 15 dB at 100
to 200 MHz, where C_dec no longer grounds L1, and falls to a notch near
1 GHz, where L1 resonates with C_dec. A band filter ahead of the LNA must
provide any rejection that your receiver needs there.

Operating point at tt
---------------------

.. list-table::
   :header-rows: 1

   * - Device
     - Current
     - Note
   * - Q1 (two 9-emitter npn13G2)
     - 0.89 mA
     - 4.5 times iref, RL1 250 ohm
   * - Q2 (two 6-emitter npn13G2)
     - 4.39 mA
     - 22 times iref, RE2 3.5 ohm
   * - Q3 (10-emitter npn13G2)
     - 3.02 mA
     - set by R_pd, 117 ohm
   * - bias legs
     - 0.20 mA
     - all of iref

Crossings of the operating ranges
---------------------------------

``make crossings`` runs every testbench through ``signoff sim``, on the
schematic, at seven crossings outside the four sign-off corners. Slow and cold
at 1.5 V and fast and hot at 1.3 and 1.5 V move a sign-off corner with
``--at``. Slow transistors with fast passives at 1.3 V, and fast transistors
with slow passives at 1.5 V, each hot and cold, are the corners of
``crossings/passives.toml``. ``doc/crossings.csv`` holds each row's value and
signoff's verdict at each crossing.

In the last run every row was met except the supply power, at 16.3 mW with
fast devices at 85 C and 1.5 V and at 15.1 mW with fast devices and slow
passives at 85 C and 1.5 V. The 15 mW limit is specified at 1.4 V and the
typical corner only, but ``--corner`` makes signoff judge every row at the
crossing. The closest of the other rows are the bias rows, with Q2's current
9.8 % from 22 times iref (limit 10 %) when the devices are slow and the
passives fast at 85 C, and mu at 1.024 (fast and hot at 1.5 V).

Application notes
-----------------

- Drive iref with a current of 200 uA at 27 C that is proportional to
  absolute temperature. The PTAT current holds gm1, and with RE2 in rppd also
  gm2 RE2, constant with temperature.
- The source's DC block must be 22 pF or less. L1 is a DC short, so the block
  charges through R_f1 from the ramping iref, and with 47 pF the currents are
  still 14 % away from their final values 200 ns after the ramp at slow_cold.
- The output is DC-free through C_out (9.8 pF). The follower's output
  resistance is about 12 ohm, so S22 into 50 ohm lies between -6 dB
  (slow_hot) and -2 dB (fast_cold) across the band. The mixer input sees a
  low-impedance driver rather than a 50 ohm match.
- Keep 0.5 nH or less of supply inductance. The on-chip decoupling includes a
  damped branch (29 pF behind 3 ohm) that holds K above 2 with that feed.

What is not built yet
---------------------

The Verilog-A model, the IIP3 figure and the model's agreement with the
transistors, the layout with its DRC, LVS and extraction, the area, and band
selection are not built yet. They stand in ``signoff/pending`` with their
reasons.
