| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Worst output against the master | at most 1.5 | 0.3 | % | ss vload=1.0 sample 1 | 0.24 | 0.3 | met on the schematic |
| Phase margin of the hold loop | at least 45 | 87.94 | deg | ff | 87.94 | 88.48 | met on the schematic |
| Worst slack at the fast corner | at least 0 | 0.105 | ns | tt | 0.105 | 0.105 | met |
| Share of draws within 3 % | at least 95 |  | % |  |  |  | not measured |
