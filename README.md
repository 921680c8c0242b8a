# bablna

bablna is a low-noise amplifier IP for the receiver of an ultra-wideband radio on IHP SG13G2. It amplifies 3 to 10 GHz from an AC-coupled 50 ohm antenna port into a mixer's 50 ohm input, from a 1.3 to 1.5 V supply over -40 to 85 C.

The input match is a fourth-order LC ladder. The pad capacitor C1 and the choke L1 form its shunt branch, and L2 feeds the base of the first common-emitter stage. The ladder's terminating series RC is not a component. It is the input of that stage, where the feedback capacitor CF is multiplied by the stage gain (Miller effect) into the series C, and the feedback current makes the series R near 50 ohm. Q1's emitter goes straight to ground. A second common-emitter stage with an inductive load L3 adds a zero that cancels the first stage's output pole, so the gain stays flat across the band, and an emitter follower drives the output. One npn mirror with two reference legs, fed from the chip's PTAT reference current, biases both gain stages.

```
                 ladder (top level)                 core (lna_core, drawn later)
 rf_in pad ──┬── L2 ──► Q1 base ─┬─ stage1: 2 x Q1 CE, RL1 to vcc, CF base-collector
             │                   │
            C1      L1 to bias1  └─► CC2 ─► stage2: 2 x Q2 CE, RE2, L3 to vcc_l3 ─► follower: Q3, R_pd ─► C_out ─► rf_out
             │      (C_dec)
            gnd       ▲ R_f1                     ▲ R_f2
                      └──── bias: leg A (Q1) and leg B (Q2, with R_EB) ◄── iref
```

## Results

The figures below come from `signoff run signoff/bablna.toml` of 2026-12-23, on the schematic with estimated wire loads (the core is not drawn yet). Each is the worst of the four sign-off corners: tt (1.4 V, 27 C), slow_cold and slow_hot (hbt, res and cap wcs, 1.3 V, -40 and 85 C) and fast_cold (bcs, 1.5 V, -40 C). `doc/datasheet.rst` gives every corner.

| Figure | Limit | Worst | Where | Source |
|---|---|---|---|---|
| S11, 3 to 10 GHz | at most -7 dB | -13.2 dB | fast_cold | schematic |
| S21, 3 to 10 GHz | at least 13 dB | 14.5 dB | slow_hot | schematic |
| Noise figure, 3 to 10 GHz | at most 5.5 dB | 4.35 dB | slow_hot | schematic |
| Rollett K, 0.1 to 30 GHz | above 1 | 2.30 | fast_cold | schematic |
| Edwards-Sinsky mu, 0.1 to 30 GHz | above 1 | 1.018 | fast_cold | schematic |
| Start-up, 200 ns after a 1 us ramp | at most 2 % | 0.002 % | slow_hot | schematic |
| Supply power at 1.4 V | at most 15 mW | 11.8 mW | tt | schematic |
| Tone gain at 3, 6 and 10 GHz | at least 13 dB | 14.7 dB | slow_hot | schematic |
| Highest collector-emitter voltage with signal | at most 1.5 V | 1.473 V | fast_cold | schematic |
| S21 over 20 mismatch samples | at least 13 dB | 15.9 dB | tt | schematic |
| S11 over 20 mismatch samples | at most -7 dB | -11.6 dB | tt | schematic |
| IIP3 at 5.4 GHz | at least -22 dBm | not built | | model |
| Model S21 error at 6 GHz | at most 1 dB | not built | | model |
| S11, stretch | at most -10 dB | -13.2 dB | fast_cold | schematic |
| Noise figure at 6 GHz, stretch | at most 4 dB | 3.50 dB | slow_hot | schematic |

The verdict of that run is SIGNOFF OPEN. Everything that is not met or not built yet, including the Verilog-A model, the layout and band selection, is listed with its reason in `signoff/pending`, which CI prints.

## Ports

| Port | Direction | Level | Note |
|---|---|---|---|
| rf_in | input | about 0.77 V DC, set through L1 | AC-coupled 50 ohm source, 3 to 10 GHz. Its DC block must be 22 pF or less, because the ramping iref charges it through R_f1 at start-up |
| rf_out | output | DC-free through C_out | 50 ohm load (mixer input) |
| iref | input | 200 uA at 27 C, proportional to absolute temperature | the pin sits near 0.91 V |
| vcc | supply | 1.3 to 1.5 V | |
| gnd | ground | 0 V | |

## Getting started

You need ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with pip, and the sign-off command `signoff`, which is installed on the design machines and judges every figure against the specification. Only a last line of SIGNOFF PASS from `signoff run` means signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

From a fresh clone, these two commands do all the set-up (the Python packages in `requirements.txt`) and then their job:

```
make signoff    # every testbench at every corner, held to the limits
make test       # the measurement code's tests on small ngspice decks
```

Other targets: `make sizing` prints the first-stage sizing and the Friis noise budget, `make sim BENCH=noise CORNER=slow_hot` runs one testbench at one corner, `make plots` draws the datasheet curves from the last sign-off run, and `make crossings` runs every testbench through `signoff sim` at the crossings of the operating ranges and gathers signoff's figures and verdicts into `doc/crossings.csv`. It runs two simulations at once, and `JOBS=1` runs one.

To use the amplifier in your own deck, include `ip/lna.sp` and instantiate `lna rf_in rf_out iref vcc gnd`. Load the kit's corner libraries and the r3_cmc OSDI model that rppd needs.

## Files

| Path | Contents |
|---|---|
| ip/ | one subcircuit a file: coil model, top level, core, first stage, second stage, follower, bias |
| benches/ | ngspice testbenches: sparams, noise, startup, power, function |
| bablna/ | Python: sizing, ngspice raw reader, S-parameter, noise-figure, two-tone and tone-gain measurement, plots, crossing table |
| tests/ | pytest tests, their decks in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the locked limits, the configuration and the pending list |
| crossings/ | the corners of passives against transistors, which include the configuration |
| doc/ | datasheet, design review, design failures, curves |
