# bablna

bablna is a low-noise amplifier IP for the receiver of an ultra-wideband radio on IHP SG13G2. It amplifies 3 to 10 GHz from an AC-coupled 50 ohm antenna port into a mixer's 50 ohm input, from a 1.3 to 1.5 V supply over -40 to 85 C.

The input match is a fourth-order LC ladder. The pad capacitor C1 and the choke L1 form its shunt branch, and L2 feeds the base of the first common-emitter stage. The ladder's terminating series RC is not a component. It is the input of that stage, where the feedback capacitor CF is multiplied by the stage gain (Miller effect) into the series C, and the feedback current makes the series R near 50 ohm. Q1's emitter goes straight to ground. A second common-emitter stage with an inductive load L3 adds a zero that cancels the first stage's output pole, so the gain stays flat across the band, and an emitter follower drives the output. The chip's PTAT reference current goes into an nmos diode. A copy of it flows through a reference resistor made of 18 units of RL1, and a servo holds RL1's drop equal to that resistor's by driving Q1's base through the ladder's L1, so Q1's current is a resistor ratio times iref whatever Q1's Vbe. A second copy, turned round by a pmos pair, feeds the npn reference cells of the second stage. The follower is AC-coupled to the second stage and biased from the supply, so the second stage's collector can sit low enough for Vce headroom. The follower's collector is fed from vcc through 20 ohm and has its own 10 pF to ground, so its RF current returns on chip whatever the board's supply feed.

```
                 ladder (top level)                 core (lna_core, drawn)
 rf_in pad ──┬── L2 ──► Q1 base ─── stage1: 2 x Q1 CE, RL1 to vcc, CF base-collector
             │                            │ c1
            C1      L1 to bias1           ├─► CC2 ─► stage2: 2 x Q2 CE, RE2, L3 + 12 ohm ─► CC3 ─► follower: Q3 (collector fed through 20 ohm, 10 pF), R_pd ─► C_out ─► rf_out
             │      (C_dec)               │ R_iso               ▲ R_f2
            vss       ▲ R_f1              ▼                     │
                      └───── servo: npn pair, c1 against R_ref  leg B: two cells for Q2
                                    (18 units of RL1)               ▲
                                       ▲ share                      │ pmos pair
                                       └──── nmos diode ◄── iref ───┘
```

## Results

The figures below come from `make signoff` of 2026-12-25, which runs `signoff/lna_core.toml` and then `signoff/bablna.toml`, the same run that the datasheet's generated tables name. Each is the worst of the four sign-off corners: tt (1.4 V, 27 C), slow_cold and slow_hot (hbt, res and cap wcs, 1.3 V, -40 and 85 C) and fast_cold (bcs, 1.5 V, -40 C). `doc/datasheet.rst` gives every row at every corner.

| Figure | Limit | Worst | Where | Source |
|---|---|---|---|---|
| S11, 3 to 10 GHz | at most -7 dB | -12.28 dB | slow_hot | extracted |
| S21, 3 to 10 GHz | at least 13 dB | 14.82 dB | slow_hot | extracted |
| Noise figure, 3 to 10 GHz | at most 5.5 dB | 4.68 dB | slow_hot | extracted |
| Rollett K, 0.1 to 30 GHz | above 1 | 4.29 | fast_cold | extracted |
| Edwards-Sinsky mu, 0.1 to 30 GHz | above 1 | 1.026 | fast_cold | extracted |
| K with the supply fed through 0 to 0.5 nH against vss returns of 0 to 100 pH | above 1 | 3.90 | fast_cold, 100 pH feed and return | extracted |
| mu over the same feeds and returns | above 1 | 1.024 | fast_cold, 0 nH feed, 0 pH return | extracted |
| S11 over the same feeds and returns | at most -7 dB | -10.71 dB | slow_hot, 0.5 nH feed, 0 pH return | extracted |
| Start-up, 200 ns after a 1 us ramp | at most 2 % | 0.0006 % | slow_cold | extracted |
| Start-up, 200 ns after a 10 ns ramp, 22 pF DC block | at most 2 % | 1.51 % | slow_cold | extracted |
| Supply power at 1.4 V | at most 15 mW | 14.0 mW | tt | extracted |
| S21 over 20 mismatch samples | at least 13 dB | 14.63 dB | slow_hot, sample 4 | extracted |
| S11 over 20 mismatch samples | at most -7 dB | -11.12 dB | slow_hot, sample 1 | extracted |
| IIP3 at -30 dBm per tone, 5.35 and 5.45 GHz | at least -22 dBm | -19.6 dBm | fast_cold | extracted |
| Highest Vce up to the rated input, -24.5 dBm | at most 1.5 V | 1.461 V | fast_cold, 10 GHz | extracted |
| Highest Vce up to each tone's 1 dB compression point | at most 1.5 V | 1.393 V | fast_cold, 3 GHz | extracted |
| Input 1 dB compression, 3, 6 and 10 GHz | at least -30 dBm | -29.3 dBm | fast_cold, 3 GHz | extracted |
| Q1 current over 20 mismatch samples | at most 10 % | 5.20 % | slow_hot, sample 2 | extracted |
| Q2 current over 20 mismatch samples | at most 10 % | 5.60 % | tt, sample 7 | extracted |
| Servo phase margin, 10 and 22 pF DC block | at least 45 deg | 61.6 deg | fast_cold, 10 pF | extracted |
| Servo gain margin, 10 and 22 pF DC block | at least 10 dB | 29.6 dB | fast_cold, 10 pF | extracted |
| IIP3 of the model, 5.40 and 5.41 GHz at -40 dBm per tone | at least -22 dBm | -17.4 dBm | slow_cold | model |
| Model S21 error at 6 GHz | at most 1 dB | 0.02 dB | fast_cold | model against extracted |
| Model IIP3 error, 5.35 and 5.45 GHz at -40 dBm per tone | at most 2 dB | 0.57 dB | slow_hot | model against extracted |
| Model noise figure error at 6 GHz | at most 0.5 dB | 0.20 dB | slow_cold | model against extracted |
| Core area | | 39,563 um2 (429.1 x 92.2 um) | | layout |

The rated maximum input is -24.5 dBm, one tone. Both runs end SIGNOFF PASS: every row of the amplifier's configuration is met at every corner, and the drawn core's own run (DRC, LVS, extraction and its S21 row) passes. The planted faults are caught: a Via2 array left out of R_f2's strap (LVS), a ten-times L3 feed resistor (S21), R_pd drawn at a tenth of its width (the model's IIP3), and the servo's inputs swapped in the schematic and the layout alike (Q1's current). What stays open is listed with its reason in `signoff/pending`, which CI prints: band selection, which is not built yet, and three rows that miss at crossings of the operating ranges outside the sign-off corners (Q2's current and the fast-ramp start-up at -40 C, and the 3 GHz input P1dB at fast_cold, -40 C and 1.3 V).

## Ports

| Port | Direction | Level | Note |
|---|---|---|---|
| rf_in | input | DC set inside through L1 | AC-coupled 50 ohm source, 3 to 10 GHz, at most -24.5 dBm. Its DC block must be 22 pF or less. The servo charges it through L1 at start-up, and its loop is judged with 10 and 22 pF |
| rf_out | output | DC-free through C_out | 50 ohm load (mixer input) |
| iref | input | 200 uA at 27 C, proportional to absolute temperature | the pin's voltage at every corner is in the datasheet |
| vcc | supply | 1.3 to 1.5 V | fed through 0 to 0.5 nH: a supply decoupled at the pin or bond wires. The testbenches feed it through 0.5 nH and 0.5 ohm, and the supply-feed rows through 0, 30, 100 and 250 pH and 0.5 nH against each vss return of 0, 30 and 100 pH |
| vss | ground | 0 V | every substrate tie of the core is on it. The testbenches return it to the source's ground through 100 pH and 0.1 ohm, with the load on vss |

## Getting started

You need ngspice 45, KLayout, Magic and Netgen, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with pip, and the sign-off command `signoff`, which is installed on the design machines and judges every figure against the specification. Only a last line of SIGNOFF PASS from `signoff run` means signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

From a fresh clone, these two commands do all the set-up (the Python packages in `requirements.txt`, and the core's layout) and then their job:

```
make signoff    # the drawn core's DRC, LVS and extraction, then every testbench at every corner on it
make test       # the measurement code's tests on small ngspice decks
```

`make signoff` took 14.3 minutes on 8 cores on 2026-12-24, beside two other simulations. Most of it is the overdrive testbench, about 4.5 minutes a tone and corner on one core.

| Target | What it does |
|---|---|
| `make model` | compiles the Verilog-A model `model/bablna.va` with OpenVAF into `build/bablna.osdi`, which the model testbench loads |
| `make linearity` | the model's IIP3 and input 1 dB compression point from 3 to 10 GHz at every corner, into `doc/linearity.csv` |
| `make twotone-transistors` | the extracted core's two-tone IIP3 at 5.40 and 5.41 GHz at tt, fast_cold and slow_hot beside the model's, into `doc/twotone_transistors.csv` |
| `make layout` | draws the core into `build/gds/lna_core.gds` and prints the resistance of its current-carrying paths |
| `make layout-picture` | redraws `doc/img/lna_core_layout.png` |
| `make sizing` | prints the first-stage sizing and the Friis noise budget |
| `make sim BENCH=noise CORNER=slow_hot` | runs one testbench at one corner |
| `make results` | gathers the last sign-off run into `doc/results.csv`, `doc/results_core.csv` and `doc/figures.csv`, and writes the datasheet's tables `doc/results_table.rst` and `doc/figures_table.rst` from them. `RUN="..."` names the run in their headers |
| `make plots` | draws the datasheet's curves from the last sign-off run |
| `make crossings` | runs every testbench at the thirteen crossings of the operating ranges into `doc/crossings.csv` |
| `make ground-return` | sweeps the ground inductance shared with an off-chip load at every corner into `doc/ground_return.csv`, and prints the largest value met everywhere |

After a sign-off run, `make results plots` brings the datasheet in line with it. `make crossings` and `make ground-return` run two simulations at once (`JOBS=4` runs four). With seven, the crossings and then the ground-return sweep took 30 minutes together on the extracted core on 2026-12-24.

To use the amplifier in your own deck, include `ip/lna.sp` and instantiate `lna rf_in rf_out iref vcc vss`. Do not name the ground net gnd, because ngspice takes a node of that name as node 0 in every subcircuit and any return impedance you give it is lost. Load the kit's corner libraries (the MOS libraries too, for the bias mirror and the servo), the r3_cmc OSDI model that rppd needs and the psp103 OSDI model of the MOS devices.

## Files

| Path | Contents |
|---|---|
| ip/ | one subcircuit a file: coil model, top level, core, first stage, second stage, follower, bias mirror, bias servo |
| model/ | the Verilog-A model and the ngspice decks of its testbench: the fit decks on the extracted core and the model's own runs |
| layout/ | the KLayout script that draws the core from the kit's PCells, and the one that draws its picture |
| benches/ | ngspice testbenches: sparams, noise, startup, servo_loop, power, twotone, overdrive, function, and the ground-return sweep's |
| bablna/ | Python: sizing, ngspice raw reader, S-parameter, noise-figure, two-tone, overdrive and tone-gain measurement, the model's fit and testbench, plots, tables of signoff's figures |
| tests/ | pytest tests, their decks in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the locked limits, the configurations of the amplifier and of the drawn core, and the pending list |
| crossings/ | the corners of passives against transistors, which include the configuration |
| doc/ | datasheet and its generated tables, the CSVs of make results, crossings and ground return, design review, design failures, curves |
