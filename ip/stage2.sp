* bablna stage 2

.subckt stage2 c1 b2 c2 gnd

* 1.95 pF coupling, about 30 times Q2's input, so little signal is lost in the divider and the high-pass corner with R_f2 sits near 40 MHz
xcc2 c1 b2 cap_cmim w=36u l=36u

* two 6-emitter halves (12 in all), 0.37 mA per emitter at 4.4 mA. 16 emitters gave the same gain with 14 fF more input capacitance at 3 GHz
xq2a c2 b2 e2a gnd npn13G2 Nx=6
xq2b c2 b2 e2b gnd npn13G2 Nx=6

* 7.0 ohm per half, RE2 = 3.5 ohm. With re2 = 2.4 ohm this puts gm2 (RE2 + re2) at 1.03 (0.83 fast_cold, 1.23 slow), and rppd holds it under the PTAT bias
xre2a e2a gnd gnd rppd w=46u l=1u b=0
xre2b e2b gnd gnd rppd w=46u l=1u b=0

.ends stage2
