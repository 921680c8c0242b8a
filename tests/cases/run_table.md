| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S11, worst from 3 to 10 GHz (transistors) | at most -7 | -9.5 | dB | slow_hot | -12 | -9.5 | met |
| S21 worst from 3 to 10 GHz over 20 mismatch samples at every corner (transistors) | at least 13 | 12.5 | dB | tt sample 3 | 12.5 | 16 | missed |
| Rollett K above 1, least from 100 MHz to 30 GHz (transistors) | at least 1 |  |  |  |  |  | not measured |
| IIP3 at 5.4 GHz from a two-tone run of the model, parameters from this corner's block simulations (model) | at least -22 | -20 | dBm | tt | -20 | -19 | met |
| Magnitude of the model's S21 error against the transistors at 6 GHz (model and transistors) | at most 1 | 0.4 | dB | tt | 0.1 | 0.4 | met |
| Noise figure at most 4 dB at 6 GHz (transistors) | at most 4 | 4.2 | dB | tt | 4.2 | 4.2 | missed (stretch) |
