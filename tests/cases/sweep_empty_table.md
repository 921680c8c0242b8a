| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Rollett K above 1 | at least 1 |  |  |  |  |  | not measured |
| Edwards-Sinsky mu above 1 | at least 1 |  |  |  |  |  | not measured |
