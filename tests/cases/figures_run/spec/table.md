| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 into 50 ohm, worst from 3 to 10 GHz (transistors) | at least 13 | 15.427 | dB | slow_hot | 15.427 | 17.405 | met |
| S21 worst from 3 to 10 GHz over 2 mismatch samples (transistors) | at least 13 | 14 | dB | slow_hot sample 2 | 14 | 14.6 | met |
| Currents 200 ns after the supply ramp (transistors) | at most 2 | 0.0002 | % | slow_hot | 8.9335e-05 | 0.0002 | met |
| The same behind a 22 pF DC block (transistors) | at most 2 | 0.0301 | % | slow_hot cac=22p | 0.022691 | 0.0301 | met |
| IIP3 at 5.4 GHz from the model (model) | at least -22 | -18.2 | dBm | tt | -18.2 | -16.5 | met |
