* bablna stage 2

.subckt stage2 c1 b2 c2 e2a e2b vss

* 1.95 pF coupling, about 30 times Q2's input, so little signal is lost in the divider and the high-pass corner with R_f2 sits near 40 MHz.
* The first terminal is the top plate. The bottom plate, with its 14 fF to substrate, is placed on c1,
* where it costs slightly less gain than on b2
xcc2 b2 c1 cap_cmim w=36u l=36u

* two 8-emitter halves (16 in all), 0.38 mA per emitter at 6.0 mA. The current and
* the heavier degeneration below are for IIP3: at 4.4 mA and 3.5 ohm stage 2 set
* IIP3 near -21 dBm at fast_cold
xq2a c2 b2 e2a vss npn13G2 Nx=8
xq2b c2 b2 e2b vss npn13G2 Nx=8

* 13 ohm per half, RE2 = 6.5 ohm, so gm2 (RE2 + re2) is near 2 and the stage gain
* follows the rppd rather than the transistor corner
xre2a e2a vss vss rppd w=46u l=2.03u b=0
xre2b e2b vss vss rppd w=46u l=2.03u b=0

.ends stage2
