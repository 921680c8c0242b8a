| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Rollett K above 1 | at least 1 | 0.4343 |  | tt lgnd=10p | 0.4343 | 0.4343 | missed |
| Edwards-Sinsky mu above 1 | at least 1 | 0.8477 |  | tt lgnd=10p | 0.8477 | 0.8477 | missed |
