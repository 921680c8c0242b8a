| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Rollett K above 1 | at least 1 | 1.399 |  | tt lgnd=10p | 1.399 | 1.399 | met |
| Edwards-Sinsky mu above 1 | at least 1 | 1.0217 |  | tt lgnd=10p | 1.0217 | 1.0217 | met |
