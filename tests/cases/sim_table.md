| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S11, worst from 3 to 10 GHz | at most -7 | -13.551 | dB | fast_cold temp=85.0 vdd=1.5 | -13.551 | -13.551 | met on the schematic |
| S21 into 50 ohm, worst from 3 to 10 GHz | at least 13 | 12.682 | dB | fast_cold temp=85.0 vdd=1.5 | 12.682 | 12.682 | missed on the schematic |
| Rollett K above 1 | at least 1 |  |  |  |  |  | not measured |
| Edwards-Sinsky mu above 1 | at least 1 | 0.98762 |  | fast_cold temp=85.0 vdd=1.5 | 0.98762 | 1.0341 | missed on the schematic |
| S11 at most -10 dB \| stretch | at most -10 | -13.551 | dB | fast_cold temp=85.0 vdd=1.5 | -13.551 | -13.551 | met on the schematic (stretch) |
